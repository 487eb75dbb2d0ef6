"""Shift of one figure between a schematic run and an extracted run of signoff sim."""

import argparse
import csv
import sys
from pathlib import Path


class ShiftError(Exception):
    """A log that does not give the figure once."""


def read_figure(path, row, where):
    """The value of one row at one place, from signoff's spec/values.csv."""
    if not path.is_file():
        raise ShiftError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or []):
            raise ShiftError(f"{path}: no row, where and value columns")
        records = list(reader)
    found = [record["value"] for record in records if record["row"] == row and record["where"] == where]
    if len(found) != 1:
        raise ShiftError(f"{path}: {len(found)} values of {row} at {where}, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise ShiftError(f"{path}: {row} reads {found[0]!r}, not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m varsub.shift", description=__doc__)
    parser.add_argument("schematic", type=Path, help="values.csv of a signoff sim run with --schematic")
    parser.add_argument("extracted", type=Path, help="values.csv of a signoff sim run on the extracted netlists")
    parser.add_argument("--row", default="iref_typical")
    parser.add_argument("--where", default="tt vload=1.0")
    args = parser.parse_args(argv)
    try:
        before = read_figure(args.schematic, args.row, args.where)
        after = read_figure(args.extracted, args.row, args.where)
        if before == 0:
            raise ShiftError(f"{args.row} is zero on the schematic")
    except ShiftError as error:
        print(f"shift: {error}", file=sys.stderr)
        return 1
    print(f"{args.row}_schematic = {before:.7g}")
    print(f"{args.row}_extracted = {after:.7g}")
    print(f"shift_pct = {(after - before) / before * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
