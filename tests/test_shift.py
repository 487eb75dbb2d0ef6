# Schematic-to-extraction shift tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from varsub import shift  # noqa: E402


def write_log(path, iref):
    path.write_text("row,where,value,unit,netlist\niref_typical,tt vload=0.2,1.5,uA,schematic\n"
                    f"iref_typical,tt vload=1.0,{iref},uA,schematic\niref,tt vload=1.0,3.0,uA,schematic\n")
    return path


def test_shift_known_answer(tmp_path, capsys):
    schematic = write_log(tmp_path / "s.log", 10.0)
    extracted = write_log(tmp_path / "e.log", 9.8)
    assert shift.main([str(schematic), str(extracted)]) == 0
    out = capsys.readouterr().out
    assert "iref_typical_schematic = 10" in out
    assert "iref_typical_extracted = 9.8" in out
    assert "shift_pct = -2" in out


def test_shift_sign_follows_order(tmp_path, capsys):
    low = write_log(tmp_path / "low.log", 9.8)
    high = write_log(tmp_path / "high.log", 10.0)
    assert shift.main([str(low), str(high)]) == 0
    value = float(capsys.readouterr().out.split("shift_pct = ")[1])
    assert value == pytest.approx(2.0408, rel=1e-4)


def test_missing_figure_fails(tmp_path, capsys):
    schematic = write_log(tmp_path / "s.log", 10.0)
    empty = tmp_path / "e.log"
    empty.write_text("row,where,value,unit,netlist\niref,tt vload=1.0,3.0,uA,schematic\n")
    assert shift.main([str(schematic), str(empty)]) == 1
    captured = capsys.readouterr()
    assert "0 values" in captured.err
    assert "shift_pct" not in captured.out


def test_garbled_value_fails(tmp_path, capsys):
    schematic = write_log(tmp_path / "s.log", 10.0)
    garbled = write_log(tmp_path / "e.log", "none")
    assert shift.main([str(schematic), str(garbled)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_not_a_values_table_fails(tmp_path, capsys):
    schematic = write_log(tmp_path / "s.log", 10.0)
    other = tmp_path / "o.log"
    other.write_text("op tt vload=1.0: iref_ua=9.6\n")
    assert shift.main([str(schematic), str(other)]) == 1
    assert "no row, where and value columns" in capsys.readouterr().err
