"""Results table of the datasheet, from the figures of a signoff run.

The table gives, for every row of the limits, the worst figure at each corner and its margin
from the limit. It is written between two marker lines of doc/datasheet.md, so the text around
it stays hand-written.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("ss_cold", "tt", "ff_hot")
BEGIN = "<!-- results table: written by python -m lerix.datasheet -->"
END = "<!-- end of results table -->"


class DatasheetError(Exception):
    pass


def read_values(path):
    """Rows of signoff's values.csv as (row, corner, value, unit)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where, value and unit columns")
        values = []
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: {line['row']} at {line['where']} has no number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: {line['row']} at {line['where']} is not finite")
            corner = re.match(r"\w+", line["where"] or "")
            if not corner:
                raise DatasheetError(f"{path}: {line['row']} has no corner")
            values.append((line["row"], corner[0], value, line["unit"]))
    if not values:
        raise DatasheetError(f"{path} holds no figures")
    return values


def read_limits(paths):
    """Every [[spec]] of the given limits files, by name."""
    rows = {}
    for path in paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            rows[spec["name"]] = spec
    return rows


def margin(value, low=None, high=None):
    """Distance of value from the nearer limit, as a share of that limit (negative when missed).

    A limit of zero has no share, so the distance itself is given, with absolute=True.
    """
    distances = []
    if low is not None:
        distances.append((value - low, low))
    if high is not None:
        distances.append((high - value, high))
    if not distances:
        raise DatasheetError("a row with neither min nor max")
    distance, limit = min(distances, key=lambda pair: pair[0] / abs(pair[1]) if pair[1] else pair[0])
    if limit == 0:
        return distance, True
    return distance / abs(limit), False


def worst(values, low=None, high=None):
    """The value nearest to (or furthest past) its limits."""
    if not values:
        raise DatasheetError("no values")
    return min(values, key=lambda value: margin(value, low, high)[0])


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def table(values, limits, sources):
    """Markdown table: one line a row of the limits, the worst value at each corner."""
    by_row = {}
    for row, corner, value, unit in values:
        by_row.setdefault(row, {}).setdefault(corner, []).append(value)
        by_row[row].setdefault("unit", unit)

    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Margin | Netlist |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for name, spec in limits.items():
        low, high = spec.get("min"), spec.get("max")
        found = by_row.get(name)
        label = spec.get("about", name)
        if spec.get("stretch") and "stretch" not in label:
            label += " (stretch)"
        if not found:
            lines.append(f"| {label} | {limit_text(spec)} | {spec.get('unit', '')} | "
                         + " | ".join("" for _ in CORNERS) + " | not measured | |")
            continue
        cells, worsts = [], []
        for corner in CORNERS:
            if corner in found:
                value = worst(found[corner], low, high)
                worsts.append(value)
                count = len(found[corner])
                if spec.get("statistic"):
                    cells.append(f"{value:.4g} ({spec['statistic']} of {spec.get('samples', '')})")
                else:
                    cells.append(f"{value:.4g}" + (f" (worst of {count})" if count > 1 else ""))
            else:
                cells.append("")
        share, absolute = margin(worst(worsts, low, high), low, high)
        shown = (f"{share:.3g} {spec.get('unit', '')}".strip() if absolute else f"{share:.1%}")
        if share < 0:
            shown = "missed by " + shown.lstrip("-")
        lines.append(f"| {label} | {limit_text(spec)} | {spec.get('unit', '')} | " + " | ".join(cells)
                     + f" | {shown} | {sources.get(name, '')} |")
    return "\n".join(lines)


def splice(text, block):
    """Put block between the marker lines of text."""
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if len(pattern.findall(text)) != 1:
        raise DatasheetError("the datasheet must hold the two marker lines once")
    return pattern.sub(lambda _: f"{BEGIN}\n{block}\n{END}", text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--values", type=Path, nargs="+", required=True, help="values.csv of each configuration")
    parser.add_argument("--limits", type=Path, nargs="+", required=True)
    parser.add_argument("--sources", type=Path, required=True, help="TOML table: row = netlist it was simulated on")
    parser.add_argument("--datasheet", type=Path, required=True)
    args = parser.parse_args(argv)

    values = [entry for path in args.values for entry in read_values(path)]
    sources = tomllib.loads(args.sources.read_text())
    block = table(values, read_limits(args.limits), sources)
    args.datasheet.write_text(splice(args.datasheet.read_text(), block))


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet: {error}")
