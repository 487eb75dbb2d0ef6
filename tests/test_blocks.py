# Block bench measurement tests

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from varsub import blocks  # noqa: E402
from varsub.measure import MeasureError  # noqa: E402

import wrdata  # noqa: E402
from wrdata import figures_of  # noqa: E402

UA = 1e-6

# Discrete orthogonal polynomials on five equally spaced points
CUBIC = np.array([-1.2, 2.4, 0.0, -2.4, 1.2])
QUARTIC = np.array([1.0, -4.0, 6.0, -4.0, 1.0])
SQUARE = np.array([2.0, -1.0, -2.0, -1.0, 2.0])


# Helpers

def write_record(path, names, *columns):
    """Write columns with ten digits, as the block benches' records need."""
    return wrdata.write_record(path, names, *columns, digits=10)


def run_cli(*args, folder, temp=None, vdd=None):
    env = dict(os.environ)
    for name in ("SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        env.pop(name, None)
    env["SIGNOFF_DIR"] = str(folder)
    if temp is not None:
        env["SIGNOFF_TEMP"] = str(temp)
    if vdd is not None:
        env["SIGNOFF_VDD"] = str(vdd)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    env["OPENBLAS_NUM_THREADS"] = "1"
    return subprocess.run([sys.executable, "-m", "varsub.blocks", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


# Signals

def core_current(temp, vdd, nominal, slope, curve, supply_slope, vdd0=1.8):
    """Core current in A, quadratic in temperature about 27 C and linear in supply."""
    offset = temp - 27.0
    return (nominal + slope * offset + curve * offset ** 2 + supply_slope * (vdd - vdd0)) * UA


def core_records(folder, corner_temp=27.0, corner_vdd=1.8, falling=False):
    temp = np.arange(-40.0, 86.0)
    vdd = np.linspace(1.62, 1.98, 73)
    if falling:
        temp = temp[::-1]
    i1_temp = core_current(temp, corner_vdd, 4.5, -0.007, 2e-6, 0.12, corner_vdd)
    i2_temp = core_current(temp, corner_vdd, 3.9, -0.013, -1e-6, 0.18, corner_vdd)
    i1_supply = core_current(corner_temp, vdd, 4.5, -0.007, 2e-6, 0.12, corner_vdd)
    i2_supply = core_current(corner_temp, vdd, 3.9, -0.013, -1e-6, 0.18, corner_vdd)
    write_record(folder / "cores_temp.dat", ["temp-sweep", "i1", "i2"], temp, i1_temp, i2_temp)
    write_record(folder / "cores_supply.dat", ["v-sweep", "i1", "i2"], vdd, i1_supply, i2_supply)


def leak_current(temp):
    """Supply current of the disabled block in A, 10 pA at -40 C rising to 40 pA at 85 C."""
    return (10.0 + 30.0 * ((temp + 40.0) / 125.0) ** 2) * 1e-12


def subtract_records(folder, temp=None, n_eff=None, m_eff=None, i1=5 * UA, i2=4 * UA, leak=None):
    if temp is None:
        temp = np.arange(-40.0, 86.0)
    if n_eff is None:
        n_eff = 3.9 + 7e-4 * (temp - 27.0)
    if m_eff is None:
        m_eff = 1.98 + 5e-5 * (temp - 27.0)
    if leak is None:
        leak = leak_current(temp)
    i1_column = np.full_like(temp, i1)
    ix_n = n_eff * i1
    ix_both = n_eff * i1 - m_eff * i2
    names = ["temp-sweep", "i1", "i2", "ix"]
    write_record(folder / "subtract_n.dat", names, temp, i1_column, np.zeros_like(temp), ix_n)
    write_record(folder / "subtract_both.dat", names, temp, i1_column, np.full_like(temp, i2), ix_both)
    write_record(folder / "subtract_off.dat", ["temp-sweep", "ileak"], temp, leak)


def output_records(folder, temp=None, gain=None, ix=9.6 * UA, tau=0.68e-6, low_gain=1.0):
    if temp is None:
        temp = np.arange(-40.0, 86.0)
    if gain is None:
        gain = 0.98 + 2e-4 * (temp - 27.0)
    ix_column = np.full_like(temp, ix)
    write_record(folder / "output_temp.dat", ["temp-sweep", "ix", "iout"], temp, ix_column, gain * ix_column)
    frequency = np.logspace(3, 8, 101)
    write_record(folder / "output_ac.dat", ["frequency", "gain_mag"], frequency, single_pole(frequency, tau, low_gain))


def single_pole(frequency, tau, low_gain=1.0):
    return low_gain * np.abs(1 / (1 + 2j * np.pi * frequency * tau))


# Cores

def test_core_fit_known_answer():
    temp = np.arange(-40.0, 86.0)
    vdd = np.linspace(1.62, 1.98, 73)
    figures = blocks.core_figures("i1", temp, core_current(temp, 1.8, 4.5, -0.007, 2e-6, 0.12),
                                  vdd, core_current(27.0, vdd, 4.5, -0.007, 2e-6, 0.12), 27.0, 1.8, 1e-3)

    # 4.977978 uA at -40 C and 4.100728 uA at 85 C, over 125 C and 4.5 uA
    assert figures["i1_fall_ppm"] == pytest.approx(0.87725 / (125 * 4.5) * 1e6, rel=1e-6)
    assert figures["i1_ua"] == pytest.approx(4.5, rel=1e-9)
    assert figures["i1_a0_ua"] == pytest.approx(4.5, rel=1e-9)
    assert figures["i1_a1_ua_per_c"] == pytest.approx(-0.007, rel=1e-6)
    assert figures["i1_a2_ua_per_c2"] == pytest.approx(2e-6, rel=1e-5)
    assert figures["i1_slope_ppm_per_c"] == pytest.approx(-0.007 / 4.5 * 1e6, rel=1e-6)
    assert figures["i1_curvature_ppm_per_c2"] == pytest.approx(4e-6 / 4.5 * 1e6, rel=1e-5)
    assert figures["i1_fit_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["i1_supply_ua_per_v"] == pytest.approx(0.12, rel=1e-6)
    assert figures["i1_supply_pct_per_v"] == pytest.approx(0.12 / 4.5 * 100, rel=1e-6)


def test_rising_core_gives_negative_fall():
    temp = np.arange(-40.0, 86.0)
    vdd = np.linspace(1.62, 1.98, 73)
    figures = blocks.core_figures("i2", temp, core_current(temp, 1.8, 4.5, 0.007, 0.0, -0.12),
                                  vdd, core_current(27.0, vdd, 4.5, 0.007, 0.0, -0.12), 27.0, 1.8, 1e-3)
    assert figures["i2_fall_ppm"] == pytest.approx(-0.007 * 125 / (125 * 4.5) * 1e6, rel=1e-6)
    assert figures["i2_a1_ua_per_c"] == pytest.approx(0.007, rel=1e-6)
    assert figures["i2_supply_ua_per_v"] == pytest.approx(-0.12, rel=1e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["peak_above", "dip_below"])
def test_core_fit_error_is_the_largest_residual_either_side(sign):
    # A quartic term leaves residuals 6 and -4 (or -6 and 4) times its size
    temp = 27.0 + 30.0 * np.arange(-2, 3)
    current = core_current(temp, 1.8, 4.5, -0.007, 2e-6, 0.0) + sign * 0.01 * UA * QUARTIC
    vdd = np.linspace(1.62, 1.98, 5)
    supply = np.full_like(vdd, current[2])
    figures = blocks.core_figures("i1", temp, current, vdd, supply, 27.0, 1.8, 1e-3)
    nominal = 4.5 + sign * 0.06
    assert figures["i1_fit_error_pct"] == pytest.approx(0.06 / nominal * 100, rel=1e-6)
    assert figures["i1_a1_ua_per_c"] == pytest.approx(-0.007, rel=1e-6)


def test_cores_cli_known_answer(tmp_path):
    core_records(tmp_path)
    result = run_cli("cores", "cores_temp.dat", "cores_supply.dat", folder=tmp_path, temp=27, vdd=1.8)
    assert result.returncode == 0, result.stderr
    assert "corner temperature 27 C from SIGNOFF_TEMP" in result.stdout
    figures = figures_of(result.stdout)
    assert figures["i1_ua"] == pytest.approx(4.5, rel=1e-6)
    assert figures["i2_ua"] == pytest.approx(3.9, rel=1e-6)
    assert figures["i2_a1_ua_per_c"] == pytest.approx(-0.013, rel=1e-5)
    assert figures["i2_a2_ua_per_c2"] == pytest.approx(-1e-6, rel=1e-3)
    assert figures["i2_supply_pct_per_v"] == pytest.approx(0.18 / 3.9 * 100, rel=1e-5)
    assert figures["i1_supply_pct_per_v"] == pytest.approx(0.12 / 4.5 * 100, rel=1e-5)
    assert figures["i2_curvature_ppm_per_c2"] == pytest.approx(-2e-6 / 3.9 * 1e6, rel=1e-3)
    assert len(figures) == 22
    assert not any(name.startswith("residual") for name in figures)


def test_cores_cli_prints_the_residual_with_ratios(tmp_path):
    core_records(tmp_path)
    result = run_cli("cores", "cores_temp.dat", "cores_supply.dat", "--ratios", 4, 2,
                     folder=tmp_path, temp=27, vdd=1.8)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)

    # 4 x (-0.007) - 2 x (-0.013) and 2 x (4 x 2e-6 - 2 x (-1e-6))
    assert figures["residual_slope_ua_per_c"] == pytest.approx(-0.002, rel=1e-4)
    assert figures["residual_curvature_ua_per_c2"] == pytest.approx(2e-5, rel=1e-3)
    assert figures["residual_quadratic_pct"] == pytest.approx(1e-5 * 62.5 ** 2 / 10.2092025 * 100, rel=1e-3)
    assert len(figures) == 27


def test_cores_cli_refuses_a_garbled_ratio(tmp_path):
    core_records(tmp_path)
    result = run_cli("cores", "cores_temp.dat", "cores_supply.dat", "--ratios", 4, "two",
                     folder=tmp_path, temp=27, vdd=1.8)
    assert result.returncode == 2
    assert " = " not in result.stdout


def test_cores_cli_at_a_hot_corner_with_falling_sweep(tmp_path):
    core_records(tmp_path, corner_temp=85.0, corner_vdd=1.98, falling=True)
    result = run_cli("cores", "cores_temp.dat", "cores_supply.dat", "--temp", 85, "--vdd", 1.98, folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)

    # 4.5 - 0.406 + 0.006728 uA at 85 C
    assert figures["i1_ua"] == pytest.approx(4.100728, rel=1e-6)
    assert figures["i1_a0_ua"] == pytest.approx(4.5, rel=1e-6)
    assert figures["i1_supply_pct_per_v"] == pytest.approx(0.12 / 4.100728 * 100, rel=1e-5)
    assert figures["i1_fall_ppm"] == pytest.approx(0.87725 / (125 * 4.5) * 1e6, rel=1e-5)


# Residual of the subtraction

def test_residual_known_answer():
    # Offset 10.2 uA, slope -0.002 uA/C and square 1e-5 uA/C2 about 27 C; 10.2092025 uA at 22.5 C
    figures = blocks.subtraction_residual((4.5, -0.007, 2e-6), (3.9, -0.013, -1e-6), 4, 2, 22.5, 62.5)
    assert figures["residual_ua"] == pytest.approx(10.2092025, rel=1e-9)
    assert figures["residual_slope_ua_per_c"] == pytest.approx(-0.002, rel=1e-9)
    assert figures["residual_curvature_ua_per_c2"] == pytest.approx(2e-5, rel=1e-9)
    assert figures["residual_linear_pct"] == pytest.approx(-0.00209 * 62.5 / 10.2092025 * 100, rel=1e-9)
    assert figures["residual_quadratic_pct"] == pytest.approx(1e-5 * 3906.25 / 10.2092025 * 100, rel=1e-9)


def test_residual_weighs_each_core_by_its_own_ratio():
    # Swapping N and M gives a different answer, so neither is read as the other
    first, second = (4.5, -0.007, 2e-6), (1.0, -0.004, 3e-6)
    as_given = blocks.subtraction_residual(first, second, 4, 2, 27.0, 62.5)
    swapped = blocks.subtraction_residual(first, second, 2, 4, 27.0, 62.5)
    assert as_given["residual_ua"] == pytest.approx(16.0, rel=1e-9)
    assert as_given["residual_curvature_ua_per_c2"] == pytest.approx(4e-6, rel=1e-9)
    assert swapped["residual_ua"] == pytest.approx(5.0, rel=1e-9)
    assert swapped["residual_curvature_ua_per_c2"] == pytest.approx(-16e-6, rel=1e-9)


def test_residual_of_matched_curvatures_is_zero():
    figures = blocks.subtraction_residual((4.8, -0.0079, -1e-6), (4.5, -0.0133, -2e-6), 4, 2, 22.5, 62.5)
    assert figures["residual_curvature_ua_per_c2"] == pytest.approx(0.0, abs=1e-15)
    assert figures["residual_quadratic_pct"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("n, m, message", [(0, 2, "must both be positive"), (4, -2, "must both be positive"),
                                           (1, 2, "not positive")])
def test_residual_refuses_bad_ratios(n, m, message):
    with pytest.raises(MeasureError, match=message):
        blocks.subtraction_residual((4.5, -0.007, 2e-6), (3.9, -0.013, -1e-6), n, m, 22.5, 62.5)


def test_core_fit_needs_every_coefficient():
    with pytest.raises(MeasureError, match="no figure i2_a2_ua_per_c2"):
        blocks.core_fit({"i2_a0_ua": 4.5, "i2_a1_ua_per_c": -0.01}, "i2")


# Subtraction

def test_effective_ratios_known_answer():
    temp = np.arange(-40.0, 86.0)
    n_eff = 3.9 + 7e-4 * (temp - 27.0)
    m_eff = 1.98 + 5e-5 * (temp - 27.0)
    i1, i2 = np.full_like(temp, 5 * UA), np.full_like(temp, 4 * UA)
    copy_n = (temp, i1, np.zeros_like(temp), n_eff * i1)
    copy_both = (temp, i1, i2, n_eff * i1 - m_eff * i2)
    _, n_found, m_found = blocks.effective_ratios(copy_n, copy_both)
    assert n_found == pytest.approx(n_eff, rel=1e-12)
    assert m_found == pytest.approx(m_eff, rel=1e-12)


def test_subtract_cli_known_answer(tmp_path):
    subtract_records(tmp_path)
    result = run_cli("subtract", "subtract_n.dat", "subtract_both.dat", "subtract_off.dat", folder=tmp_path, temp=-40)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["n_eff_27c"] == pytest.approx(3.9, rel=1e-6)
    assert figures["n0"] == pytest.approx(3.9, rel=1e-6)
    assert figures["n1_per_c"] == pytest.approx(7e-4, rel=1e-5)
    assert figures["n_eff"] == pytest.approx(3.9 - 0.0469, rel=1e-6)
    assert figures["m_eff_27c"] == pytest.approx(1.98, rel=1e-6)
    assert figures["m0"] == pytest.approx(1.98, rel=1e-6)
    assert figures["m1_per_c"] == pytest.approx(5e-5, rel=1e-4)
    assert figures["m_eff"] == pytest.approx(1.98 - 0.00335, rel=1e-6)
    assert figures["n_fit_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["m_leak_pa"] == pytest.approx(10.0, rel=1e-6)

    # 40 pA at 85 C over 5 uA times 3.9406
    assert figures["m_leak_ppm"] == pytest.approx(40e-12 / (5 * UA * 3.9406) * 1e6, rel=1e-6)
    assert len(figures) == 12


def test_subtract_cli_with_supply_sweeps(tmp_path):
    subtract_records(tmp_path)
    supply_records(tmp_path, 0.003, -0.01, leak=60e-12)
    result = run_cli("subtract", "subtract_n.dat", "subtract_both.dat", "subtract_off.dat",
                     "--supply", "subtract_n_supply.dat", "subtract_both_supply.dat", "subtract_off_supply.dat",
                     folder=tmp_path, temp=27, vdd=1.8)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["n_supply_per_v"] == pytest.approx(0.003, rel=1e-5)
    assert figures["m_supply_per_v"] == pytest.approx(-0.01, rel=1e-5)

    # The supply sweep's 60 pA at 1.62 V is the larger share: 5 uA times 3.89946
    assert figures["m_leak_ppm"] == pytest.approx(60e-12 / (5 * UA * 3.89946) * 1e6, rel=1e-6)
    assert figures["m_leak_pa"] == pytest.approx(leak_current(27.0) * 1e12, rel=1e-6)
    assert len(figures) == 16


def test_leak_share_known_answer():
    temp = np.arange(-40.0, 86.0)
    ix_n = np.full_like(temp, 19.5 * UA)
    copy_n = (temp, np.full_like(temp, 5 * UA), np.zeros_like(temp), ix_n)
    share = blocks.leak_shares(copy_n, (temp, leak_current(temp)))
    assert share == pytest.approx(leak_current(temp) / ix_n, rel=1e-12)
    figures = blocks.leak_figures(temp, leak_current(temp), share, 85.0)
    assert figures["m_leak_pa"] == pytest.approx(40.0, rel=1e-9)
    assert figures["m_leak_ppm"] == pytest.approx(40e-12 / (19.5 * UA) * 1e6, rel=1e-9)


def test_leak_over_the_bound_fails():
    temp = np.arange(-40.0, 86.0)
    ix_n = np.full_like(temp, 19.5 * UA)
    copy_n = (temp, np.full_like(temp, 5 * UA), np.zeros_like(temp), ix_n)
    leak = np.full_like(temp, 10e-12)
    leak[100] = 0.3e-9
    with pytest.raises(MeasureError, match=r"draws 3e-10 A at point 101, 15.4 ppm of the N copy's current, over 10 ppm"):
        blocks.leak_shares(copy_n, (temp, leak))


def test_leak_on_another_sweep_fails():
    temp = np.arange(-40.0, 86.0)
    copy_n = (temp, np.full_like(temp, 5 * UA), np.zeros_like(temp), np.full_like(temp, 19.5 * UA))
    with pytest.raises(MeasureError, match="does not share the sweep"):
        blocks.leak_shares(copy_n, (temp[::5], leak_current(temp[::5])))


def test_m_copy_left_on_in_the_off_run_fails():
    temp = np.arange(-40.0, 86.0)
    i1, i2 = np.full_like(temp, 5 * UA), np.full_like(temp, 4 * UA)
    copy_n = (temp, i1, np.full_like(temp, 1e-9), 3.9 * i1)
    copy_both = (temp, i1, i2, 3.9 * i1 - 1.98 * i2)
    with pytest.raises(MeasureError, match="I2 is 1e-09 A in the run with the M copy off, so pb is not at vdd"):
        blocks.effective_ratios(copy_n, copy_both)


def test_post_commands_name_the_records_the_deck_writes():
    deck = (ROOT / "benches" / "subtract_block.sp").read_text()
    written = set(re.findall(r"^wrdata (\S+)", deck, re.MULTILINE))
    config = (ROOT / "signoff" / "varsub_subtract.toml").read_text()
    post = re.search(r'^post = "python3 -m varsub.blocks (.*)"$', config, re.MULTILINE).group(1)
    named = {word for word in post.split() if word.endswith(".dat")}
    assert named == written


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["peak_above", "dip_below"])
def test_ratio_fit_error_is_the_largest_residual_either_side(sign):
    # Residuals of 2.6 and -2.2 (or -2.6 and 2.2) hundredths
    temp = 27.0 + 30.0 * np.arange(-2, 3)
    ratio = 3.9 + 7e-4 * (temp - 27.0) + sign * 0.01 * (SQUARE + 0.5 * CUBIC)
    figures = blocks.ratio_figures("n", temp, ratio, 27.0)
    nominal = 3.9 - sign * 0.02
    assert figures["n_fit_error_pct"] == pytest.approx(0.026 / nominal * 100, rel=1e-6)
    assert figures["n1_per_c"] == pytest.approx(7e-4, rel=1e-6)
    assert figures["n_eff_27c"] == pytest.approx(nominal, rel=1e-9)


def test_swapped_subtract_files_fail(tmp_path):
    subtract_records(tmp_path)
    result = run_cli("subtract", "subtract_both.dat", "subtract_n.dat", "subtract_off.dat", folder=tmp_path, temp=27)
    assert result.returncode == 2
    assert "I2 with both copies on is 0 at point 1" in result.stderr
    assert " = " not in result.stdout


# Output mirror

def test_gain_fit_known_answer():
    temp = np.arange(-40.0, 86.0)
    ix = np.full_like(temp, 9.6 * UA)
    iout = (0.98 + 2e-4 * (temp - 27.0)) * ix
    figures = blocks.gain_figures(temp, ix, iout, 85.0)
    assert figures["gain0"] == pytest.approx(0.98, rel=1e-6)
    assert figures["gain1_per_c"] == pytest.approx(2e-4, rel=1e-6)
    assert figures["gain_eff"] == pytest.approx(0.98 + 2e-4 * 58, rel=1e-6)
    assert figures["gain_fit_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_gain_fit_error_is_the_largest_residual():
    # Residuals of 2.6 and -2.2 thousandths against 0.98 - 0.002 at 27 C
    temp = 27.0 + 30.0 * np.arange(-2, 3)
    ix = np.full_like(temp, 9.6 * UA)
    iout = (0.98 + 2e-4 * (temp - 27.0) + 0.001 * (SQUARE + 0.5 * CUBIC)) * ix
    figures = blocks.gain_figures(temp, ix, iout, 27.0)
    assert figures["gain_fit_error_pct"] == pytest.approx(0.0026 / 0.978 * 100, rel=1e-6)
    assert figures["gain1_per_c"] == pytest.approx(2e-4, rel=1e-6)


@pytest.mark.parametrize("tau", [0.68e-6, 0.2e-6, 3e-6])
def test_single_pole_time_constant(tau):
    frequency = np.logspace(3, 8, 101)
    figures = blocks.pole_figures(frequency, single_pole(frequency, tau, 0.98))
    assert figures["tau_f_us"] == pytest.approx(tau * 1e6, rel=0.01)
    assert figures["f3db_khz"] == pytest.approx(1 / (2 * np.pi * tau) / 1e3, rel=0.01)


def test_gain_that_never_falls_3db_raises():
    frequency = np.logspace(3, 8, 101)
    magnitude = 0.75 + 0.25 * single_pole(frequency, 0.68e-6)
    with pytest.raises(MeasureError, match="never falls to"):
        blocks.pole_figures(frequency, magnitude)


def test_pole_less_than_a_decade_above_the_first_point_raises():
    frequency = np.logspace(5, 8, 61)
    with pytest.raises(MeasureError, match="less than a decade below the -3 dB point"):
        blocks.pole_figures(frequency, single_pole(frequency, 0.68e-6))


def test_falling_frequency_scale_raises():
    frequency = np.logspace(8, 3, 101)
    with pytest.raises(MeasureError, match="scale frequency must be rising"):
        blocks.pole_figures(frequency, single_pole(frequency, 0.68e-6))


def test_output_cli_known_answer(tmp_path):
    output_records(tmp_path)
    result = run_cli("output", "output_temp.dat", "output_ac.dat", folder=tmp_path, temp=-40)
    assert result.returncode == 0, result.stderr
    assert "corner temperature -40 C from SIGNOFF_TEMP" in result.stdout
    figures = figures_of(result.stdout)
    assert figures["gain_eff"] == pytest.approx(0.98 - 0.0134, rel=1e-6)
    assert figures["gain_eff_27c"] == pytest.approx(0.98, rel=1e-6)
    assert figures["gain0"] == pytest.approx(0.98, rel=1e-6)
    assert figures["gain1_per_c"] == pytest.approx(2e-4, rel=1e-5)
    assert figures["gain_fit_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["tau_f_us"] == pytest.approx(0.68, rel=0.01)
    assert figures["f3db_khz"] == pytest.approx(1 / (2 * np.pi * 0.68e-6) / 1e3, rel=0.01)
    assert len(figures) == 7


# Bad records through the command line

GOOD_TEMP = " temp-sweep i1 i2\n -4.0e+01 4.9e-06 4.7e-06\n 2.7e+01 4.5e-06 3.9e-06\n 8.5e+01 4.1e-06 3.1e-06\n"
GOOD_SUPPLY = " v-sweep i1 i2\n 1.62 4.48e-06 3.87e-06\n 1.8 4.5e-06 3.9e-06\n 1.98 4.52e-06 3.93e-06\n"
CORES = ["cores", "cores_temp.dat", "cores_supply.dat"]
SUBTRACT = ["subtract", "subtract_n.dat", "subtract_both.dat", "subtract_off.dat"]
GOOD_OFF = " t ileak\n -40 1e-11 \n 27 1.2e-11\n 85 4e-11\n"
OUTPUT = ["output", "output_temp.dat", "output_ac.dat"]
GOOD_OUTPUT_TEMP = " temp-sweep ix iout\n -4.0e+01 9.6e-06 9.4e-06\n 2.7e+01 9.6e-06 9.41e-06\n 8.5e+01 9.6e-06 9.42e-06\n"
GOOD_OUTPUT_AC = (" frequency gain_mag\n 1.0e+03 0.98\n 1.0e+04 0.979\n 1.0e+05 0.9\n"
                  " 1.0e+06 0.2\n 1.0e+07 0.02\n")

BAD_INPUTS = [
    ("missing_supply_file", {"cores_temp.dat": GOOD_TEMP}, CORES, "cores_supply.dat: no such file"),
    ("empty_temperature_file", {"cores_temp.dat": "", "cores_supply.dat": GOOD_SUPPLY}, CORES,
     "cores_temp.dat: file is empty"),
    ("garbled_line", {"cores_temp.dat": GOOD_TEMP + " 9.0e+01 4.0e-06 3.O-06\n", "cores_supply.dat": GOOD_SUPPLY},
     CORES, "cores_temp.dat: line 5 is not all numbers"),
    ("nan_current", {"cores_temp.dat": GOOD_TEMP, "cores_supply.dat": GOOD_SUPPLY + " 2.0 nan 3.9e-06\n"},
     CORES, "cores_supply.dat: line 5 holds NaN or inf"),
    ("missing_column", {"cores_temp.dat": " temp-sweep i1\n -40 4.9e-06\n 27 4.5e-06\n 85 4.1e-06\n",
                        "cores_supply.dat": GOOD_SUPPLY}, CORES, "cores_temp.dat: header has 2 columns"),
    ("dead_core", {"cores_temp.dat": GOOD_TEMP.replace("3.9e-06", "3.9e-12"), "cores_supply.dat": GOOD_SUPPLY},
     CORES, "cores_temp.dat: I2 is 3.9e-12 at point 2, not above 5e-07"),
    ("corner_outside_sweep", {"cores_temp.dat": GOOD_TEMP, "cores_supply.dat": GOOD_SUPPLY},
     CORES + ["--temp", "125"], "i1, temperature sweep: corner temperature 125 C is outside the sweep"),
    ("sweeps_disagree", {"cores_temp.dat": GOOD_TEMP, "cores_supply.dat": GOOD_SUPPLY.replace("1.8 4.5e-06", "1.8 4.6e-06")},
     CORES, "i1: the sweeps disagree at the corner, 4.5 uA in temperature and 4.6 uA in supply"),
    ("missing_subtract_file", {}, SUBTRACT, "subtract_n.dat: no such file"),
    ("subtract_runs_differ_in_temperature",
     {"subtract_n.dat": " t i1 i2 ix\n -40 5e-6 0 1.9e-5\n 27 5e-6 0 1.94e-5\n 85 5e-6 0 1.96e-5\n",
      "subtract_both.dat": " t i1 i2 ix\n -40 5e-6 4e-6 1.1e-5\n 30 5e-6 4e-6 1.15e-5\n 85 5e-6 4e-6 1.17e-5\n",
      "subtract_off.dat": GOOD_OFF},
     SUBTRACT, "do not share one sweep"),
    ("subtract_runs_differ_in_i1",
     {"subtract_n.dat": " t i1 i2 ix\n -40 5e-6 0 1.9e-5\n 27 5e-6 0 1.94e-5\n 85 5e-6 0 1.96e-5\n",
      "subtract_both.dat": " t i1 i2 ix\n -40 5e-6 4e-6 1.1e-5\n 27 4e-6 4e-6 1.15e-5\n 85 5e-6 4e-6 1.17e-5\n",
      "subtract_off.dat": GOOD_OFF},
     SUBTRACT, "I1 differs between the two runs"),
    ("m_copy_dead",
     {"subtract_n.dat": " t i1 i2 ix\n -40 5e-6 0 1.9e-5\n 27 5e-6 0 1.94e-5\n 85 5e-6 0 1.96e-5\n",
      "subtract_both.dat": " t i1 i2 ix\n -40 5e-6 4e-6 1.9e-5\n 27 5e-6 4e-6 1.94e-5\n 85 5e-6 4e-6 1.96e-5\n",
      "subtract_off.dat": GOOD_OFF},
     SUBTRACT, "effective M is 0 at point 1, not above 0"),
    ("missing_disabled_run",
     {"subtract_n.dat": " t i1 i2 ix\n -40 5e-6 0 1.9e-5\n 27 5e-6 0 1.94e-5\n 85 5e-6 0 1.96e-5\n",
      "subtract_both.dat": " t i1 i2 ix\n -40 5e-6 4e-6 1.1e-5\n 27 5e-6 4e-6 1.15e-5\n 85 5e-6 4e-6 1.17e-5\n"},
     SUBTRACT, "subtract_off.dat: no such file"),
    ("leaky_disabled_block",
     {"subtract_n.dat": " t i1 i2 ix\n -40 5e-6 0 1.9e-5\n 27 5e-6 0 1.94e-5\n 85 5e-6 0 1.96e-5\n",
      "subtract_both.dat": " t i1 i2 ix\n -40 5e-6 4e-6 1.1e-5\n 27 5e-6 4e-6 1.15e-5\n 85 5e-6 4e-6 1.17e-5\n",
      "subtract_off.dat": GOOD_OFF.replace("4e-11", "4e-10")},
     SUBTRACT, "subtract_n.dat: the disabled block draws 4e-10 A at point 3, 20.4 ppm of the N copy's current"),
    ("missing_output_ac_file", {"output_temp.dat": GOOD_OUTPUT_TEMP}, OUTPUT, "output_ac.dat: no such file"),
    ("garbled_output_line", {"output_temp.dat": GOOD_OUTPUT_TEMP + " 9.0e+01 9.6e-06 9.4e-0.6\n",
                             "output_ac.dat": GOOD_OUTPUT_AC}, OUTPUT, "output_temp.dat: line 5 is not all numbers"),
    ("missing_gain_column", {"output_temp.dat": GOOD_OUTPUT_TEMP,
                             "output_ac.dat": GOOD_OUTPUT_AC.replace(" gain_mag", "")}, OUTPUT,
     "output_ac.dat: header has 1 columns"),
    ("reversed_input_current", {"output_temp.dat": GOOD_OUTPUT_TEMP.replace(" 9.6e-06", " -9.6e-06"),
                                "output_ac.dat": GOOD_OUTPUT_AC}, OUTPUT,
     "output_temp.dat: input current ix is -9.6e-06 at point 1, not above 0"),
    ("dead_output", {"output_temp.dat": GOOD_OUTPUT_TEMP.replace("9.41e-06", "0"),
                     "output_ac.dat": GOOD_OUTPUT_AC}, OUTPUT,
     "output_temp.dat: output current iout is 0 at point 2, not above 0"),
    ("gain_never_falls_3db", {"output_temp.dat": GOOD_OUTPUT_TEMP,
                              "output_ac.dat": GOOD_OUTPUT_AC.replace(" 0.2\n", " 0.8\n").replace(" 0.02\n", " 0.75\n")},
     OUTPUT, "output_ac.dat: gain never falls to 0.693 (-3 dB from 0.98)"),
    ("falling_frequency", {"output_temp.dat": GOOD_OUTPUT_TEMP,
                           "output_ac.dat": " frequency gain_mag\n 1e+07 0.02\n 1e+06 0.2\n 1e+05 0.9\n"},
     OUTPUT, "output_ac.dat: scale frequency must be rising at every point"),
]


@pytest.mark.parametrize("files, args, message", [case[1:] for case in BAD_INPUTS],
                         ids=[case[0] for case in BAD_INPUTS])
def test_bad_input_exits_2_with_message(tmp_path, files, args, message):
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    result = run_cli(*args, folder=tmp_path, temp=27, vdd=1.8)
    assert result.returncode == 2
    assert message in result.stderr
    assert " = " not in result.stdout


def test_missing_corner_temperature_fails(tmp_path):
    core_records(tmp_path)
    result = run_cli("cores", "cores_temp.dat", "cores_supply.dat", folder=tmp_path, vdd=1.8)
    assert result.returncode == 2
    assert "no corner temperature" in result.stderr
    assert " = " not in result.stdout


def test_garbled_corner_supply_fails(tmp_path):
    core_records(tmp_path)
    result = run_cli("cores", "cores_temp.dat", "cores_supply.dat", folder=tmp_path, temp=27, vdd="1.8V")
    assert result.returncode == 2
    assert "SIGNOFF_VDD '1.8V' is not a number" in result.stderr


def test_core_sweeps_that_disagree_raise():
    temp = np.arange(-40.0, 86.0)
    vdd = np.linspace(1.62, 1.98, 73)
    supply = core_current(27.0, vdd, 4.5, -0.007, 0.0, 0.12) * 1.01
    with pytest.raises(MeasureError, match="the sweeps disagree"):
        blocks.core_figures("i1", temp, core_current(temp, 1.8, 4.5, -0.007, 0.0, 0.12), vdd, supply, 27.0, 1.8, 1e-3)


# Supply coupling

COUPLING_FREQUENCY = np.logspace(3, 7, 41)


def coupling_record(path, slope, capacitance, frequency=COUPLING_FREQUENCY):
    ripple = slope + 1j * 2 * np.pi * frequency * capacitance
    return write_record(path, ["frequency", "ripple_re", "ripple_im"], frequency, ripple.real, ripple.imag)


@pytest.mark.parametrize("capacitance", [1.05e-12, -1.05e-12])
def test_coupling_known_answer_keeps_its_sign(capacitance):
    ripple = 0.2 * UA + 1j * 2 * np.pi * COUPLING_FREQUENCY * capacitance
    figures = blocks.coupling_figures(COUPLING_FREQUENCY, ripple.real, ripple.imag, (1e4, 1e5))
    assert figures["coupling_pf"] == pytest.approx(capacitance * 1e12, rel=1e-9)
    assert figures["coupling_fit_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["ripple_low_ua_per_v"] == pytest.approx(0.2, rel=1e-9)


def test_coupling_fit_error_is_the_largest_residual():
    ripple_im = 2 * np.pi * COUPLING_FREQUENCY * 1e-12
    band = (COUPLING_FREQUENCY >= 1e4 * (1 - 1e-9)) & (COUPLING_FREQUENCY <= 1e5 * (1 + 1e-9))
    bent = ripple_im.copy()
    bent[np.flatnonzero(band)[0]] *= 1.1
    figures = blocks.coupling_figures(COUPLING_FREQUENCY, np.zeros_like(bent), bent, (1e4, 1e5))
    assert 9.0 < figures["coupling_fit_error_pct"] < 11.0


def test_coupling_band_outside_the_record_fails():
    with pytest.raises(MeasureError, match="not the band"):
        blocks.coupling_figures(COUPLING_FREQUENCY, COUPLING_FREQUENCY * 0, COUPLING_FREQUENCY, (100.0, 1e4))


def test_coupling_cli_known_answer(tmp_path):
    coupling_record(tmp_path / "cores_ac.dat", 0.3 * UA, 0.9e-12)
    result = run_cli("coupling", "cores_ac.dat", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["coupling_pf"] == pytest.approx(0.9, rel=1e-6)
    assert figures["ripple_low_ua_per_v"] == pytest.approx(0.3, rel=1e-6)


def test_coupling_cli_missing_and_garbled_records_fail(tmp_path):
    result = run_cli("coupling", "cores_ac.dat", folder=tmp_path)
    assert result.returncode == 2
    assert "cores_ac.dat: no such file" in result.stderr
    path = coupling_record(tmp_path / "cores_ac.dat", 0.3 * UA, 0.9e-12)
    path.write_text(path.read_text() + " 2.0e+07 1.0e-07 x\n")
    result = run_cli("coupling", "cores_ac.dat", folder=tmp_path)
    assert result.returncode == 2
    assert "cores_ac.dat: line 43 is not all numbers" in result.stderr


# Supply slopes of the subtraction and the output gain

def supply_records(folder, n_slope, m_slope, i1=5 * UA, i2=4 * UA, leak=30e-12):
    vdd = np.arange(1.62, 1.985, 0.01)
    n_eff = 3.9 + n_slope * (vdd - 1.8)
    m_eff = 1.98 + m_slope * (vdd - 1.8)
    i1_column = np.full_like(vdd, i1)
    names = ["v-sweep", "i1", "i2", "ix"]
    write_record(folder / "subtract_n_supply.dat", names, vdd, i1_column, np.zeros_like(vdd), n_eff * i1)
    write_record(folder / "subtract_both_supply.dat", names, vdd, i1_column, np.full_like(vdd, i2),
                 n_eff * i1 - m_eff * i2)
    write_record(folder / "subtract_off_supply.dat", ["v-sweep", "ileak"], vdd, np.full_like(vdd, leak))


@pytest.mark.parametrize("n_slope, m_slope", [(0.012, -0.003), (-0.003, 0.012)])
def test_subtract_supply_slopes_known_answer(tmp_path, n_slope, m_slope):
    subtract_records(tmp_path)
    supply_records(tmp_path, n_slope, m_slope)
    result = run_cli("subtract", "subtract_n.dat", "subtract_both.dat", "subtract_off.dat",
                     "--supply", "subtract_n_supply.dat", "subtract_both_supply.dat", "subtract_off_supply.dat",
                     folder=tmp_path, temp=27, vdd=1.8)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["n_supply_per_v"] == pytest.approx(n_slope, rel=1e-5)
    assert figures["m_supply_per_v"] == pytest.approx(m_slope, rel=1e-5)
    assert figures["n0"] == pytest.approx(3.9, rel=1e-6)


def test_subtract_supply_without_corner_supply_fails(tmp_path):
    subtract_records(tmp_path)
    supply_records(tmp_path, 0.01, 0.0)
    result = run_cli("subtract", "subtract_n.dat", "subtract_both.dat", "subtract_off.dat",
                     "--supply", "subtract_n_supply.dat", "subtract_both_supply.dat", "subtract_off_supply.dat", folder=tmp_path, temp=27)
    assert result.returncode == 2
    assert "no corner supply" in result.stderr


def test_subtract_supply_missing_record_fails(tmp_path):
    subtract_records(tmp_path)
    result = run_cli("subtract", "subtract_n.dat", "subtract_both.dat", "subtract_off.dat",
                     "--supply", "subtract_n_supply.dat", "subtract_both_supply.dat", "subtract_off_supply.dat",
                     folder=tmp_path, temp=27, vdd=1.8)
    assert result.returncode == 2
    assert "subtract_n_supply.dat: no such file" in result.stderr


@pytest.mark.parametrize("slope", [0.004, -0.004])
def test_output_supply_slope_known_answer(tmp_path, slope):
    output_records(tmp_path)
    vdd = np.arange(1.62, 1.985, 0.01)
    ix = np.full_like(vdd, 9.6 * UA)
    write_record(tmp_path / "output_supply.dat", ["v-sweep", "ix", "iout"], vdd, ix,
                 (1.0 + slope * (vdd - 1.62)) * ix)
    result = run_cli("output", "output_temp.dat", "output_ac.dat", "--supply", "output_supply.dat",
                     folder=tmp_path, temp=27, vdd=1.62)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["gain_supply_per_v"] == pytest.approx(slope, rel=1e-5)
    assert figures["gain_supply_fit_error_pct"] == pytest.approx(0.0, abs=1e-5)


def test_output_supply_garbled_record_fails(tmp_path):
    output_records(tmp_path)
    (tmp_path / "output_supply.dat").write_text(" v-sweep ix iout\n 1.62 9.6e-06 9.6e-06\n 1.7 9.6e-06\n")
    result = run_cli("output", "output_temp.dat", "output_ac.dat", "--supply", "output_supply.dat",
                     folder=tmp_path, temp=27, vdd=1.62)
    assert result.returncode == 2
    assert "output_supply.dat: line 3 has 2 columns" in result.stderr
