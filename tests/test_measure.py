# Bench measurement tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from varsub import measure  # noqa: E402

from wrdata import figures_of, write_record  # noqa: E402

UA = 1e-6
US = 1e-6
NS = 1e-9


# Helpers

def write_single(path, value):
    path.write_text(f" a               i(vout)        \n 1.00000000e+00 {value: .8e} \n")
    return path


def run_cli(*args, folder=None, cwd=ROOT):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    env["OPENBLAS_NUM_THREADS"] = "1"
    return subprocess.run([sys.executable, "-m", "varsub.measure", *map(str, args)],
                          cwd=cwd, env=env, capture_output=True, text=True, timeout=60)


def run_main(capsys, monkeypatch, folder, *args):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = measure.main([str(arg) for arg in args])
    out, err = capsys.readouterr()
    return status, out, err


# Signals

def exponential_rise(t0, tau, final, end, step):
    time = np.arange(round(end / step) + 1) * step
    iout = np.where(time >= t0, final * (1 - np.exp(-(time - t0) / tau)), 0.0)
    return time, iout


def supply_step_record(first_tau, second_tau):
    step = 10 * NS
    time = np.arange(round(110 * US / step) + 1) * step
    first, second = 10 * US, 60 * US
    iout = np.full_like(time, 10 * UA)

    # Kick up at the first edge, then down to a new level at the second
    after_first = (time >= first) & (time < second)
    iout[after_first] += 1 * UA * np.exp(-(time[after_first] - first) / first_tau)
    after_second = time >= second
    iout[after_second] = 10.5 * UA - 1.05 * UA * np.exp(-(time[after_second] - second) / second_tau)
    return time, iout, (first, second)


def bank_record(rise, fall, step=20e-12, start=0.0):
    """Quiet output, then a rail ringing at 250 MHz with a bump and a dip in iout."""
    time = start + np.arange(round(300 * NS / step) + 1) * step
    local = time - start
    quiet_end = start + 100 * NS

    def pulse(center, width):
        return np.exp(-0.5 * ((local - center) / width) ** 2)

    # Ramp the quiet current about its 10 uA mean
    quiet = time < quiet_end
    iout = np.full_like(time, 10 * UA)
    iout[quiet] = np.linspace(9.9 * UA, 10.1 * UA, quiet.sum())
    vrail = np.full_like(time, 1.8)

    # Add an early disturbance that the window must leave out
    active = ~quiet
    iout[active] += 2 * UA * pulse(150 * NS, 2 * NS)[active]
    vrail[active] = 1.74 + 0.05 * np.sin(2 * np.pi * 250e6 * (local[active] - 100 * NS))
    vrail[active] -= 0.2 * pulse(150 * NS, 5 * NS)[active]

    # Place the bump and the dip inside the window
    iout[active] += rise * pulse(230 * NS, 2 * NS)[active] - fall * pulse(270 * NS, 2 * NS)[active]
    return time, vrail, iout, quiet_end


def damped_gate(time, t0, settled, amplitude, tau, omega):
    elapsed = np.maximum(time - t0, 0.0)
    return settled + amplitude * np.exp(-elapsed / tau) * np.cos(omega * elapsed)


def damped_overshoot_pct(tau, omega):
    """Overshoot of A exp(-t/tau) cos(w t) from its first opposite extremum."""
    phase = math.pi - math.atan(1 / (omega * tau))
    return math.exp(-phase / (omega * tau)) * math.cos(math.pi - phase) * 100


def dc_sweeps():
    up_vdd = np.linspace(0.0, 2.0, 201)
    down_vdd = up_vdd[::-1].copy()
    up_iout = np.where(up_vdd >= 1.3, 10.0 * UA + 1 * UA * (up_vdd - 1.8), 0.0)
    down_iout = np.where(down_vdd >= 0.9, 10.02 * UA + 1 * UA * (down_vdd - 1.8), 0.0)
    return up_vdd, up_iout, down_vdd, down_iout


def supply_ramp(end, final):
    """A supply ramp from 0 V to end over 1 s, held for 0.1 s, with the output on from 1.3 V."""
    time = np.linspace(0.001, 1.1, 1100)
    vdd = np.minimum(time, 1.0) * end
    iout = np.where(vdd >= 1.3, final, 0.0)
    return time, vdd, iout


def write_startup_dc(folder, end=1.805, final=10.006 * UA):
    up_vdd, up_iout, down_vdd, down_iout = dc_sweeps()
    write_record(folder / "up.dat", ["v-sweep", "i(vload)"], up_vdd, up_iout)
    write_record(folder / "down.dat", ["v-sweep", "i(vload)"], down_vdd, down_iout)
    write_record(folder / "ramp.dat", ["time", "supply", "iout"], *supply_ramp(end, final))


# Temperature and supply

