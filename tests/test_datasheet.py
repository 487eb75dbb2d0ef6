# Datasheet table tests

import json
import math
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


def write_run(tmp_path, limits, config_text, verdict, table, values):
    """A configuration with its limits file and signoff's folder of one run of it."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "demo.limits.toml").write_text(limits)
    config = tmp_path / "signoff" / "demo.toml"
    config.write_text(config_text)
    folder = tmp_path / "build" / "demo"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": verdict}))
    (folder / "spec" / "table.md").write_text(table)
    (folder / "spec" / "values.csv").write_text(values)
    return config, folder


def project(tmp_path, values=VALUES, table=TABLE, config_text=CONFIG):
    config, folder = write_run(tmp_path, LIMITS, config_text, "OPEN", table, values)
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
    assert rows["Output current"][1:] == ["7.7", "9.59 / 9.58", "12.2", "uA", "min 7.5, max 12.5", "extraction of core",
                                          "met"]
    assert rows["Supply rejection at 1 MHz"][1:4] == ["15.4", "16.2", "16.8"]
    assert rows["Supply rejection at 1 MHz"][5] == "min 30 (stretch)"
    assert rows["Supply rejection at 1 MHz"][7] == "missed (stretch)"
    assert rows["Output current of the model"][6] == "model"
    assert rows["Model against the transistors"][6] == "model against extraction of core"


DRAWN_BY_LIBRARY = CONFIG.replace('cells = ["core", "output"]\n', 'cells = ["core", "output"]\nlayout = "build/gds/{cell}.gds"\n')


@pytest.mark.parametrize("label, config_text, source", [
    ("schematic", CONFIG, "extraction of core"),
    ("schematic", CONFIG.replace('layout = "build/gds/core.gds"\n', ""), "schematic"),
    ("layout", DRAWN_BY_LIBRARY, "extraction of core, output"),
    ("schematic", DRAWN_BY_LIBRARY.replace('layout = "build/gds/core.gds"\n', 'layout = ""\n'),
     "extraction of output"),
    ("schematic", CONFIG + '\n[[cell]]\nname = "output"\nlayout = "build/gds/output.gds"\n',
     "extraction of core, output"),
    ("schematic", CONFIG + '\n[[cell]]\nname = "startup"\nlayout = "build/gds/startup.gds"\n',
     "extraction of core, startup"),
], ids=["partly_drawn", "nothing_drawn", "drawn_by_library", "cell_takes_the_library_layout_away",
        "second_cell_drawn", "cell_added_by_its_own_entry"])
def test_source_names_the_drawn_cells(tmp_path, label, config_text, source):
    values = VALUES.replace(",schematic\n", f",{label}\n")
    status, sheet = write(tmp_path, values=values, config_text=config_text)
    assert status == 0
    rows = {row[0]: row for row in rows_of(sheet.read_text())}
    assert rows["Output current"][6] == source
    assert rows["Model against the transistors"][6] == f"model against {source}"
    print(f"rows on the {label}: Source {source!r}")


def test_layout_row_of_a_configuration_that_draws_nothing_fails(tmp_path, capsys):
    values = VALUES.replace(",schematic\n", ",layout\n")
    status, sheet = write(tmp_path, values=values, config_text=CONFIG.replace('layout = "build/gds/core.gds"\n', ""))
    assert status == 1
    assert "row iref ran on a layout, but its configuration draws no cell" in capsys.readouterr().err


def test_cell_without_a_name_fails(tmp_path, capsys):
    status, _ = write(tmp_path, config_text=CONFIG + '\n[[cell]]\nlayout = "build/gds/x.gds"\n')
    assert status == 1
    assert "a [[cell]] has no name" in capsys.readouterr().err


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


# Corners table

CORNER_LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "tc"
about = "Temperature coefficient, box method over -40 to 85 C"
figure = "temp_sweep.tc_ppm"
max = 400
unit = "ppm/C"
at = {vload = [0.2, 1.0]}

[[spec]]
name = "tc_typical"
about = "Temperature coefficient at typical"
figure = "temp_sweep.tc_ppm"
max = 200
unit = "ppm/C"
at = {vload = [0.2, 1.0]}
corners = ["tt"]
"""

CORNER_CONFIG = """include = "signoff/demo.limits.toml"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
"""

