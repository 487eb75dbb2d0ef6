# Schematic-to-extraction shift tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from varsub import shift  # noqa: E402


def write_log(path, iref):
    path.write_text("op tt vload=0.2: iref_ua=1.5, i1_ua=4.9\n"
                    f"op tt vload=1.0: iref_ua={iref}, i1_ua=4.9, idd_op_ua=63.94\n"
                    "row iref_typical, met on the schematic: 9.38026 uA (at least 7.5, at most 12.5) at tt vload=1.0\n")
    return path


def test_shift_known_answer(tmp_path, capsys):
    schematic = write_log(tmp_path / "s.log", 10.0)
    extracted = write_log(tmp_path / "e.log", 9.8)
    assert shift.main([str(schematic), f"top={extracted}"]) == 0
    out = capsys.readouterr().out
    assert "iref_ua_schematic = 10" in out
    assert "iref_ua_top = 9.8" in out
    assert "shift_top_pct = -2" in out


def test_shift_of_each_labelled_run(tmp_path, capsys):
    schematic = write_log(tmp_path / "s.log", 10.0)
    cores = write_log(tmp_path / "c.log", 10.1)
    top = write_log(tmp_path / "t.log", 9.9)
    assert shift.main([str(schematic), f"cores={cores}", f"top={top}"]) == 0
    out = capsys.readouterr().out
    assert "shift_cores_pct = 1" in out
    assert "shift_top_pct = -1" in out


def test_shift_sign_follows_order(tmp_path, capsys):
    low = write_log(tmp_path / "low.log", 9.8)
    high = write_log(tmp_path / "high.log", 10.0)
    assert shift.main([str(low), f"high={high}"]) == 0
    value = float(capsys.readouterr().out.split("shift_high_pct = ")[1])
    assert value == pytest.approx(2.0408, rel=1e-4)


def test_unlabelled_run_is_refused(tmp_path, capsys):
    schematic = write_log(tmp_path / "s.log", 10.0)
    with pytest.raises(SystemExit):
        shift.main([str(schematic), str(schematic)])
    assert "is not LABEL=PATH" in capsys.readouterr().err


def test_missing_place_fails(tmp_path, capsys):
    schematic = write_log(tmp_path / "s.log", 10.0)
    other = tmp_path / "e.log"
    other.write_text("op tt vload=0.2: iref_ua=1.5\n")
    assert shift.main([str(schematic), f"top={other}"]) == 1
    captured = capsys.readouterr()
    assert "0 lines of op at tt vload=1.0" in captured.err
    assert "shift_top_pct" not in captured.out


def test_missing_figure_fails(tmp_path, capsys):
    schematic = write_log(tmp_path / "s.log", 10.0)
    other = tmp_path / "e.log"
    other.write_text("op tt vload=1.0: i1_ua=4.9\n")
    assert shift.main([str(schematic), f"top={other}"]) == 1
    assert "prints no iref_ua" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, capsys):
    schematic = write_log(tmp_path / "s.log", 10.0)
    garbled = write_log(tmp_path / "e.log", "none")
    assert shift.main([str(schematic), f"top={garbled}"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_unparsed_item_fails(tmp_path, capsys):
    schematic = write_log(tmp_path / "s.log", 10.0)
    other = tmp_path / "e.log"
    other.write_text("op tt vload=1.0: iref_ua=9.8, no figure here\n")
    assert shift.main([str(schematic), f"top={other}"]) == 1
    assert "is not name=value" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    schematic = write_log(tmp_path / "s.log", 10.0)
    assert shift.main([str(schematic), f"top={tmp_path / 'none.log'}"]) == 1
    assert "no such file" in capsys.readouterr().err
