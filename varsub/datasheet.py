# Varsub datasheet characteristics table

import argparse
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from varsub import sections
from varsub.results import ResultsError, whole_cells
from varsub.measure import MeasureError, naming, read_table

BEGIN = ".. characteristics: begin"
END = ".. characteristics: end"
CORNERS_BEGIN = ".. corners: begin"
CORNERS_END = ".. corners: end"
TYPICAL = "tt"
TC_ROW = "tc"
PSRR_RECORD = "psrr.dat"
PSRR_LABELS = ["frequency", "rejection"]
FREQUENCIES = [(1e3, "1 kHz"), (1e4, "10 kHz"), (1e5, "100 kHz"), (1e6, "1 MHz"), (1e7, "10 MHz"), (1e8, "100 MHz")]
END_TOLERANCE = 1e-6


class DatasheetError(Exception):
    """A run folder, configuration or datasheet that cannot give the table."""


# Configuration

def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None


def drawn_cells(config):
    """Cells that a configuration simulates from their layouts, in its order, by the layout keys of
    its [library] and [[cell]] entries and of the file that it includes. A [[cell]] that [library]
    does not list is one more cell."""
    data = read_toml(config)
    library = data.get("library", {})
    if "include" in data:
        library = {**read_toml(config.parent.parent / data["include"]).get("library", {}), **library}
    cells = library.get("cells", [])
    if not isinstance(cells, list):
        raise DatasheetError(f"{config}: [library] cells is not a list")

    # Let each [[cell]] keep or replace the library's layout
    layouts = {cell: library.get("layout", "") for cell in cells}
    for entry in read_entries(config, "cell"):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise DatasheetError(f"{config}: a [[cell]] has no name")
        layouts[name] = entry.get("layout", layouts.get(name, library.get("layout", "")))
    drawn = [cell for cell, layout in layouts.items() if layout]
    try:
        whole = whole_cells(config, library.get("schematic"), cells, drawn)
    except ResultsError as error:
        raise DatasheetError(str(error)) from None
    return [f"the whole {cell}" for cell in whole] or drawn


def read_entries(config, key):
    """Every [[key]] entry of the file that a configuration includes, then of its own, in order."""
    data = read_toml(config)
    entries = []
    if "include" in data:
        entries += read_toml(config.parent.parent / data["include"]).get(key, [])
    return entries + data.get(key, [])


def read_rows(config):
    """Every [[spec]] row of a configuration and of the file it includes, in order, by name."""
    specs = read_entries(config, "spec")
    rows = {}
    for spec in specs:
        for key in ("name", "about", "figure"):
            if not isinstance(spec.get(key), str):
                raise DatasheetError(f"{config}: a [[spec]] row has no {key}")
        rows[spec["name"]] = spec
    if not rows:
        raise DatasheetError(f"{config}: no [[spec]] rows")
    return rows


def read_corners(config):
    """Corner names of a configuration and of the file it includes, in order."""
    names = [corner.get("name") for corner in read_entries(config, "corner")]
    if not names:
        raise DatasheetError(f"{config}: no [[corner]] entries")
    if not all(isinstance(name, str) and name for name in names):
        raise DatasheetError(f"{config}: a [[corner]] has no name")
    if len(set(names)) != len(names):
        raise DatasheetError(f"{config}: a corner name stands twice in {names}")
    return names


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"min {spec['min']:g}")
    if "max" in spec:
        parts.append(f"max {spec['max']:g}")
    text = ", ".join(parts) or "none"
    return f"{text} (stretch)" if spec.get("stretch") else text


# Run

