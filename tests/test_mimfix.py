import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lerix.mimfix import MimError, correct, read_units, spice_value, unit_term  # noqa: E402

# The kit generator's cap_mim_m3_1 of 6.92 um (um): bottom plate, top plate at ccov 100 and
# at ccov 20, the contact strip. Magic gives 4.75656 fF and 1.74309 fF between the plates.
BOTTOM = (0.0, 0.0, 8.78, 7.32)
PLATE_100 = (0.395, 0.395, 6.925, 6.925)
PLATE_20 = (3.005, 0.395, 4.315, 6.925)
STRIP = (8.28, 0.06, 8.76, 7.26)
CAPM = (0.2, 0.2, 7.12, 7.12)


# Plate term of one unit

def test_default_unit_known_answer():
    assert unit_term(PLATE_100, BOTTOM, STRIP) == pytest.approx(4.75656, rel=0.01)


def test_small_contact_known_answer():
    assert unit_term(PLATE_20, BOTTOM, STRIP) == pytest.approx(1.74309, rel=0.01)


def test_plate_off_its_bottom_plate_fails():
    with pytest.raises(MimError, match="does not lie"):
        unit_term((8.0, 0.395, 9.5, 6.925), BOTTOM, STRIP)


# Units from a GDS

def write_units(path, plates):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")

    def box(spec, rect, dx):
        x1, y1, x2, y2 = rect
        layer = layout.layer(*spec)
        top.shapes(layer).insert(db.DBox(x1 + dx, y1, x2 + dx, y2))

    for index, plate in enumerate(plates):
        dx = 20.0 * index
        box((70, 20), BOTTOM, dx)
        box((89, 44), CAPM, dx)
        box((71, 20), plate, dx)
        box((71, 20), STRIP, dx)
        # exits that leave both plates upwards
        box((71, 20), (3.51, 6.8, 3.81, 12.0), dx)
        box((71, 20), (8.37, 7.1, 8.67, 12.0), dx)
    layout.write(str(path))


def test_units_read_from_gds(tmp_path):
    gds = tmp_path / "units.gds"
    write_units(gds, [PLATE_100, PLATE_20])
    units = read_units(str(gds))
    assert [(w, l) for w, l, _ in units] == [(6.92, 6.92), (6.92, 6.92)]
    terms = sorted(term for _, _, term in units)
    assert terms[0] == pytest.approx(1.74309, rel=0.01)
    assert terms[1] == pytest.approx(4.75656, rel=0.01)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(MimError, match="cannot read"):
        read_units(str(tmp_path / "none.gds"))


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a layout")
    with pytest.raises(MimError, match="cannot read"):
        read_units(str(gds))


# Netlist correction

NETLIST = """* test
.subckt core INN INP OUTP OUTN VSSA
X0 INN OUTP sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X1 INN OUTP sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X2 INP OUTN sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X3 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
Cw0 INN OUTP 1.0e-14
Cw1 OUTN INP 6.0f
Cw2 INN VSSA 2.0e-15
.ends core
"""

UNITS = [(6.92, 6.92, 2.0)] * 4


def caps(text):
    return {line.split()[0]: spice_value(line.split()[3]) * 1e15
            for line in text.splitlines() if line.startswith("Cw")}


def test_term_removed_from_each_pair_in_either_order():
    text, removed, count = correct(NETLIST, UNITS)
    values = caps(text)
    assert values["Cw0"] == pytest.approx(6.0)
    assert values["Cw1"] == pytest.approx(4.0)
    assert values["Cw2"] == pytest.approx(2.0)
    assert removed == pytest.approx(6.0)
    assert count == 3


def test_term_larger_than_extracted_fails():
    with pytest.raises(MimError, match="less than"):
        correct(NETLIST.replace("6.0f", "1.0f"), UNITS)


def test_missing_term_fails():
    with pytest.raises(MimError, match="no extracted capacitance"):
        correct(NETLIST.replace("Cw1 OUTN INP 6.0f\n", ""), UNITS)


def test_unit_count_mismatch_fails():
    with pytest.raises(MimError, match="in the netlist"):
        correct(NETLIST, UNITS[:3])


def test_garbled_value_fails():
    with pytest.raises(MimError, match="not a capacitance"):
        correct(NETLIST.replace("1.0e-14", "1.0x-14"), UNITS)


def test_empty_netlist_fails():
    with pytest.raises(MimError, match="no .subckt"):
        correct("", UNITS)


def test_own_extraction_refused():
    with pytest.raises(MimError, match="already"):
        correct(NETLIST.replace("* test", "* lerix_core, extracted by the project"), UNITS)
