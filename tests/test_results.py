# README results table tests

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from varsub import results  # noqa: E402

ROW = "| Output current | at least 7.5 | 9.58 | uA | tt | 9.58 | 9.59 | met on the schematic |"


# Helpers

def make_run(folder, verdict="OPEN", table=None):
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": verdict}))
    if table is None:
        table = "\n".join([results.HEADER, "|---|---|---|---|---|---|---|---|", ROW]) + "\n"
    (folder / "spec" / "table.md").write_text(table)
    return folder


CONFIG = """
[library]
cells = ["core", "mirror", "output"]
layout = ""

[[cell]]
name = "mirror"
layout = "build/gds/mirror.gds"
"""


def make_config(folder, text=CONFIG):
    path = folder / "config.toml"
    path.write_text(text)
    return path


def make_readme(path):
    path.write_text(f"# Title\n\nbefore\n\n{results.BEGIN}\nold table\n{results.END}\n\nafter\n")
    return path


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "varsub.results", *args], cwd=ROOT,
                          capture_output=True, text=True)


# Table written between the markers

def test_table_replaces_old_section(tmp_path):
    run = make_run(tmp_path / "run")
    readme = make_readme(tmp_path / "README.md")
    assert results.main([str(run), str(readme), "--run", "the CI run of test", "--config", str(make_config(tmp_path))]) == 0
    text = readme.read_text()
    assert "old table" not in text
    assert ROW[:-1] + "| extracted mirror; schematic core, output |" in text
    assert "SIGNOFF OPEN" in text
    assert "the CI run of test" in text
    assert text.startswith("# Title\n\nbefore\n\n")
    assert text.endswith("\n\nafter\n")


def test_second_write_keeps_one_section(tmp_path):
    run = make_run(tmp_path / "run")
    readme = make_readme(tmp_path / "README.md")
    results.main([str(run), str(readme), "--run", "first", "--config", str(make_config(tmp_path))])
    results.main([str(run), str(readme), "--run", "second", "--config", str(make_config(tmp_path))])
    text = readme.read_text()
    assert text.count(results.BEGIN) == 1
    assert "second" in text and "first" not in text


# Inputs that give no table

def test_missing_report_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "report.json").unlink()
    readme = make_readme(tmp_path / "README.md")
    result = run_cli(str(run), str(readme), "--run", "x", "--config", str(make_config(tmp_path)))
    assert result.returncode != 0
    assert "report.json: no such file" in result.stderr
    assert "old table" in readme.read_text()


def test_garbled_report_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "report.json").write_text("{verdict")
    result = run_cli(str(run), str(make_readme(tmp_path / "README.md")), "--run", "x", "--config", str(make_config(tmp_path)))
    assert result.returncode != 0
    assert "not JSON" in result.stderr


def test_table_without_header_fails(tmp_path):
    run = make_run(tmp_path / "run", table="| A | B |\n|---|---|\n| 1 | 2 |\n")
    with pytest.raises(results.ResultsError, match="expected header"):
        results.read_run(run)


def test_table_without_rows_fails(tmp_path):
    run = make_run(tmp_path / "run", table=results.HEADER + "\n|---|---|---|---|---|---|---|---|\n")
    with pytest.raises(results.ResultsError, match="no rows"):
        results.read_run(run)


def test_readme_without_markers_fails(tmp_path):
    run = make_run(tmp_path / "run")
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n")
    assert results.main([str(run), str(readme), "--run", "x", "--config", str(make_config(tmp_path))]) == 1
    assert readme.read_text() == "# Title\n"


# Netlists named for each row

def test_netlists_follow_cell_layouts(tmp_path):
    assert results.read_netlists(make_config(tmp_path)) == "extracted mirror; schematic core, output"


def test_all_drawn_names_no_schematic(tmp_path):
    config = make_config(tmp_path, '[library]\ncells = ["a", "b"]\nlayout = "build/gds/{cell}.gds"\n')
    assert results.read_netlists(config) == "extracted a, b"


def write_schematics(root):
    (root / "ip").mkdir()
    (root / "ip" / "top.spice").write_text(".include a.spice\n.subckt top VDD VSS\nxa VDD VSS a\n.ends top\n")
    (root / "ip" / "a.spice").write_text(".subckt a vdd vss\nxm vdd vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends a\n")


def test_drawn_top_names_its_whole_extraction(tmp_path):
    (tmp_path / "signoff").mkdir()
    write_schematics(tmp_path)
    config = make_config(tmp_path / "signoff", '[library]\ncells = ["a", "top"]\nschematic = "ip/{cell}.spice"\n'
                                               'layout = "build/gds/{cell}.gds"\n')
    assert results.read_netlists(config) == "whole extraction of top"


def test_missing_schematic_of_drawn_cell_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    config = make_config(tmp_path / "signoff", '[library]\ncells = ["a"]\nschematic = "ip/{cell}.spice"\n'
                                               'layout = "build/gds/{cell}.gds"\n')
    with pytest.raises(results.ResultsError, match="no such file, the schematic of a"):
        results.read_netlists(config)


def test_unmeasured_row_names_no_netlist():
    lines = [results.HEADER, "|---|---|---|---|---|---|---|---|",
             "| Model | at most 2 |  | % |  |  |  | not measured |", ROW]
    rows = results.with_netlists(lines, "extracted a")
    assert rows[0].endswith("Status | Netlists |")
    assert rows[2].endswith("not measured | none |")
    assert rows[3].endswith("| extracted a |")


def test_unknown_cell_entry_fails(tmp_path):
    config = make_config(tmp_path, '[library]\ncells = ["a"]\n\n[[cell]]\nname = "z"\nlayout = "z.gds"\n')
    with pytest.raises(results.ResultsError, match="'z' is not in"):
        results.read_netlists(config)


def test_missing_config_fails(tmp_path):
    run = make_run(tmp_path / "run")
    readme = make_readme(tmp_path / "README.md")
    result = run_cli(str(run), str(readme), "--run", "x", "--config", str(tmp_path / "none.toml"))
    assert result.returncode != 0
    assert "none.toml: no such file" in result.stderr
    assert "old table" in readme.read_text()
