"""Own extraction of the drawn core: Magic's netlist less the MIM plate-to-plate term."""

import argparse
import math
import re
import sys
from collections import Counter, defaultdict

# Magic's ngspice style in sky130A.tech, met4 to met3 (aF/um2, aF/um) and met4 sidewall
AREA = 84.03          # defaultoverlap allm4 metal4 allm3 metal3
FRINGE = 70.52        # defaultsideoverlap allm4 metal4 allm3 metal3
SIDEWALL = 94.0       # defaultsidewall allm4 metal4 94.0 0.57
SIDE_OFFSET = 0.57
HALO = 8.0            # sidehalo
# Magic's fringe multiplier is the overlap coefficient times its FRINGE_MULT of 0.02
MULT = AREA * 0.02

# GDS layers
MET3 = (70, 20)
MET4 = (71, 20)
CAPM = (89, 44)

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


class MimError(Exception):
    pass


def fringe_fraction(distance):
    """Share of an edge's fringe field that lands within distance of the edge"""
    return 0.6366 * math.atan(MULT * min(max(distance, 0.0), HALO))


def unit_term(plate, bottom, strip):
    """Plate-to-plate capacitance in fF that Magic adds inside one unit.

    plate, bottom and strip are (x1, y1, x2, y2) in um: the top plate's met4, the bottom plate's
    met3 and the met4 strip that contacts the bottom plate. The plate must lie on the bottom plate.
    """
    px1, py1, px2, py2 = plate
    bx1, by1, bx2, by2 = bottom
    if not (bx1 <= px1 < px2 <= bx2 and by1 <= py1 < py2 <= by2):
        raise MimError(f"top plate {plate} does not lie on its bottom plate {bottom}")
    width, height = px2 - px1, py2 - py1
    area = AREA * width * height
    edges = [(height, px1 - bx1), (height, bx2 - px2), (width, py1 - by1), (width, by2 - py2)]
    fringe = FRINGE * sum(length * fringe_fraction(d) for length, d in edges)
    side = 0.0
    if strip is not None:
        sx1, sy1, sx2, sy2 = strip
        facing = min(py2, sy2) - max(py1, sy1)
        gap = sx1 - px2 if sx1 >= px2 else px1 - sx2
        if facing > 0 and 0 < gap <= HALO:
            side = SIDEWALL * facing / (gap + SIDE_OFFSET)
    return (area + fringe + side) * 1e-3


def read_units(gds_path):
    """Each MIM unit in the GDS: (w, l, term in fF), from capm and the metals around it"""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(gds_path)
    except Exception as error:  # klayout raises its own RuntimeError text
        raise MimError(f"cannot read {gds_path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MimError(f"{gds_path} has {len(tops)} top cells, not one")
    top = tops[0]
    um = layout.dbu

    def region(spec):
        return db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()

    capm, met3, met4 = region(CAPM), region(MET3), region(MET4)
    units = []
    for cap in capm.each():
        box = cap.bbox()
        bottoms = [p.bbox() for p in met3.interacting(db.Region(box)).each()]
        if len(bottoms) != 1:
            raise MimError(f"capm at {box} sits on {len(bottoms)} met3 plates")
        bottom = bottoms[0]
        # The top plate is the met4 inside capm, less thin wires that leave it
        thin = int(round(0.2 / um))
        inside = (met4 & db.Region(box)).sized(-thin).sized(thin)
        plates = [p.bbox() for p in inside.each()]
        if len(plates) != 1:
            raise MimError(f"capm at {box} has {len(plates)} top plates")
        plate = plates[0]
        strips = [p.bbox() for p in (met4 & db.Region(bottom)).each()
                  if not p.bbox().overlaps(plate) and p.bbox().left >= plate.right]
        strip = min(strips, key=lambda b: b.left) if strips else None

        def um_box(b):
            return (b.left * um, b.bottom * um, b.right * um, b.top * um)

        term = unit_term(um_box(plate), um_box(bottom), um_box(strip) if strip else None)
        units.append((round(box.width() * um, 3), round(box.height() * um, 3), term))
    return units


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "m": 1e-3}