def read_values(folder):
    """Values of each row by where it was taken, with unit and netlist, from a run's values.csv."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected header {reader.fieldnames}")
        for number, record in enumerate(reader, 2):
            if None in record or None in record.values():
                raise DatasheetError(f"{path}: line {number} does not have 5 fields")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: line {number} has no number: {record['value']!r}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: line {number} holds {record['value']}")
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"], record["netlist"]))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_status(folder):
    """Status of each row by its description, from the run's table.md, and the run's verdict."""
    report_path = folder / "report.json"
    table_path = folder / "spec" / "table.md"
    for path in (report_path, table_path):
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file")
    try:
        verdict = json.loads(report_path.read_text()).get("verdict")
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path}: not JSON ({error})") from None
    if not isinstance(verdict, str) or not verdict:
        raise DatasheetError(f"{report_path}: no verdict")
    status = {}
    for line in table_path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{table_path}: cannot read the line {line[:80]!r}")
        status[cells[0]] = cells[7]
    return verdict, status


def read_rejection(folder):
    """Supply rejection at each of FREQUENCIES, interpolated in log frequency from a psrr record."""
    path = folder / PSRR_RECORD
    try:
        with naming(path):
            frequency, rejection = read_table(str(path), PSRR_LABELS, "rising")
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    if frequency[0] <= 0:
        raise DatasheetError(f"{path}: frequency {frequency[0]:g} Hz is not positive")

    # Count a frequency within a millionth of either end as that end, because
    # ngspice can print the last point of a sweep a rounding step short
    low, high = frequency[0] * (1 - END_TOLERANCE), frequency[-1] * (1 + END_TOLERANCE)
    values = []
    for target, label in FREQUENCIES:
        if not low <= target <= high:
            raise DatasheetError(f"{path}: {label} is outside the data, which runs from "
                                 f"{frequency[0]:g} to {frequency[-1]:g} Hz")
        values.append(float(np.interp(np.log10(target), np.log10(frequency), rejection)))
    return values


# Table

def source_of(spec, netlists, drawn):
    """What a row simulated. signoff labels a row schematic when any of its cells is one, and
    configured where a drawn top cell is listed with its leaf cells, so a row of a configuration
    that draws some cells ran on their extracted netlists."""
    def kind(netlist):
        if netlist in ("layout", "configured") and not drawn:
            raise DatasheetError(f"row {spec['name']} ran on a layout, but its configuration draws no cell")
        if netlist in ("layout", "configured") or (netlist == "schematic" and drawn):
            return f"extraction of {', '.join(drawn)}"
        return netlist
    netlist = " and ".join(sorted({kind(netlist) for netlist in netlists}))
    if spec["figure"].startswith("model."):
        return "model" if spec["name"] == "model_iref_typical" else f"model against {netlist}"
    return netlist


def number(value):
    return f"{value:.4g}"


def characteristics(spec, entries, drawn):
    """Minimum, typical and maximum over the corners, with unit and source."""
    values = [value for _, value, _, _ in entries]
    typical = [value for where, value, _, _ in entries if where.split()[0] == TYPICAL]
    units = {unit for _, _, unit, _ in entries}
    if len(units) != 1:
        raise DatasheetError(f"row {spec['name']} has values in several units: {sorted(units)}")
    return {
        "min": number(min(values)),
        "typ": " / ".join(number(value) for value in typical) if typical else "-",
        "max": number(max(values)),
        "unit": units.pop() or spec.get("unit", ""),
        "source": source_of(spec, [netlist for _, _, _, netlist in entries], drawn),
    }


def table(runs):
    """Lines of an RST list table, one row for each [[spec]] row of each run."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 34 8 12 8 6 14 14 14", "",
             "   * - Parameter", "     - Min", "     - Typ", "     - Max", "     - Unit", "     - Limit",
             "     - Source", "     - Status"]
    for rows, values, status, drawn in runs:
        for name, spec in rows.items():
            state = status.get(spec["about"])
            if state is None:
                raise DatasheetError(f"row {name} is not in the run's table")
            if name in values:
                found = characteristics(spec, values[name], drawn)
            else:
                found = {"min": "-", "typ": "-", "max": "-", "unit": spec.get("unit", ""), "source": "-"}
            lines += [f"   * - {spec['about']}", f"     - {found['min']}", f"     - {found['typ']}",
                      f"     - {found['max']}", f"     - {found['unit']}", f"     - {limit_text(spec)}",
                      f"     - {found['source']}", f"     - {state}"]
    return lines


def condition_text(condition):
    """Words for the conditions of a values.csv "where" after its corner, such as "vload=0.2"."""
    words = []
    for part in condition.split():
        key, _, value = part.partition("=")
        words.append(f"load at {value} V" if key == "vload" else part)
    return ", ".join(words)


def tc_columns(values, corners):
    """The tc row's conditions in the run's order, its value at each corner and condition, and its unit."""
    entries = values.get(TC_ROW)
    if not entries:
        raise DatasheetError(f"row {TC_ROW} has no values in the run")
    conditions, found = [], {}
    for where, value, _, _ in entries:
        corner, _, condition = where.strip().partition(" ")
        condition = condition.strip()
        if corner not in corners:
            raise DatasheetError(f"row {TC_ROW} has a value at {where!r}, whose corner is not in the configuration")
        if (corner, condition) in found:
            raise DatasheetError(f"row {TC_ROW} has two values at {where!r}")
        found[corner, condition] = value
        if condition not in conditions:
            conditions.append(condition)
    for corner in corners:
        for condition in conditions:
            if (corner, condition) not in found:
                raise DatasheetError(f"row {TC_ROW} has no value at {f'{corner} {condition}'.strip()!r}")
    units = {unit for _, _, unit, _ in entries}
    if len(units) != 1:
        raise DatasheetError(f"row {TC_ROW} has values in several units: {sorted(units)}")
    return conditions, found, units.pop()