CORNER_TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Temperature coefficient, box method over -40 to 85 C | at most 400 | 131 | ppm/C | ff_hot vload=0.2 | 112 | 131 | met |
| Temperature coefficient at typical | at most 200 | 127.9 | ppm/C | tt vload=0.2 | 127.3 | 127.9 | met |
"""

CORNER_VALUES = """row,where,value,unit,netlist
tc,tt vload=0.2,127.88,ppm/C,schematic
tc,tt vload=1.0,127.29,ppm/C,schematic
tc,ss_cold vload=0.2,123.86,ppm/C,schematic
tc,ss_cold vload=1.0,123.16,ppm/C,schematic
tc,ff_hot vload=0.2,131.09,ppm/C,schematic
tc,ff_hot vload=1.0,112.27,ppm/C,schematic
tc_typical,tt vload=0.2,127.88,ppm/C,schematic
tc_typical,tt vload=1.0,127.29,ppm/C,schematic
"""

CORNER_NAMES = ["tt", "ss_cold", "ff_hot"]
SWEEP_HZ = [1e3, 3e3, 3e4, 3e5, 3e6, 3e7, 1e8]


def rejection_line(corner, frequency):
    """Made-up rejection, a straight line in log frequency, so interpolation is exact."""
    return 60.0 + 2.0 * CORNER_NAMES.index(corner) - 5.0 * math.log10(frequency / 1e3)


def psrr_record(corner, frequencies=SWEEP_HZ):
    lines = [" frequency         rejection        "]
    lines += [f" {frequency:.10e}  {rejection_line(corner, frequency):.10e} " for frequency in frequencies]
    return "\n".join(lines) + "\n"


def corner_project(tmp_path, values=CORNER_VALUES):
    config, folder = write_run(tmp_path, CORNER_LIMITS, CORNER_CONFIG, "PASS", CORNER_TABLE, values)
    psrr = []
    for corner in CORNER_NAMES:
        bench = folder / "spec" / "psrr" / f"{corner}_vload_1.0"
        bench.mkdir(parents=True)
        (bench / "psrr.dat").write_text(psrr_record(corner))
        psrr.append((corner, bench))
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(f"Title\n\n{datasheet.BEGIN}\nstale rows\n{datasheet.END}\n\nCurve\n\n"
                     f"{datasheet.CORNERS_BEGIN}\ncorners to come\n{datasheet.CORNERS_END}\n\nAfter\n")
    return config, folder, psrr, sheet


def write_corners(config, folder, psrr, sheet):
    options = [option for corner, bench in psrr for option in ("--psrr", f"{corner}={bench}")]
    return datasheet.main([str(sheet), "--run", "the test run", "--config", str(config), str(folder), *options])


def corners_part(text):
    return text.split(datasheet.CORNERS_BEGIN)[1].split(datasheet.CORNERS_END)[0]


def test_corners_table_known_answer(tmp_path, capsys):
    config, folder, psrr, sheet = corner_project(tmp_path)
    assert write_corners(config, folder, psrr, sheet) == 0
    assert "wrote the corners table, 3 corners" in capsys.readouterr().out
    text = sheet.read_text()
    assert text.endswith("\n\nAfter\n") and "corners to come" not in text and "stale rows" not in text
    part = corners_part(text)
    assert "Figures from the test run (demo SIGNOFF PASS)" in part
    assert "Generated by ``python3 -m varsub.datasheet``" in part

    # Corners in the configuration's order, included file first
    rows = rows_of(part)
    assert rows[0] == ["Corner", "1 kHz (dB)", "10 kHz (dB)", "100 kHz (dB)", "1 MHz (dB)", "10 MHz (dB)",
                       "100 MHz (dB)", "TC, load at 0.2 V (ppm/C)", "TC, load at 1.0 V (ppm/C)"]
    assert [row[0] for row in rows[1:]] == CORNER_NAMES
    for row in rows[1:]:
        expected = [f"{rejection_line(row[0], frequency):.1f}" for frequency, _ in datasheet.FREQUENCIES]
        assert row[1:7] == expected
    assert rows[1][7:] == ["127.9", "127.3"]
    assert rows[3][7:] == ["131.1", "112.3"]


def test_interpolation_is_in_log_frequency(tmp_path):
    folder = tmp_path / "psrr"
    folder.mkdir()
    (folder / "psrr.dat").write_text(" frequency rejection\n 1e3 40\n 1e5 20\n 1e8 20\n")
    values = datasheet.read_rejection(folder)
    assert values[:3] == pytest.approx([40.0, 30.0, 20.0])


def test_last_point_a_rounding_step_short_is_the_end(tmp_path):
    config, folder, psrr, sheet = corner_project(tmp_path)
    short = SWEEP_HZ[:-1] + [9.9999999999e7]
    (psrr[0][1] / "psrr.dat").write_text(psrr_record("tt", short))
    assert write_corners(config, folder, psrr, sheet) == 0


def test_old_command_leaves_the_corners_table(tmp_path, capsys):
    config, folder, _, sheet = corner_project(tmp_path)
    assert datasheet.main([str(sheet), "--run", "r", "--config", str(config), str(folder)]) == 0
    assert "no --psrr folders" in capsys.readouterr().out
    text = sheet.read_text()
    assert "corners to come" in text and "stale rows" not in text


def test_missing_corner_fails(tmp_path, capsys):
    config, folder, psrr, sheet = corner_project(tmp_path)
    before = sheet.read_text()
    assert write_corners(config, folder, psrr[:1] + psrr[2:], sheet) == 1
    assert "no --psrr folder for corner ss_cold" in capsys.readouterr().err
    assert sheet.read_text() == before


def test_corner_not_in_the_configuration_fails(tmp_path, capsys):
    config, folder, psrr, sheet = corner_project(tmp_path)
    assert write_corners(config, folder, psrr + [("ff_cold", psrr[0][1])], sheet) == 1
    assert "--psrr names corner ff_cold, which is not in" in capsys.readouterr().err


def test_corner_without_tc_fails(tmp_path, capsys):
    values = "\n".join(line for line in CORNER_VALUES.splitlines() if "tc,ff_hot vload=1.0" not in line) + "\n"
    config, folder, psrr, sheet = corner_project(tmp_path, values=values)
    assert write_corners(config, folder, psrr, sheet) == 1
    assert "row tc has no value at 'ff_hot vload=1.0'" in capsys.readouterr().err


@pytest.mark.parametrize("frequencies, label", [
    (SWEEP_HZ[:-1], "100 MHz"),
    (SWEEP_HZ[1:], "1 kHz"),
], ids=["short_at_the_top", "short_at_the_bottom"])
def test_frequency_outside_the_data_fails(tmp_path, capsys, frequencies, label):
    config, folder, psrr, sheet = corner_project(tmp_path)
    before = sheet.read_text()
    (psrr[2][1] / "psrr.dat").write_text(psrr_record("ff_hot", frequencies))
    assert write_corners(config, folder, psrr, sheet) == 1
    error = capsys.readouterr().err
    assert "ff_hot_vload_1.0/psrr.dat" in error and f"{label} is outside the data" in error
    assert sheet.read_text() == before


@pytest.mark.parametrize("content, message", [
    (None, "psrr.dat: no such file"),
    (b"\xff\xfe\x00 binary", "psrr.dat: cannot be read as text"),
    (b" frequency rejection\n 1e3 40\n 1e5 n/a\n 1e8 20\n", "psrr.dat: line 3 is not all numbers"),
    (b" frequency rejection\n 1e3 40\n 1e8 20\n 1e5 30\n", "psrr.dat: scale frequency must be rising"),
], ids=["missing", "not_text", "not_numbers", "not_rising"])
def test_unreadable_record_fails(tmp_path, capsys, content, message):
    config, folder, psrr, sheet = corner_project(tmp_path)
    before = sheet.read_text()
    record = psrr[1][1] / "psrr.dat"
    if content is None:
        record.unlink()
    else:
        record.write_bytes(content)
    assert write_corners(config, folder, psrr, sheet) == 1
    assert message in capsys.readouterr().err
    assert sheet.read_text() == before


def test_psrr_option_needs_corner_and_folder(tmp_path, capsys):
    config, folder, _, sheet = corner_project(tmp_path)
    with pytest.raises(SystemExit):
        datasheet.main([str(sheet), "--run", "r", "--config", str(config), str(folder), "--psrr", "tt"])
    assert "is not CORNER=FOLDER" in capsys.readouterr().err


def test_source_names_the_whole_extraction_of_a_drawn_top(tmp_path):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "core.spice").write_text(".subckt core vdd vss\n.ends core\n")
    (tmp_path / "ip" / "output.spice").write_text(".subckt output vdd vss\n.ends output\n")
    (tmp_path / "ip" / "top.spice").write_text(".subckt top VDD VSS\nxcore VDD VSS core\nxoutput VDD VSS output\n.ends top\n")
    config_text = CONFIG.replace('cells = ["core", "output"]\n', 'cells = ["core", "output", "top"]\n'
                                 'schematic = "ip/{cell}.spice"\nlayout = "build/gds/{cell}.gds"\n')
    status, sheet = write(tmp_path, values=VALUES.replace(",schematic\n", ",configured\n"), config_text=config_text)
    assert status == 0
    rows = {row[0]: row for row in rows_of(sheet.read_text())}
    assert rows["Output current"][6] == "extraction of the whole top"
    assert rows["Model against the transistors"][6] == "model against extraction of the whole top"
    print("rows on the whole extraction: Source", rows["Output current"][6])
