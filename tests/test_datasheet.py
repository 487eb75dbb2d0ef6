# Datasheet table tests

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from varsub import datasheet  # noqa: E402

LIMITS = """
[[spec]]
name = "iref"
about = "Output current"
figure = "op.iref_ua"
min = 7.5
max = 12.5
unit = "uA"

[[spec]]
name = "supply_rejection"
about = "Supply rejection at 1 MHz"
figure = "psrr.rejection_db"
min = 30
unit = "dB"
stretch = true
"""

CONFIG = """include = "signoff/demo.limits.toml"

[library]
cells = ["core", "output"]

[[cell]]
name = "core"
layout = "build/gds/core.gds"

[[spec]]
name = "model_iref_typical"
about = "Output current of the model"
figure = "model.model_iref_ua"
min = 7.5
max = 12.5
unit = "uA"

[[spec]]
name = "model_temperature"
about = "Model against the transistors"
figure = "model.error_pct"
max = 2
unit = "%"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output current | at least 7.5, at most 12.5 | 7.7 | uA | ff_hot | 7.7 | 12.2 | met |
| Supply rejection at 1 MHz | at least 30 | 15.4 | dB | ss_cold | 15.4 | 16.8 | missed (stretch) |
| Output current of the model | at least 7.5, at most 12.5 | 9.6 | uA | tt | 9.6 | 9.6 | met |
| Model against the transistors | at most 2 | 1.39 | % | ff_hot | 0.56 | 1.39 | met |
"""

VALUES = """row,where,value,unit,netlist
iref,tt vload=0.2,9.59,uA,schematic
iref,tt vload=1.0,9.58,uA,schematic
iref,ss_cold vload=0.2,12.2,uA,schematic
iref,ff_hot vload=1.0,7.7,uA,schematic
supply_rejection,tt,16.2,dB,schematic
supply_rejection,ss_cold,15.4,dB,schematic
supply_rejection,ff_hot,16.8,dB,schematic
model_iref_typical,tt,9.6014,uA,schematic
model_temperature,tt,0.56,%,schematic
model_temperature,ff_hot,1.39,%,schematic
"""


def project(tmp_path, values=VALUES, table=TABLE, config_text=CONFIG):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "demo.limits.toml").write_text(LIMITS)
    config = tmp_path / "signoff" / "demo.toml"
    config.write_text(config_text)
    folder = tmp_path / "build" / "demo"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    (folder / "spec" / "table.md").write_text(table)
    (folder / "spec" / "values.csv").write_text(values)
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(f"Title\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n\nAfter\n")
    return config, folder, sheet


def rows_of(text):
    """Table rows as lists of cells."""
    rows, current = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
            rows.append(current)
        elif line.startswith("     - ") and current is not None:
            current.append(line[7:])
    return rows


def write(tmp_path, **kwargs):
    config, folder, sheet = project(tmp_path, **kwargs)
    status = datasheet.main([str(sheet), "--run", "the test run", "--config", str(config), str(folder)])
    return status, sheet


def test_table_known_answer(tmp_path):
    status, sheet = write(tmp_path)
    assert status == 0
    text = sheet.read_text()
    assert text.startswith("Title\n\n") and text.endswith("\n\nAfter\n") and "old" not in text
    assert "Figures from the test run (demo SIGNOFF OPEN)" in text
    rows = {row[0]: row for row in rows_of(text)}
    assert rows["Output current"][1:] == ["7.7", "9.59 / 9.58", "12.2", "uA", "min 7.5, max 12.5", "extraction", "met"]
    assert rows["Supply rejection at 1 MHz"][1:4] == ["15.4", "16.2", "16.8"]
    assert rows["Supply rejection at 1 MHz"][5] == "min 30 (stretch)"
    assert rows["Supply rejection at 1 MHz"][7] == "missed (stretch)"
    assert rows["Output current of the model"][6] == "model"
    assert rows["Model against the transistors"][6] == "model against extraction"


@pytest.mark.parametrize("label, drawn, source", [
    ("schematic", True, "extraction"),
    ("schematic", False, "schematic"),
    ("layout", False, "extraction"),
], ids=["partly_drawn", "nothing_drawn", "drawn_cell_alone"])
def test_source_follows_the_configuration(tmp_path, label, drawn, source):
    values = VALUES.replace(",schematic\n", f",{label}\n")
    config_text = CONFIG if drawn else CONFIG.replace('layout = "build/gds/core.gds"\n', "")
    status, sheet = write(tmp_path, values=values, config_text=config_text)
    assert status == 0
    rows = {row[0]: row for row in rows_of(sheet.read_text())}
    assert rows["Output current"][6] == source
    assert rows["Model against the transistors"][6] == f"model against {source}"


@pytest.mark.parametrize("first, last", [("5.0", "15.0"), ("15.0", "5.0")])
def test_extremes_in_either_order(tmp_path, first, last):
    values = VALUES.replace("iref,tt vload=0.2,9.59", f"iref,tt vload=0.2,{first}")
    values = values.replace("iref,ff_hot vload=1.0,7.7", f"iref,ff_hot vload=1.0,{last}")
    status, sheet = write(tmp_path, values=values)
    assert status == 0
    row = {row[0]: row for row in rows_of(sheet.read_text())}["Output current"]
    assert row[1] == "5" and row[3] == "15"


def test_row_without_values_is_shown_unmeasured(tmp_path):
    values = "\n".join(line for line in VALUES.splitlines() if not line.startswith("model_temperature")) + "\n"
    status, sheet = write(tmp_path, values=values)
    assert status == 0
    row = {row[0]: row for row in rows_of(sheet.read_text())}["Model against the transistors"]
    assert row[1:4] == ["-", "-", "-"]


def test_missing_values_fail(tmp_path, capsys):
    config, folder, sheet = project(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    assert datasheet.main([str(sheet), "--run", "r", "--config", str(config), str(folder)]) == 1
    assert "values.csv: no such file" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, capsys):
    status, _ = write(tmp_path, values=VALUES.replace("16.2", "16,2"))
    assert status == 1
    assert "values.csv: line 6 does not have 5 fields" in capsys.readouterr().err


def test_value_that_is_no_number_fails(tmp_path, capsys):
    status, _ = write(tmp_path, values=VALUES.replace("16.2", "n/a"))
    assert status == 1
    assert "values.csv: line 6 has no number: 'n/a'" in capsys.readouterr().err


def test_row_missing_from_the_run_table_fails(tmp_path, capsys):
    table = "\n".join(line for line in TABLE.splitlines() if "of the model" not in line) + "\n"
    status, _ = write(tmp_path, table=table)
    assert status == 1
    assert "row model_iref_typical is not in the run's table" in capsys.readouterr().err


def test_datasheet_without_markers_fails(tmp_path, capsys):
    config, folder, sheet = project(tmp_path)
    sheet.write_text("Title\n")
    assert datasheet.main([str(sheet), "--run", "r", "--config", str(config), str(folder)]) == 1
    assert "must hold" in capsys.readouterr().err