def test_tc_box_method_known_answer():
    temp = np.linspace(-40, 85, 11)
    iout = 10 * UA + 0.1 * UA * ((temp - 22.5) / 62.5) ** 3
    figures = measure.temperature_figures(temp, iout)

    # 0.2 uA over 10 uA and 125 C
    assert figures["tc_ppm"] == pytest.approx(160.0, rel=1e-9)
    assert figures["iref_min_ua"] == pytest.approx(9.9, rel=1e-9)
    assert figures["iref_max_ua"] == pytest.approx(10.1, rel=1e-9)
    assert figures["iref_mean_ua"] == pytest.approx(10.0, rel=1e-9)

    # Check a falling sweep gives the same figure
    falling = measure.temperature_figures(temp[::-1], iout[::-1])
    assert falling["tc_ppm"] == pytest.approx(160.0, rel=1e-9)


def test_shape_known_answer():
    # Terms of 0.05, -0.12 and 0.03 uA over 10 uA
    temp = np.linspace(-40, 85, 126)
    t = (temp - 22.5) / 62.5
    iout = (10 + 0.05 * t - 0.12 * t ** 2 + 0.03 * t ** 3) * UA
    figures = measure.shape_figures(temp, iout)
    mean = iout.mean()
    assert figures["linear_pct"] == pytest.approx(0.05e-6 / mean * 100, rel=1e-6)
    assert figures["quadratic_pct"] == pytest.approx(-0.12e-6 / mean * 100, rel=1e-6)
    assert figures["cubic_pct"] == pytest.approx(0.03e-6 / mean * 100, rel=1e-6)

    # Check a falling sweep gives the same terms
    falling = measure.shape_figures(temp[::-1], iout[::-1])
    assert falling["quadratic_pct"] == pytest.approx(figures["quadratic_pct"], rel=1e-9)


def test_shape_takes_the_range_centre_not_the_first_point():
    # A pure square about 40 C leaves a linear term about the centre of 0 to 50 C
    temp = np.linspace(0, 50, 51)
    iout = (10 + 1e-3 * (temp - 40) ** 2) * UA
    figures = measure.shape_figures(temp, iout)
    mean = iout.mean()
    assert figures["quadratic_pct"] == pytest.approx(1e-3 * 25 ** 2 * 1e-6 / mean * 100, rel=1e-6)
    assert figures["linear_pct"] == pytest.approx(2e-3 * (25 - 40) * 25 * 1e-6 / mean * 100, rel=1e-6)
    assert figures["cubic_pct"] == pytest.approx(0.0, abs=1e-9)


def test_shape_needs_four_points():
    with pytest.raises(measure.MeasureError, match="a cubic needs at least 4"):
        measure.shape_figures(np.array([-40.0, 22.5, 85.0]), np.array([9.9, 10.0, 9.8]) * UA)


def test_line_regulation_known_answer():
    vdd = np.linspace(1.62, 1.98, 37)
    iout = 10 * UA * (1 + 0.01 * (vdd - 1.8))
    figures = measure.line_figures(vdd, iout)
    assert figures["regulation_pct_per_v"] == pytest.approx(1.0, rel=1e-6)
    assert figures["iref_min_ua"] == pytest.approx(9.982, rel=1e-6)
    assert figures["iref_max_ua"] == pytest.approx(10.018, rel=1e-6)


