# Datasheet plot tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from varsub import plots  # noqa: E402

from wrdata import write_record  # noqa: E402

UA = 1e-6
US = 1e-6
RUN = "signoff run of commit abc1234"
MAX_BYTES = 80 * 1024
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


@pytest.fixture(autouse=True)
def no_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


# Synthetic bench folders

def write_plots(folder):
    temp = np.linspace(-40, 85, 126)
    n_i1 = 20 * UA - 0.03 * UA * (temp + 40)
    m_i2 = 10.8 * UA - 0.027 * UA * (temp + 40)
    write_record(folder / "plots_temp.dat", ["temp-sweep", "n_i1", "m_i2", "iref"],
                 temp, n_i1, m_i2, n_i1 - m_i2)
    vdd = np.linspace(1.62, 1.98, 73)
    n_i1 = 18.5 * UA + 0.1 * UA * (vdd - 1.62)
    m_i2 = 8.9 * UA + 0.05 * UA * (vdd - 1.62)
    write_record(folder / "plots_supply.dat", ["v-sweep", "n_i1", "m_i2", "iref"],
                 vdd, n_i1, m_i2, n_i1 - m_i2)


def write_psrr(folder, floor_db):
    frequency = np.logspace(3, 8, 51)
    rejection = floor_db + 30 / (1 + (frequency / 1e4) ** 2) ** 0.5
    write_record(folder / "psrr.dat", ["frequency", "rejection"], frequency, rejection)


def write_startup(folder):
    time = np.linspace(0, 51 * US, 2551)
    supply = np.clip((time - 1 * US) / (10 * US), 0, 1) * 1.8
    iout = np.where(time < 11 * US, -50 * UA * (time < 4 * US), 9.6 * UA * (1 - np.exp(-(time - 11 * US) / US)))
    nodes = np.zeros_like(time)
    write_record(folder / "startup_fast_nodes.dat",
                 ["time", "supply", "kick_n", "na", "nb", "kick_a", "kick_b", "gate_a", "gate_b", "iout"],
                 time, supply, nodes, nodes, nodes, nodes, nodes, nodes, nodes, iout)


def write_aggressor(folder):
    # Give a full 2.8 us at the bench's longest step, 100 ps, with noise, so the size check is a fair one
    rng = np.random.default_rng(1)
    time = np.arange(28001) * 100e-12
    switching = time > 200e-9
    vrail = 1.8 - switching * 0.05 * np.sin(2 * np.pi * 50e6 * time) + rng.normal(0, 1e-3, time.size)
    iout = 9.6 * UA + switching * 0.01 * UA * np.sin(2 * np.pi * 50e6 * time) + rng.normal(0, 1e-9, time.size)
    write_record(folder / "aggressor.dat", ["time", "v(rail)", "i(vload)"], time, vrail, iout)


def write_model(folder):
    temp = np.linspace(-40, 85, 126)
    transistors = 9.6 * UA - 0.002 * UA * ((temp - 22.5) / 10) ** 2
    model = transistors * (1 + 0.002 * (temp - 27) / 60)
    write_record(folder / "model_sweep.dat", ["temp", "iref_model", "iref_transistors"],
                 temp, model, transistors)


BENCHES = {
    "plots": (write_plots, ["plots_temp.dat", "plots_supply.dat"]),
    "psrr": (lambda folder: write_psrr(folder, 20.0), ["psrr.dat"]),
    "startup": (write_startup, ["startup_fast_nodes.dat"]),
    "aggressor": (write_aggressor, ["aggressor.dat"]),
    "model": (write_model, ["model_sweep.dat"]),
}


def bench_folder(root, option):
    folder = root / option / "tt"
    folder.mkdir(parents=True)
    BENCHES[option][0](folder)
    return folder


def draw(capsys, *args):
    status = plots.main(["--run", RUN, *map(str, args)])
    out, err = capsys.readouterr()
    return status, out, err


# Plots

