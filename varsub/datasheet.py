# Varsub datasheet characteristics table

import argparse
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

from varsub import sections

BEGIN = ".. characteristics: begin"
END = ".. characteristics: end"
TYPICAL = "tt"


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


def draws_cells(config):
    """Whether a configuration simulates any cell from its layout, by its layout keys."""
    data = read_toml(config)
    return bool(data.get("library", {}).get("layout")) or any(cell.get("layout") for cell in data.get("cell", []))


def read_rows(config):
    """Every [[spec]] row of a configuration and of the file it includes, in order, by name."""
    data = read_toml(config)
    specs = []
    if "include" in data:
        specs += read_toml(config.parent.parent / data["include"]).get("spec", [])
    specs += data.get("spec", [])
    rows = {}
    for spec in specs:
        for key in ("name", "about", "figure"):
            if not isinstance(spec.get(key), str):
                raise DatasheetError(f"{config}: a [[spec]] row has no {key}")
        rows[spec["name"]] = spec
    if not rows:
        raise DatasheetError(f"{config}: no [[spec]] rows")
    return rows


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


# Table

def source_of(spec, netlists, drawn):
    """What a row simulated. signoff labels a row schematic when any of its cells is one, so
    a row of a configuration that draws some cells ran on their extracted netlists."""
    def kind(netlist):
        if netlist == "layout" or (netlist == "schematic" and drawn):
            return "extraction"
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


def replace_section(text, section):
    replaced = sections.replace_section(text, BEGIN, END, section)
    if replaced is None:
        raise DatasheetError(f"the datasheet must hold {BEGIN!r} and {END!r} once each")
    return replaced


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m varsub.datasheet",
        description="Write the electrical characteristics table of the datasheet from signoff runs.")
    parser.add_argument("datasheet")
    parser.add_argument("--run", required=True, help="words that name the run, such as 'the CI run of commit abc1234'")
    parser.add_argument("--config", nargs=2, action="append", required=True, metavar=("CONFIG", "FOLDER"),
                        help="a configuration and signoff's folder of its run, once for each")
    args = parser.parse_args(argv)
    try:
        runs, verdicts = [], []
        for config, folder in args.config:
            verdict, status = read_status(Path(folder))
            runs.append((read_rows(Path(config)), read_values(Path(folder)), status, draws_cells(Path(config))))
            verdicts.append(f"{Path(config).stem} SIGNOFF {verdict}")
        note = (f"Figures from {args.run} (" + ", ".join(verdicts) + "). Generated by "
                "``python3 -m varsub.datasheet`` from that run's values; do not edit by hand.")
        lines = table(runs)
        section = "\n".join([BEGIN, "", note, "", *lines, "", END])
        datasheet = Path(args.datasheet)
        if not datasheet.is_file():
            raise DatasheetError(f"{datasheet}: no such file")
        datasheet.write_text(replace_section(datasheet.read_text(), section))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {sum(len(rows) for rows, _, _, _ in runs)} rows into {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
