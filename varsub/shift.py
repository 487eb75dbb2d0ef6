"""Shift of one figure between a schematic run of signoff sim and runs with cells extracted."""

import argparse
import sys
from pathlib import Path


class ShiftError(Exception):
    """A log that does not give the figure once."""


def read_figure(path, bench, figure, where):
    """The value of one figure at one place, from what signoff sim printed ("op tt vload=1.0: iref_ua=9.38, ...")."""
    if not path.is_file():
        raise ShiftError(f"{path}: no such file")
    head = f"{bench} {where}: "
    lines = [line[len(head):] for line in path.read_text().splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise ShiftError(f"{path}: {len(lines)} lines of {bench} at {where}, expected one")
    values = {}
    for item in lines[0].split(", "):
        name, sep, text = item.partition("=")
        if not sep:
            raise ShiftError(f"{path}: {item!r} is not name=value")
        values[name] = text
    if figure not in values:
        raise ShiftError(f"{path}: {bench} at {where} prints no {figure}")
    try:
        return float(values[figure])
    except ValueError:
        raise ShiftError(f"{path}: {figure} reads {values[figure]!r}, not a number") from None


def labelled(text):
    """A LABEL=PATH argument."""
    label, sep, path = text.partition("=")
    if not sep or not label.isidentifier() or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not LABEL=PATH")
    return label, Path(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m varsub.shift", description=__doc__)
    parser.add_argument("schematic", type=Path, help="what signoff sim printed on the schematics")
    parser.add_argument("extracted", type=labelled, nargs="+",
                        help="LABEL=what signoff sim printed with some or all cells extracted")
    parser.add_argument("--bench", default="op")
    parser.add_argument("--figure", default="iref_ua")
    parser.add_argument("--where", default="tt vload=1.0")
    args = parser.parse_args(argv)
    try:
        before = read_figure(args.schematic, args.bench, args.figure, args.where)
        if before == 0:
            raise ShiftError(f"{args.figure} is zero on the schematic")
        after = {label: read_figure(path, args.bench, args.figure, args.where) for label, path in args.extracted}
    except ShiftError as error:
        print(f"shift: {error}", file=sys.stderr)
        return 1
    print(f"{args.figure}_schematic = {before:.7g}")
    for label, value in after.items():
        print(f"{args.figure}_{label} = {value:.7g}")
        print(f"shift_{label}_pct = {(value - before) / before * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