def test_every_plot_is_written(tmp_path, capsys):
    folders = {option: bench_folder(tmp_path, option) for option in ["plots", "startup", "aggressor", "model"]}
    cold = tmp_path / "psrr" / "ss_cold"
    cold.mkdir(parents=True)
    write_psrr(cold, 15.0)
    out_folder = tmp_path / "doc"

    status, out, err = draw(capsys, "--out", out_folder,
                            "--plots", f"tt={folders['plots']}",
                            "--psrr", f"tt={bench_folder(tmp_path, 'psrr')}", "--psrr", f"ss_cold={cold}",
                            "--startup", f"tt={folders['startup']}",
                            "--aggressor", f"tt={folders['aggressor']}",
                            "--model", f"tt={folders['model']}")
    assert status == 0, err

    names = ["currents_vs_temperature.png", "currents_vs_supply.png", "supply_rejection.png",
             "startup.png", "aggressor.png", "model_temperature.png"]
    for name in names:
        path = out_folder / name
        assert path.read_bytes()[:8] == PNG_SIGNATURE
        assert path.stat().st_size < MAX_BYTES
        assert f"wrote {path}" in out
        description = Image.open(path).text["Description"]
        assert "varsub/plots.py" in description and RUN in description
        print(f"checked {name}, {path.stat().st_size} bytes")
    assert out.count("wrote ") == len(names)
    assert sorted(path.name for path in out_folder.iterdir()) == sorted(names)


def test_missing_folders_are_skipped_and_named(tmp_path, capsys):
    status, out, err = draw(capsys, "--out", tmp_path / "doc", "--model", bench_folder(tmp_path, "model"))
    assert status == 0, err
    assert "wrote " in out and "model_temperature.png" in out
    assert "skipped supply_rejection.png: no --psrr folder" in out
    assert "skipped aggressor.png: no --aggressor folder" in out


def test_no_folder_at_all_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as exit_info:
        plots.main(["--run", RUN, "--out", str(tmp_path)])
    assert exit_info.value.code == 2


@pytest.mark.parametrize("option,record", [(option, record) for option, (_, records) in BENCHES.items()
                                           for record in records])
def test_missing_record_fails_naming_it(tmp_path, capsys, option, record):
    folder = bench_folder(tmp_path, option)
    (folder / record).unlink()
    status, out, err = draw(capsys, "--out", tmp_path / "doc", f"--{option}", f"tt={folder}")
    assert status == 2
    assert str(folder / record) in err and "no such file" in err
    print(f"{option} without {record}: {err.strip()}")


@pytest.mark.parametrize("option,record", [(option, record) for option, (_, records) in BENCHES.items()
                                           for record in records if record.endswith(".dat")])
def test_garbled_record_fails_naming_it(tmp_path, capsys, option, record):
    folder = bench_folder(tmp_path, option)
    path = folder / record
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    status, out, err = draw(capsys, "--out", tmp_path / "doc", f"--{option}", f"tt={folder}")
    assert status == 2
    assert str(path) in err and "line 3 is not all numbers" in err
    print(f"{option} with garbled {record}: {err.strip()}")