def test_tc_cli_reads_record_in_signoff_dir(tmp_path):
    temp = np.linspace(-40, 85, 126)
    iout = 10 * UA + 0.1 * UA * ((temp - 22.5) / 62.5) ** 3
    write_record(tmp_path / "tc.dat", ["temp-sweep", "i(vload)"], temp, iout)
    result = run_cli("tc", "tc.dat", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["tc_ppm"] == pytest.approx(160.0, rel=1e-6)
    assert figures["iref_mean_ua"] == pytest.approx(10.0, rel=1e-6)
    assert set(figures) == {"tc_ppm", "iref_min_ua", "iref_max_ua", "iref_mean_ua", "linear_pct", "quadratic_pct",
                            "cubic_pct"}
    assert figures["cubic_pct"] == pytest.approx(1.0, rel=1e-6)


def line_record(path, vdd, iout, i1, i2, ncopy_gap, mcopy_gap):
    return write_record(path, ["v-sweep", "iout", "i1", "i2", "ncopy_gap", "mcopy_gap"],
                        vdd, iout, i1, i2, ncopy_gap, mcopy_gap)


def test_core_line_known_answer():
    vdd = np.linspace(1.62, 1.98, 37)
    i1 = 5 * UA * (1 + 0.02 * (vdd - 1.8))
    i2 = 4 * UA * (1 - 0.005 * (vdd - 1.8))
    ncopy_gap = 0.35 + 0.01 * (vdd - 1.62)
    mcopy_gap = 0.02 - 0.05 * (vdd - 1.62)
    figures = measure.core_line_figures(vdd, i1, i2, ncopy_gap, mcopy_gap)
    assert figures["slope_a_pct_per_v"] == pytest.approx(2.0, rel=1e-6)
    assert figures["slope_b_pct_per_v"] == pytest.approx(0.5, rel=1e-6)
    assert figures["drift_n_mv"] == pytest.approx(3.6, rel=1e-6)
    assert figures["drift_m_mv"] == pytest.approx(18.0, rel=1e-6)

    # Swap the cores and the copies
    swapped = measure.core_line_figures(vdd, i2, i1, mcopy_gap, ncopy_gap)
    assert swapped["slope_a_pct_per_v"] == pytest.approx(0.5, rel=1e-6)
    assert swapped["slope_b_pct_per_v"] == pytest.approx(2.0, rel=1e-6)
    assert swapped["drift_n_mv"] == pytest.approx(18.0, rel=1e-6)


def test_core_line_dead_core_fails():
    vdd = np.linspace(1.62, 1.98, 37)
    with pytest.raises(measure.MeasureError, match="core b"):
        measure.core_line_figures(vdd, np.full(37, 5 * UA), np.zeros(37), np.zeros(37), np.zeros(37))


def test_line_cli_reads_record_in_current_folder(tmp_path):
    vdd = np.linspace(1.62, 1.98, 37)
    iout = 10 * UA * (1 + 0.01 * (vdd - 1.8))
    flat = np.full(37, 5 * UA)
    line_record(tmp_path / "line.dat", vdd, iout, flat, flat, np.full(37, 0.3), np.full(37, 0.1))
    result = run_cli("line", "line.dat", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["regulation_pct_per_v"] == pytest.approx(1.0, rel=1e-6)
    assert figures["slope_a_pct_per_v"] == 0
    assert figures["drift_m_mv"] == 0


def test_line_cli_old_two_column_record_fails(tmp_path):
    vdd = np.linspace(1.62, 1.98, 37)
    write_record(tmp_path / "line.dat", ["v-sweep", "i(vload)"], vdd, 10 * UA + 0 * vdd)
    result = run_cli("line", "line.dat", cwd=tmp_path)
    assert result.returncode != 0
    assert "expected 6" in result.stderr
    assert " = " not in result.stdout


# Start-up settling

def test_settle_exponential_known_answer():
    time, iout = exponential_rise(t0=10 * US, tau=2 * US, final=10 * UA, end=50 * US, step=1 * NS)
    figures = measure.startup_figures(time, iout, 10 * US, 10 * UA, 0.01)

    # 1% of the final value is reached after tau ln(100)
    assert figures["settle_us"] == pytest.approx(2 * math.log(100), abs=2e-3)
    assert figures["iref_final_ua"] == pytest.approx(10.0, rel=1e-6)


def test_settle_counts_only_after_t0():
    time, iout = exponential_rise(t0=10 * US, tau=2 * US, final=10 * UA, end=50 * US, step=1 * NS)
    late = measure.startup_figures(time, iout, 15 * US, 10 * UA, 0.01)
    assert late["settle_us"] == pytest.approx(2 * math.log(100) - 5, abs=2e-3)
    settled = measure.startup_figures(time, iout, 30 * US, 10 * UA, 0.01)
    assert settled["settle_us"] == 0.0


def test_settle_cli_with_reference_file_and_prefix(tmp_path, capsys, monkeypatch):
    time, iout = exponential_rise(t0=10 * US, tau=2 * US, final=10 * UA, end=50 * US, step=10 * NS)
    write_record(tmp_path / "ramp.dat", ["time", "i(vload)"], time, iout)
    write_single(tmp_path / "op.dat", 10.05 * UA)

    status, out, err = run_main(capsys, monkeypatch, tmp_path, "settle", "ramp.dat", "--t0", 10 * US,
                                "--reference", "op.dat", "--prefix", "fast_")
    assert status == 0, err
    assert "1.005e-05 A read from op.dat" in out
    figures = figures_of(out)
    assert figures["fast_settle_us"] == pytest.approx(2 * math.log(100), abs=0.02)
    assert figures["iref_op_ua"] == pytest.approx(10.05, rel=1e-6)
    assert "settle_us" not in figures


def test_settle_flat_zero_record_prints_no_settle(tmp_path):
    time = np.linspace(0, 50 * US, 501)
    write_record(tmp_path / "dead.dat", ["time", "i(vload)"], time, np.zeros_like(time))
    result = run_cli("settle", "dead.dat", "--t0", 10 * US, "--reference", 10.12 * UA, folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert "settle_us" not in figures_of(result.stdout)
    assert "no settle_us: final 0.00 uA is 100.0% from the operating point 10.12 uA" in result.stdout
    assert figures_of(result.stdout) == {"iref_op_ua": pytest.approx(10.12)}


def test_settle_final_off_operating_point_prints_no_settle(tmp_path, capsys, monkeypatch):
    time, iout = exponential_rise(t0=10 * US, tau=2 * US, final=10 * UA, end=50 * US, step=10 * NS)
    write_record(tmp_path / "ramp.dat", ["time", "i(vload)"], time, iout)
    status, out, err = run_main(capsys, monkeypatch, tmp_path, "settle", "ramp.dat", "--t0", 10 * US,
                                "--reference", 10.12 * UA)
    assert status == 0, err
    assert "no settle_us: final 10.00 uA is 1.2% from the operating point 10.12 uA" in out
    assert "settle_us" not in figures_of(out)


# Supply step recovery

@pytest.mark.parametrize("first_tau, second_tau", [(2 * US, 3 * US), (3 * US, 2 * US)],
                         ids=["second_edge_slower", "first_edge_slower"])
def test_recover_reports_each_edge_and_the_later(first_tau, second_tau):
    time, iout, edges = supply_step_record(first_tau, second_tau)
    figures = measure.recover_figures(time, iout, edges, 0.01)

    # A 10% kick decays to 1% after tau ln(10)
    first = first_tau / US * math.log(10)
    second = second_tau / US * math.log(10)
    assert figures["recover_first_us"] == pytest.approx(first, abs=0.011)
    assert figures["recover_second_us"] == pytest.approx(second, abs=0.011)
    assert figures["recover_us"] == pytest.approx(max(first, second), abs=0.011)


def test_recover_cli(tmp_path, capsys, monkeypatch):
    time, iout, edges = supply_step_record(2 * US, 3 * US)
    write_record(tmp_path / "step.dat", ["time", "i(vload)"], time, iout)
    status, out, err = run_main(capsys, monkeypatch, tmp_path, "recover", "step.dat", "--edges", *edges)
    assert status == 0, err
    figures = figures_of(out)
    assert figures["recover_us"] == pytest.approx(3 * math.log(10), abs=0.011)
    assert figures["recover_first_us"] == pytest.approx(2 * math.log(10), abs=0.011)


# Digital aggressor

@pytest.mark.parametrize("rise, fall", [(0.3 * UA, 0.45 * UA), (0.45 * UA, 0.3 * UA)],
                         ids=["dip_larger", "bump_larger"])
def test_aggressor_known_answer(rise, fall):
    time, vrail, iout, quiet_end = bank_record(rise, fall)

    # Keep the window edge between samples so the count is exact
    figures = measure.aggressor_figures(time, vrail, iout, quiet_end, 100.01 * NS, 20e-12)
    assert figures["iref_quiet_ua"] == pytest.approx(10.0, rel=1e-9)
    assert figures["deviation_pct"] == pytest.approx(4.5, rel=1e-6)
    assert figures["ripple_mv"] == pytest.approx(100.0, rel=1e-6)
    assert figures["rail_slew_v_per_ns"] == pytest.approx(0.05 * 2 * math.pi * 250e6 * NS, rel=1e-3)
    assert figures["window_points"] == 5001


def test_aggressor_rejects_coarse_window():
    time, vrail, iout, quiet_end = bank_record(0.3 * UA, 0.45 * UA, step=40e-12)
    with pytest.raises(measure.MeasureError, match="longer than the maximum"):
        measure.aggressor_figures(time, vrail, iout, quiet_end, 100.01 * NS, 20e-12)


def test_aggressor_cli_accepts_rounded_100ps_steps(tmp_path, capsys, monkeypatch):
    time, vrail, iout, quiet_end = bank_record(0.45 * UA, 0.3 * UA, step=100e-12, start=3 * US)
    write_record(tmp_path / "bank.dat", ["time", "v(vdd)", "i(vload)"], time, vrail, iout)
    status, out, err = run_main(capsys, monkeypatch, tmp_path, "aggressor", "bank.dat",
                                "--quiet-end", quiet_end, "--window", 100.01 * NS)
    assert status == 0, err
    figures = figures_of(out)
    assert figures["deviation_pct"] == pytest.approx(4.5, rel=1e-5)
    assert figures["ripple_mv"] == pytest.approx(100.0, rel=1e-5)
    assert figures["window_points"] == 1001


# Loop stability

@pytest.mark.parametrize("amplitude_a, tau_a, amplitude_b, tau_b", [
    (5e-3, 0.5 * US, -5e-3, 0.25 * US),
    (-5e-3, 0.25 * US, 5e-3, 0.5 * US),
], ids=["core_a_worse", "core_b_worse"])
def test_overshoot_damped_cosine(amplitude_a, tau_a, amplitude_b, tau_b):
    t0 = 1 * US
    omega = 2 * np.pi / (1 * US)
    time = np.linspace(0, 20 * US, 20001)
    va = damped_gate(time, t0, 0.9, amplitude_a, tau_a, omega)
    vb = damped_gate(time, t0, 1.1, amplitude_b, tau_b, omega)

    expected_a = damped_overshoot_pct(tau_a, omega)
    expected_b = damped_overshoot_pct(tau_b, omega)
    assert measure.overshoot_pct(time, va, t0) == pytest.approx(expected_a, rel=1e-4)
    assert measure.overshoot_pct(time, vb, t0) == pytest.approx(expected_b, rel=1e-4)


def test_overshoot_cli_prints_the_larger(tmp_path, capsys, monkeypatch):
    t0 = 1 * US
    omega = 2 * np.pi / (1 * US)
    time = np.linspace(0, 20 * US, 4001)
    va = damped_gate(time, t0, 0.9, 5e-3, 0.25 * US, omega)
    vb = damped_gate(time, t0, 1.1, -5e-3, 0.5 * US, omega)
    write_record(tmp_path / "loop.dat", ["time", "v(xdut.pa)", "v(xdut.pb)"], time, va, vb)

    status, out, err = run_main(capsys, monkeypatch, tmp_path, "overshoot", "loop.dat", "--t0", t0)
    assert status == 0, err
    figures = figures_of(out)
    assert figures["overshoot_a_pct"] == pytest.approx(damped_overshoot_pct(0.25 * US, omega), rel=1e-3)
    assert figures["overshoot_b_pct"] == pytest.approx(damped_overshoot_pct(0.5 * US, omega), rel=1e-3)
    assert figures["overshoot_pct"] == figures["overshoot_b_pct"]


def test_overshoot_analytic_values():
    # Check the closed form against two hand-computed points
    omega = 2 * np.pi / (1 * US)
    assert damped_overshoot_pct(0.5 * US, omega) == pytest.approx(38.67, abs=0.01)
    assert damped_overshoot_pct(0.25 * US, omega) == pytest.approx(16.38, abs=0.01)


# DC start-up

def test_startup_dc_known_answer():
    up_vdd, up_iout, down_vdd, down_iout = dc_sweeps()
    up = measure.sweep_current(up_vdd, up_iout, 1.805)
    down = measure.sweep_current(down_vdd, down_iout, 1.805)
    ramp = measure.ramp_end(*supply_ramp(1.805, 10.006 * UA)[1:], 1.805)
    figures = measure.startup_dc_figures(up, down, ramp, 0.01)
    assert figures["iref_up_ua"] == pytest.approx(10.005, rel=1e-9)
    assert figures["iref_down_ua"] == pytest.approx(10.025, rel=1e-9)
    assert figures["mismatch_pct"] == pytest.approx(0.02 / 10.025 * 100, rel=1e-6)
    assert figures["iref_ramp_ua"] == pytest.approx(10.006, rel=1e-9)
    assert figures["ramp_mismatch_pct"] == pytest.approx(0.001 / 10.025 * 100, rel=1e-6)


def test_startup_dc_cli(tmp_path, capsys, monkeypatch):
    write_startup_dc(tmp_path)
    status, out, err = run_main(capsys, monkeypatch, tmp_path, "startup_dc", "up.dat", "down.dat", "ramp.dat",
                                "--vdd", 1.805)
    assert status == 0, err
    figures = figures_of(out)
    assert figures["iref_up_ua"] == pytest.approx(10.005, rel=1e-6)
    assert figures["mismatch_pct"] == pytest.approx(0.02 / 10.025 * 100, rel=1e-5)
    assert figures["iref_ramp_ua"] == pytest.approx(10.006, rel=1e-6)
    assert figures["ramp_mismatch_pct"] == pytest.approx(0.001 / 10.025 * 100, rel=1e-3)


def test_startup_dc_fails_when_the_ramp_holds_a_zero_state(tmp_path, capsys, monkeypatch):
    write_startup_dc(tmp_path, final=0.0)
    status, out, err = run_main(capsys, monkeypatch, tmp_path, "startup_dc", "up.dat", "down.dat", "ramp.dat",
                                "--vdd", 1.805)
    assert status == 2
    assert "ramp from 0 V ends at 0 uA and the up sweep at 10.01 uA" in err
    assert "so a zero state may be held" in err
    assert " = " not in out


def test_startup_dc_ramp_tolerance(tmp_path, capsys, monkeypatch):
    # Take 0.5% of the down sweep's current inside 1% and outside 0.2%
    write_startup_dc(tmp_path, final=(10.005 + 0.05) * UA)
    status, out, err = run_main(capsys, monkeypatch, tmp_path, "startup_dc", "up.dat", "down.dat", "ramp.dat",
                                "--vdd", 1.805)
    assert status == 0, err
    assert figures_of(out)["ramp_mismatch_pct"] == pytest.approx(0.05 / 10.025 * 100, rel=1e-3)

    status, out, err = run_main(capsys, monkeypatch, tmp_path, "startup_dc", "up.dat", "down.dat", "ramp.dat",
                                "--vdd", 1.805, "--tol", 0.002)
    assert status == 2
    assert "so a zero state may be held" in err


def test_startup_dc_ramp_must_run_from_zero_to_the_corner_supply(tmp_path, capsys, monkeypatch):
    write_startup_dc(tmp_path, end=1.62)
    status, out, err = run_main(capsys, monkeypatch, tmp_path, "startup_dc", "up.dat", "down.dat", "ramp.dat",
                                "--vdd", 1.805)
    assert status == 2
    assert "ramp.dat: ramp ends at 1.62 V, not at the corner supply 1.805 V" in err

    time, vdd, iout = supply_ramp(1.805, 10.005 * UA)
    write_record(tmp_path / "ramp.dat", ["time", "supply", "iout"], time, vdd + 0.1, iout)
    status, out, err = run_main(capsys, monkeypatch, tmp_path, "startup_dc", "up.dat", "down.dat", "ramp.dat",
                                "--vdd", 1.905)
    assert status == 2
    assert "ramp.dat: ramp starts at 0.101805 V, more than 1% of the corner supply from 0 V" in err
    assert " = " not in out


# Bad records through the command line

GOOD_HEADER = " temp-sweep      i(vload)\n"
GOOD_ROWS = "-4.0e+01 1.0e-05\n 2.25e+01 1.01e-05\n 8.5e+01 1.02e-05\n"

BAD_INPUTS = [
    ("missing_file", {}, ["tc", "absent.dat"], "absent.dat: no such file"),
    ("empty_file", {"tc.dat": ""}, ["tc", "tc.dat"], "tc.dat: file is empty"),
    ("blank_lines_only", {"tc.dat": "\n  \n\n"}, ["tc", "tc.dat"], "tc.dat: file is empty"),
    ("garbled_line", {"tc.dat": GOOD_HEADER + GOOD_ROWS + " 9.0e+01 1.0e-0x5\n"}, ["tc", "tc.dat"],
     "tc.dat: line 5 is not all numbers"),
    ("nan_value", {"tc.dat": GOOD_HEADER + GOOD_ROWS + " 9.0e+01 nan\n"}, ["tc", "tc.dat"],
     "tc.dat: line 5 holds NaN or inf"),
    ("inf_value", {"tc.dat": GOOD_HEADER + " 1.0e+02 -inf\n" + GOOD_ROWS}, ["tc", "tc.dat"],
     "tc.dat: line 2 holds NaN or inf"),
    ("two_points", {"tc.dat": GOOD_HEADER + " 1.0 1.0e-05\n 2.0 1.0e-05\n"}, ["tc", "tc.dat"],
     "tc.dat: 2 points, at least 3"),
    ("header_only", {"tc.dat": GOOD_HEADER}, ["tc", "tc.dat"], "tc.dat: 0 points"),
    ("no_header", {"tc.dat": GOOD_ROWS}, ["tc", "tc.dat"], "tc.dat: line 1 is data, not a header"),
    ("extra_column", {"tc.dat": " temp-sweep v(x) i(vload)\n 1 2 3\n"}, ["tc", "tc.dat"],
     "tc.dat: header has 3 columns"),
    ("short_row", {"tc.dat": GOOD_HEADER + GOOD_ROWS + " 9.0e+01\n"}, ["tc", "tc.dat"],
     "tc.dat: line 5 has 1 columns"),
    ("scale_turns_back", {"tc.dat": GOOD_HEADER + GOOD_ROWS + " 2.0e+01 1.0e-05\n"}, ["tc", "tc.dat"],
     "tc.dat: scale temp-sweep must be rising"),
    ("time_repeats", {"tr.dat": " time i(vload)\n 0 1e-5\n 1e-6 1e-5\n 1e-6 1e-5\n 2e-6 1e-5\n"},
     ["settle", "tr.dat", "--t0", "0", "--reference", "1e-5"], "tr.dat: scale time must be rising"),
    ("zero_reference_file", {"tr.dat": " time i(vload)\n 0 1e-5\n 1e-6 1e-5\n 2e-6 1e-5\n",
                             "op.dat": " a i(vload)\n 1.0 0.0\n"},
     ["settle", "tr.dat", "--t0", "0", "--reference", "op.dat"], "op.dat: reference current 0 A is not positive"),
    ("missing_reference_file", {"tr.dat": " time i(vload)\n 0 1e-5\n 1e-6 1e-5\n 2e-6 1e-5\n"},
     ["settle", "tr.dat", "--t0", "0", "--reference", "op.dat"], "op.dat: no such file"),
    ("reference_without_value", {"tr.dat": " time i(vload)\n 0 1e-5\n 1e-6 1e-5\n 2e-6 1e-5\n",
                                 "op.dat": " a i(vload)\n"},
     ["settle", "tr.dat", "--t0", "0", "--reference", "op.dat"], "op.dat: last line 1 does not end in a number"),
    ("negative_reference", {"tr.dat": " time i(vload)\n 0 1e-5\n 1e-6 1e-5\n 2e-6 1e-5\n"},
     ["settle", "tr.dat", "--t0", "0", "--reference=-1e-5"], "reference current -1e-5 A is not a positive number"),
]


@pytest.mark.parametrize("files, args, message", [case[1:] for case in BAD_INPUTS],
                         ids=[case[0] for case in BAD_INPUTS])
def test_bad_input_exits_2_with_message(tmp_path, files, args, message):
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    result = run_cli(*args, folder=tmp_path)
    assert result.returncode == 2
    assert message in result.stderr
    assert " = " not in result.stdout


# Records that give no trustworthy figure

def test_dead_temperature_sweep_fails(tmp_path, capsys, monkeypatch):
    temp = np.linspace(-40, 85, 6)
    write_record(tmp_path / "tc.dat", ["temp-sweep", "i(vload)"], temp, np.zeros_like(temp))
    status, out, err = run_main(capsys, monkeypatch, tmp_path, "tc", "tc.dat")
    assert status == 2
    assert "tc.dat: mean output current 0 A is not positive" in err
    assert " = " not in out


def test_flat_gates_fail_overshoot(tmp_path, capsys, monkeypatch):
    time = np.linspace(0, 20 * US, 201)
    write_record(tmp_path / "loop.dat", ["time", "v(xdut.pa)", "v(xdut.pb)"],
                 time, np.full_like(time, 0.9), damped_gate(time, 1 * US, 1.1, 5e-3, 0.5 * US, 2e6 * np.pi))
    status, out, err = run_main(capsys, monkeypatch, tmp_path, "overshoot", "loop.dat", "--t0", 1 * US)
    assert status == 2
    assert "trace va: first peak" in err and "no step seen" in err
    assert " = " not in out


def test_dead_recovery_fails():
    time = np.linspace(0, 100 * US, 1001)
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.recover_figures(time, np.zeros_like(time), (10 * US, 60 * US), 0.01)


def test_aggressor_needs_quiet_points():
    time, vrail, iout, _ = bank_record(0.3 * UA, 0.45 * UA)
    with pytest.raises(measure.MeasureError, match="0 points before the quiet end"):
        measure.aggressor_figures(time, vrail, iout, 0.0, 100 * NS, 20e-12)


def test_startup_dc_takes_corner_supply_from_environment(tmp_path, capsys, monkeypatch):
    write_startup_dc(tmp_path)

    monkeypatch.setenv("SIGNOFF_VDD", "1.805")
    status, out, err = run_main(capsys, monkeypatch, tmp_path, "startup_dc", "up.dat", "down.dat", "ramp.dat")
    assert status == 0, err
    assert figures_of(out)["iref_down_ua"] == pytest.approx(10.025, rel=1e-6)

    # Fail without a supply to compare at
    monkeypatch.delenv("SIGNOFF_VDD")
    status, out, err = run_main(capsys, monkeypatch, tmp_path, "startup_dc", "up.dat", "down.dat", "ramp.dat")
    assert status == 2
    assert "give --vdd or set SIGNOFF_VDD" in err


def test_startup_dc_fails_outside_sweep_and_on_swapped_files(tmp_path, capsys, monkeypatch):
    write_startup_dc(tmp_path)

    status, out, err = run_main(capsys, monkeypatch, tmp_path, "startup_dc", "up.dat", "down.dat", "ramp.dat",
                                "--vdd", 2.1)
    assert status == 2
    assert "up.dat: supply 2.1 V is outside the sweep" in err

    status, out, err = run_main(capsys, monkeypatch, tmp_path, "startup_dc", "down.dat", "up.dat", "ramp.dat",
                                "--vdd", 1.8)
    assert status == 2
    assert "down.dat: scale v-sweep must be rising" in err
    assert " = " not in out


# Headroom

def test_min_supply_known_answer():
    vdd = np.linspace(1.7, 1.1, 121)
    margins = 0.5 * (vdd - 1.3)
    assert measure.min_supply(vdd, margins) == pytest.approx(1.3, abs=1e-9)


def test_min_supply_never_failing_is_none():
    vdd = np.linspace(1.7, 1.1, 13)
    assert measure.min_supply(vdd, np.full(13, 0.2)) is None


def test_headroom_cli_names_each_branch(tmp_path, capsys, monkeypatch):
    vdd = np.linspace(1.7, 1.1, 121)
    write_record(tmp_path / "headroom.dat", ["v-sweep", "a", "b", "c"], vdd, vdd - 1.25, 2 * (vdd - 1.45), np.full(121, 0.3))
    status, out, _ = run_main(capsys, monkeypatch, tmp_path, "headroom", "headroom.dat", "--names", "a,b,c")
    assert status == 0
    figures = figures_of(out)
    assert figures["min_supply_a_v"] == pytest.approx(1.25, abs=1e-6)
    assert figures["min_supply_b_v"] == pytest.approx(1.45, abs=1e-6)
    assert "min_supply_c_v" not in figures


def test_headroom_prints_margins_at_a_supply(tmp_path, capsys, monkeypatch):
    vdd = np.linspace(1.7, 1.1, 121)
    write_record(tmp_path / "headroom.dat", ["v-sweep", "a", "b"], vdd, vdd - 1.25, np.full(121, 0.3))
    status, out, _ = run_main(capsys, monkeypatch, tmp_path, "headroom", "headroom.dat", "--names", "a,b", "--at", "1.57")
    assert status == 0
    figures = figures_of(out)
    assert figures["margin_a_mv"] == pytest.approx(320, abs=1e-3)
    assert figures["margin_b_mv"] == pytest.approx(300, abs=1e-3)


def test_headroom_fails_at_a_supply_outside_the_sweep(tmp_path):
    vdd = np.linspace(1.7, 1.1, 13)
    write_record(tmp_path / "headroom.dat", ["v-sweep", "a"], vdd, vdd - 1.0)
    result = run_cli("headroom", "headroom.dat", "--names", "a", "--at", "1.8", folder=tmp_path)
    assert result.returncode == 2
    assert "outside the sweep" in result.stderr


def test_headroom_fails_when_a_margin_starts_negative(tmp_path):
    vdd = np.linspace(1.7, 1.1, 13)
    write_record(tmp_path / "headroom.dat", ["v-sweep", "a"], vdd, vdd - 1.8)
    result = run_cli("headroom", "headroom.dat", "--names", "a", folder=tmp_path)
    assert result.returncode == 2
    assert "already at the top" in result.stderr


# Supply paths

def paths_record(path, vdd, columns):
    """A psrr_paths sweep as ngspice writes it with "wrdata all": the scale twice, nodes and pin meters too."""
    names = ["v-sweep", "na", *columns, "v-sweep", "vx#branch"]
    values = [vdd, np.full_like(vdd, 0.58), *columns.values(), vdd, np.full_like(vdd, 9.6 * UA)]
    return write_record(path, names, *values)


def linear(vdd, current, slope_pct):
    return current * (1 + slope_pct / 100 * (vdd - 1.8))


def test_fit_slope_known_answer():
    vdd = np.linspace(1.62, 1.98, 73)
    assert measure.fit_slope(vdd, linear(vdd, 5 * UA, 1.5)) == pytest.approx(0.015, rel=1e-9)
    assert measure.fit_slope(vdd, linear(vdd, 9.6 * UA, -1.04)) == pytest.approx(-0.0104, rel=1e-9)


def test_fit_slope_keeps_the_sign_that_the_box_method_drops():
    vdd = np.linspace(1.62, 1.98, 73)
    falling = linear(vdd, 10 * UA, -1.0)
    assert measure.fit_slope(vdd, falling) == pytest.approx(-0.01, rel=1e-9)
    assert measure.box_slope(vdd, falling) == pytest.approx(0.01, rel=1e-9)


def test_fit_slope_of_a_bent_current_is_its_best_line():
    vdd = np.linspace(1.62, 1.98, 73)
    current = 5 * UA * (1 + 0.02 * (vdd - 1.8) + 0.5 * (vdd - 1.8) ** 2)
    slope = measure.fit_slope(vdd, current)
    line = np.polyval(np.polyfit(vdd, current, 1), vdd)
    assert slope == pytest.approx((line[-1] - line[0]) / (0.36 * current.mean()), rel=1e-9)
    print(f"bent current: fit {slope * 100:.4f} %/V, box {measure.box_slope(vdd, current) * 100:.4f} %/V")


def test_paths_cli_prints_every_path_column(tmp_path, capsys, monkeypatch):
    vdd = np.linspace(1.62, 1.98, 73)
    columns = {
        "path_n_copy": linear(vdd, 19.3 * UA, 1.58),
        "path_output": linear(vdd, 9.56 * UA, -1.02),
        "v.xpath_na.vmeter#branch": linear(vdd, 4.95 * UA, 1.49),
        "v.xpath_subtract_bias.vmeter#branch": linear(vdd, 1.26 * UA, 1.98),
    }
    paths_record(tmp_path / "psrr_paths_dc.dat", vdd, columns)
    status, out, err = run_main(capsys, monkeypatch, tmp_path, "paths", "psrr_paths_dc.dat")
    assert status == 0, err
    figures = figures_of(out)
    expected = {"n_copy": (1.58, 19.3), "output": (-1.02, 9.56), "na": (1.49, 4.95), "subtract_bias": (1.98, 1.26)}
    assert set(figures) == ({f"slope_{name}_pct_per_v" for name in expected}
                            | {f"current_{name}_ua" for name in expected})
    for name, (slope, current) in expected.items():
        assert figures[f"slope_{name}_pct_per_v"] == pytest.approx(slope, rel=1e-6)
        assert figures[f"current_{name}_ua"] == pytest.approx(current, rel=1e-6)
    assert "4 paths: n_copy, output, na, subtract_bias; left out na, vx#branch" in out


def test_paths_new_replica_needs_no_other_change(tmp_path, capsys, monkeypatch):
    vdd = np.linspace(1.62, 1.98, 73)
    columns = {"path_output": linear(vdd, 9.56 * UA, -1.02),
               "v.xpath_cascode_bias_a.vmeter#branch": linear(vdd, 0.5 * UA, 0.4)}
    paths_record(tmp_path / "psrr_paths_dc.dat", vdd, columns)
    status, out, err = run_main(capsys, monkeypatch, tmp_path, "paths", "psrr_paths_dc.dat")
    assert status == 0, err
    assert figures_of(out)["slope_cascode_bias_a_pct_per_v"] == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("signs, message", [
    ({"v.xpath_na.vmeter#branch": -1}, "path na: current -"),
    ({"na_meter": 1}, "no path columns"),
    ({"path_na": 1, "v.xpath_na.vmeter#branch": 1}, "path na has two columns"),
], ids=["reversed_meter", "no_path", "named_twice"])
def test_paths_cli_fails_on_a_bad_record(tmp_path, capsys, monkeypatch, signs, message):
    vdd = np.linspace(1.62, 1.98, 37)
    columns = {name: sign * linear(vdd, 5 * UA, 1.0) for name, sign in signs.items()}
    paths_record(tmp_path / "psrr_paths_dc.dat", vdd, columns)
    status, out, err = run_main(capsys, monkeypatch, tmp_path, "paths", "psrr_paths_dc.dat")
    assert status == 2
    assert "psrr_paths_dc.dat" in err and message in err
    assert " = " not in out
    print(f"{message}: {err.strip()}")


def test_paths_cli_fails_on_a_dead_point(tmp_path, capsys, monkeypatch):
    vdd = np.linspace(1.62, 1.98, 37)
    output = linear(vdd, 9.6 * UA, -1.0)
    output[:3] = 0.0
    paths_record(tmp_path / "psrr_paths_dc.dat", vdd, {"path_output": output})
    status, out, err = run_main(capsys, monkeypatch, tmp_path, "paths", "psrr_paths_dc.dat")
    assert status == 2
    assert "path output: current 0 A at 1.62 of the sweep is not positive" in err