def corner_table(corners, rejections, conditions, tc, unit):
    """Lines of an RST list table, one row for each corner."""
    headers = ["Corner", *(f"{label} (dB)" for _, label in FREQUENCIES)]
    headers += [f"TC, {condition_text(condition)} ({unit})" if condition else f"TC ({unit})"
                for condition in conditions]
    widths = [16, *([9] * len(FREQUENCIES)), *([15] * len(conditions))]
    table_rows = [headers]
    for corner in corners:
        table_rows.append([corner, *(f"{value:.1f}" for value in rejections[corner]),
                           *(f"{tc[corner, condition]:.1f}" for condition in conditions)])

    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for first, *rest in table_rows:
        lines.append(f"   * - {first}")
        lines += [f"     - {cell}" for cell in rest]
    return lines


def corners_section(run, config, verdict, rows, values, psrr):
    """The generated corners section, from the configuration that holds the tc row and its run."""
    corners = read_corners(config)
    given = [corner for corner, _ in psrr]
    for corner in given:
        if given.count(corner) > 1:
            raise DatasheetError(f"--psrr names corner {corner} more than once")
        if corner not in corners:
            raise DatasheetError(f"--psrr names corner {corner}, which is not in {config} ({', '.join(corners)})")
    for corner in corners:
        if corner not in given:
            raise DatasheetError(f"no --psrr folder for corner {corner}")

    # Read the records
    folders = dict(psrr)
    rejections = {corner: read_rejection(folders[corner]) for corner in corners}
    conditions, tc, unit = tc_columns(values, corners)
    about = rows[TC_ROW]["about"]
    note = (f"Figures from {run} ({config.stem} SIGNOFF {verdict}). The supply rejection is interpolated in "
            f"log frequency from each corner's psrr sweep, and TC is the row \"{about}\". Generated by "
            "``python3 -m varsub.datasheet`` from that run's records; do not edit by hand.")
    lines = corner_table(corners, rejections, conditions, tc, unit)
    return "\n".join([CORNERS_BEGIN, "", note, "", *lines, "", CORNERS_END])


def replace_section(text, section, begin=BEGIN, end=END):
    replaced = sections.replace_section(text, begin, end, section)
    if replaced is None:
        raise DatasheetError(f"the datasheet must hold {begin!r} and {end!r} once each")
    return replaced


def corner_folder(text):
    corner, equals, folder = text.partition("=")
    if not equals or not corner or not folder:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=FOLDER")
    return corner, Path(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m varsub.datasheet",
        description="Write the electrical characteristics table of the datasheet from signoff runs, and with "
                    "--psrr the table of supply rejection and tc at each corner.")
    parser.add_argument("datasheet")
    parser.add_argument("--run", required=True, help="words that name the run, such as 'the CI run of commit abc1234'")
    parser.add_argument("--config", nargs=2, action="append", required=True, metavar=("CONFIG", "FOLDER"),
                        help="a configuration and signoff's folder of its run, once for each")
    parser.add_argument("--psrr", type=corner_folder, action="append", default=[], metavar="CORNER=FOLDER",
                        help="psrr bench folder of the run of the configuration that holds the tc row, once for each "
                             "of its corners; writes the corners table")
    args = parser.parse_args(argv)
    try:
        runs, verdicts, holders = [], [], []
        for config, folder in args.config:
            config, folder = Path(config), Path(folder)
            verdict, status = read_status(folder)
            rows, values = read_rows(config), read_values(folder)
            runs.append((rows, values, status, drawn_cells(config)))
            verdicts.append(f"{config.stem} SIGNOFF {verdict}")
            if TC_ROW in rows:
                holders.append((config, verdict, rows, values))
        note = (f"Figures from {args.run} (" + ", ".join(verdicts) + "). Generated by "
                "``python3 -m varsub.datasheet`` from that run's values; do not edit by hand.")
        lines = table(runs)
        section = "\n".join([BEGIN, "", note, "", *lines, "", END])
        datasheet = Path(args.datasheet)
        if not datasheet.is_file():
            raise DatasheetError(f"{datasheet}: no such file")
        text = replace_section(datasheet.read_text(), section)

        # Add the corners table when the psrr folders are given
        if args.psrr:
            if len(holders) != 1:
                raise DatasheetError(f"--psrr needs exactly one --config that holds row {TC_ROW}, "
                                     f"but {len(holders)} do")
            text = replace_section(text, corners_section(args.run, *holders[0], args.psrr),
                                   CORNERS_BEGIN, CORNERS_END)
        datasheet.write_text(text)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {sum(len(rows) for rows, _, _, _ in runs)} rows into {args.datasheet}")
    if args.psrr:
        print(f"datasheet: wrote the corners table, {len(args.psrr)} corners, into {args.datasheet}")
    else:
        print("datasheet: left the corners table as it was: no --psrr folders")
    return 0


if __name__ == "__main__":
    sys.exit(main())