def test_cli_exits_2_on_missing_record(tmp_path):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    result = subprocess.run([sys.executable, "-m", "varsub.plots", "--run", RUN, "--out", str(tmp_path / "doc"),
                             "--aggressor", str(tmp_path / "tt")],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert str(tmp_path / "tt" / "aggressor.dat") in result.stderr


# Supply plot

def test_supply_changes_known_answer():
    vdd = np.linspace(1.62, 1.98, 73)
    n_i1 = 20 * UA * (1 + 0.01 * (vdd - 1.8))
    m_i2 = 10 * UA * (1 + 0.02 * (vdd - 1.8))
    changes = plots.supply_changes(vdd, n_i1, m_i2, n_i1 - m_i2)
    assert list(changes) == ["N*I1", "M*I2", "Iref"]
    assert changes["N*I1"][[0, 36, -1]] == pytest.approx([-0.18, 0.0, 0.18], abs=1e-9)
    assert changes["M*I2"][[0, 36, -1]] == pytest.approx([-0.36, 0.0, 0.36], abs=1e-9)

    # Core A at half core B's relative slope cancels in Iref
    assert np.abs(changes["Iref"]).max() == pytest.approx(0.0, abs=1e-9)


def test_supply_changes_interpolate_between_points():
    vdd = np.array([1.62, 1.75, 1.85, 1.98])
    iref = 10 * UA * (1 + 0.01 * (vdd - 1.8))
    changes = plots.supply_changes(vdd, 2 * iref, iref, iref)
    assert changes["Iref"] == pytest.approx(np.array([-0.18, -0.05, 0.05, 0.18]), abs=1e-9)


@pytest.mark.parametrize("low, iref_ua, message", [
    (1.85, 10.0, "supply 1.8 V is outside the sweep"),
    (1.62, 0.0, "Iref is 0 A at 1.8 V, not positive"),
], ids=["sweep_misses_1.8_V", "dead_output"])
def test_supply_plot_fails_naming_the_record(tmp_path, capsys, low, iref_ua, message):
    folder = bench_folder(tmp_path, "plots")
    vdd = np.linspace(low, 1.98, 37)
    n_i1 = np.full_like(vdd, 20 * UA)
    iref = np.full_like(vdd, iref_ua * UA)
    write_record(folder / "plots_supply.dat", ["v-sweep", "n_i1", "m_i2", "iref"], vdd, n_i1, n_i1 - iref, iref)
    status, out, err = draw(capsys, "--out", tmp_path / "doc", "--plots", f"tt={folder}")
    assert status == 2
    assert str(folder / "plots_supply.dat") in err and message in err
    assert not (tmp_path / "doc" / "currents_vs_supply.png").exists()
    print(f"{message}: {err.strip()}")


def test_supply_plot_is_in_percent(tmp_path, capsys, monkeypatch):
    drawn = {}

    def keep(figure, out, run, sources):
        axis = figure.axes[0]
        drawn[out.name] = (axis.get_ylabel(), {line.get_label(): line.get_ydata() for line in axis.get_lines()})
        plots.plt.close(figure)

    monkeypatch.setattr(plots, "save", keep)
    status, _, err = draw(capsys, "--out", tmp_path / "doc", "--plots", f"tt={bench_folder(tmp_path, 'plots')}")
    assert status == 0, err
    ylabel, lines = drawn["currents_vs_supply.png"]
    assert ylabel == "change from 1.8 V (%)"
    assert sorted(lines) == ["Iref", "M*I2", "N*I1"]

    # Compare with the synthetic record's own slopes, 0.1 and 0.05 uA/V
    assert lines["N*I1"][-1] == pytest.approx(0.1 * 0.18 / (18.5 + 0.1 * 0.18) * 100, rel=1e-6)
    assert lines["M*I2"][0] == pytest.approx(-0.05 * 0.18 / (8.9 + 0.05 * 0.18) * 100, rel=1e-6)
    assert drawn["currents_vs_temperature.png"][0] == "current (uA)"


# Helpers

def test_decimate_keeps_every_spike():
    time = np.arange(140001) * 20e-12
    trace = np.zeros(time.size)
    trace[[5, 70000, 140000]] = [1.0, -2.0, 3.0]
    kept_time, kept = plots.decimate(time, trace)
    assert len(kept) <= 2 * plots.BUCKETS + 2
    assert kept.max() == 3.0 and kept.min() == -2.0 and 1.0 in kept
    assert np.all(np.diff(kept_time) >= 0)


def test_corner_defaults_to_folder_name():
    assert plots.source("ss_cold=build/psrr/x") == ("ss_cold", Path("build/psrr/x"))
    assert plots.source("build/psrr/tt_vload_1.0") == ("tt_vload_1.0", Path("build/psrr/tt_vload_1.0"))