def spice_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise MimError(f"not a capacitance: {text}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise MimError(f"not a capacitance: {text}") from None
    suffix = match.group(2).lower()[:1]
    if suffix and suffix not in SUFFIX:
        raise MimError(f"not a capacitance: {text}")
    return value * SUFFIX.get(suffix, 1.0)


def mim_devices(lines):
    """MIM instances of the netlist: (top, bottom, w, l)"""
    devices = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and MIM_MODEL in words:
            at = words.index(MIM_MODEL)
            if at != 3:
                raise MimError(f"a MIM instance without two nets: {line.strip()}")
            params = dict(w.split("=", 1) for w in words[at + 1:] if "=" in w)
            try:
                w, l = float(params["w"]), float(params["l"])
            except (KeyError, ValueError):
                raise MimError(f"a MIM instance without w and l: {line.strip()}") from None
            devices.append((words[1], words[2], round(w, 3), round(l, 3)))
    return devices


def correct(netlist, units):
    """The netlist less each unit's plate term; returns (text, removed fF, count of units)"""
    lines = netlist.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MimError("the netlist has no .subckt")
    if "extracted by the project" in netlist or "Own extraction" in netlist:
        raise MimError("the netlist is already an own extraction, not Magic's")
    devices = mim_devices(lines)
    if not devices:
        raise MimError("the netlist has no MIM unit")
    by_size = defaultdict(list)
    for w, l, term in units:
        by_size[(w, l)].append(term)
    wanted = Counter((w, l) for _, _, w, l in devices)
    for size, count in wanted.items():
        if len(by_size.get(size, [])) != count:
            raise MimError(f"{count} MIM units of {size[0]} x {size[1]} um in the netlist, "
                           f"{len(by_size.get(size, []))} in the layout")
    for size, terms in by_size.items():
        if size not in wanted:
            raise MimError(f"{len(terms)} MIM units of {size[0]} x {size[1]} um in the layout, none in the netlist")
        if max(terms) - min(terms) > 0.01 * max(terms):
            raise MimError(f"the {size[0]} x {size[1]} um units differ in their plate term")
    # fF to remove between each pair of nets
    remove = defaultdict(float)
    count = 0
    for top, bottom, w, l in devices:
        if top == bottom:
            continue
        terms = by_size[(w, l)]
        remove[frozenset((top, bottom))] += sum(terms) / len(terms)
        count += 1
    removed = 0.0
    out = []
    for line in lines:
        words = line.split()
        if len(words) == 4 and words[0][0] in "Cc":
            pair = frozenset(words[1:3])
            if pair in remove:
                value = spice_value(words[3]) * 1e15
                left = value - remove[pair]
                if left < -1e-6:
                    raise MimError(f"{words[0]} holds {value:.4g} fF between {words[1]} and "
                                   f"{words[2]}, less than the {remove[pair]:.4g} fF plate term")
                removed += remove.pop(pair)
                line = f"{words[0]} {words[1]} {words[2]} {max(left, 0.0) * 1e-15:.6g}"
        out.append(line)
    if remove:
        pairs = ", ".join("-".join(sorted(p)) for p in remove)
        raise MimError(f"no extracted capacitance between {pairs}")
    return "\n".join(out) + "\n", removed, count


def total_capacitance(netlist):
    total = 0.0
    for line in netlist.splitlines():
        words = line.split()
        if len(words) == 4 and words[0][0] in "Cc":
            total += spice_value(words[3])
    return total * 1e15


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--netlist", required=True, help="Magic's netlist from signoff extract")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            netlist = handle.read()
        units = read_units(args.gds)
        text, removed, count = correct(netlist, units)
    except (OSError, MimError) as error:
        print(f"mimfix: {error}", file=sys.stderr)
        return 1
    before = total_capacitance(netlist)
    header = (f"* Own extraction: Magic's netlist less the MIM plate-to-plate term, "
              f"{removed:.3f} fF over {count} units (lerix/mimfix.py)\n")
    with open(args.out, "w") as handle:
        handle.write(header + text)
    per_unit = removed / count if count else 0.0
    print(f"mimfix: removed {removed:.3f} fF ({per_unit:.3f} fF in each of {count} units); "
          f"wiring capacitance {before:.1f} fF in Magic's netlist, {before - removed:.1f} fF kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
