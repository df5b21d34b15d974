#!/usr/bin/env python3
# ============================================================================
# make_wire_table.py  Datasheet table of every row at both wire loads
# ============================================================================
# Writes doc/wire_table.rst from the rows of the last `make test` run
# (wire_scale = 1) and of `make wire2` (wire_scale = 2).

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "kobringspine.toml"
WIRE1 = ROOT / "build" / "signoff" / "kobringspine" / "spec" / "values.csv"
WIRE2 = ROOT / "build" / "wire2"
OUT = ROOT / "doc" / "wire_table.rst"
CORNERS = ("tt_0p70v_25c", "ss_0p665v_105c", "ff_0p735v_m20c")
SHORT = {"tt_0p70v_25c": "tt", "ss_0p665v_105c": "ss", "ff_0p735v_m20c": "ff"}

# rows of RTL and of the flow carry no wire load
NO_WIRE = ("logic", "reset", "flow")


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def spec_rows(config=CONFIG):
    """Rows of the configuration and the files it includes, in file order."""
    rows = []
    files = [Path(config)]
    while files:
        path = files.pop(0)
        data = tomllib.loads(path.read_text())
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            files.append(path.parent.parent / name)
        for row in data.get("spec", []):
            rows.append({"name": row["name"], "figure": row["figure"],
                         "min": row.get("min"), "max": row.get("max"),
                         "unit": row.get("unit", ""),
                         "corners": tuple(row.get("corners", CORNERS)),
                         "stretch": bool(row.get("stretch", False))})
    return rows


def read_values(path):
    """{(row, corner): value} of one values.csv that signoff writes."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no values file {path}")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:3] != ["row", "where", "value"]:
            raise TableError(f"{path}: header {header} is not row,where,value,...")
        for number, line in enumerate(reader, start=2):
            if len(line) < 3 or not line[0] or not line[1]:
                raise TableError(f"{path}:{number}: unparsed line {line}")
            if line[2] == "":
                continue
            try:
                value = float(line[2])
            except ValueError:
                raise TableError(f"{path}:{number}: value {line[2]!r} is not a number")
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: value {line[2]!r} is not finite")
            found[(line[0], line[1])] = value
    return found


def wire2_values(folder=WIRE2):
    """Rows of every run of `make wire2`, each run's values.csv merged."""
    folder = Path(folder)
    files = sorted(folder.glob("*/spec/values.csv"))
    if not files:
        raise TableError(f"no run of make wire2 under {folder}")
    found = {}
    for path in files:
        for (row, where), value in read_values(path).items():
            corner, _, params = where.partition(" ")
            if params.split() != ["wire_scale=2.0"]:
                raise TableError(f"{path}: row {row} was run at {where!r}, "
                                 "not at wire_scale=2.0")
            found[(row, corner)] = value
    return found


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def margin(value, low=None, high=None):
    """Distance to the nearer limit, positive when met, in the row's unit."""
    if low is None and high is None:
        raise TableError("a row needs a min or a max")
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    return min(sides)


def number(value):
    if value is None:
        return "no figure"
    return f"{value:.4g}"


def limit_text(row):
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g}"
    if row["min"] is not None:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def table_lines(rows, wire1, wire2):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 22 6 14 10 10 10 10 10",
        "",
        "   * - Row",
        "     - Corner",
        "     - Limit",
        "     - Wire 1",
        "     - Margin 1",
        "     - Wire 2",
        "     - Margin 2",
        "     - Move",
    ]
    misses = []
    for row in rows:
        if row["figure"].split(".")[0] in NO_WIRE:
            continue
        for corner in row["corners"]:
            one = wire1.get((row["name"], corner))
            two = wire2.get((row["name"], corner))
            low, high = row["min"], row["max"]
            first = None if one is None else margin(one, low, high)
            second = None if two is None else margin(two, low, high)
            move = None if first is None or second is None else second - first
            if second is not None and second < 0 and not row["stretch"]:
                misses.append(f"{row['name']} {SHORT.get(corner, corner)}")
            name = row["name"] + (" (stretch)" if row["stretch"] else "")
            unit = f" {row['unit']}" if row["unit"] else ""
            lines += [f"   * - {name}",
                      f"     - {SHORT.get(corner, corner)}",
                      f"     - {limit_text(row)}{unit}",
                      f"     - {number(one)}",
                      f"     - {number(first)}",
                      f"     - {number(two)}",
                      f"     - {number(second)}",
                      f"     - {number(move)}"]
    return lines, misses


def main():
    parser = argparse.ArgumentParser(description="wire-load table of the datasheet")
    parser.add_argument("--wire1", default=WIRE1)
    parser.add_argument("--wire2", default=WIRE2)
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args()
    try:
        rows = spec_rows()
        lines, misses = table_lines(rows, read_values(args.wire1), wire2_values(args.wire2))
    except (TableError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"wire table failed: {error}", file=sys.stderr)
        return 1
    header = [".. Generated by doc/make_wire_table.py from the rows of `make test`",
              "   (wire_scale = 1) and `make wire2` (wire_scale = 2). Do not edit.",
              ""]
    Path(args.out).write_text("\n".join(header + lines) + "\n")
    print(f"wire table: {(len(lines) - 12) // 8} rows, misses at wire_scale 2: "
          f"{', '.join(misses) if misses else 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
