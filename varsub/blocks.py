# Varsub block bench measurements

import argparse
import math
import os
import sys

import numpy as np

from varsub.measure import (MeasureError, check_scale, fraction, is_numbers, naming, number, read_table, report,
                            resolve, run_command)

REFERENCE_TEMP = 27.0
SCALE_END = 1e-6
MATCH = 1e-6
LEAK_SHARE = 1e-5


# Corner settings

def corner_setting(given, variable, what, unit):
    if given is not None:
        return given
    text = os.environ.get(variable)
    if text is None:
        raise MeasureError(f"no corner {what}, give it on the command line or set {variable}")
    if not is_numbers([text]) or not math.isfinite(float(text)):
        raise MeasureError(f"{variable} {text!r} is not a number")
    print(f"corner {what} {float(text):g} {unit} from {variable}")
    return float(text)


# Fits and readings

def value_at(scale, values, at, what, unit):
    """Value of a sweep at a point of its scale, interpolated."""
    # wrdata rounds the scale, so allow a hair past either end
    low, high = scale.min(), scale.max()
    if not low - SCALE_END <= at <= high + SCALE_END:
        raise MeasureError(f"{what} {at:g} {unit} is outside the sweep ({low:g} to {high:g} {unit})")
    order = np.argsort(scale)
    return float(np.interp(at, scale[order], values[order]))


def polynomial_fit(scale, values, center, degree):
    """Coefficients about center, lowest order first, and the largest residual."""
    offset = scale - center
    coefficients = np.polynomial.polynomial.polyfit(offset, values, degree)
    residual = values - np.polynomial.polynomial.polyval(offset, coefficients)
    return [float(value) for value in coefficients], float(np.abs(residual).max())


def check_positive(values, floor, what):
    low = int(np.argmin(values))
    if not values[low] > floor:
        raise MeasureError(f"{what} is {values[low]:.4g} at point {low + 1}, not above {floor:g}")


# Cores

def core_figures(name, temp, temp_current, vdd, supply_current, corner_temp, corner_vdd, agree):
    """Figures of one core, from its temperature sweep and its supply sweep (currents in A)."""
    with naming(f"{name}, temperature sweep"):
        current = value_at(temp, temp_current, corner_temp, "corner temperature", "C")
        nominal = value_at(temp, temp_current, REFERENCE_TEMP, "reference temperature", "C")
    with naming(f"{name}, supply sweep"):
        supply_side = value_at(vdd, supply_current, corner_vdd, "corner supply", "V")

    # Check both sweeps meet at the corner
    if abs(supply_side - current) > agree * current:
        raise MeasureError(f"{name}: the sweeps disagree at the corner, {current * 1e6:.6g} uA "
                           f"in temperature and {supply_side * 1e6:.6g} uA in supply")

    # Fall over the temperature range
    cold, hot = int(np.argmin(temp)), int(np.argmax(temp))
    span = temp[hot] - temp[cold]
    fall_ppm = (temp_current[cold] - temp_current[hot]) / (span * nominal) * 1e6

    # Fit the temperature and supply dependence
    (a0, a1, a2), temp_error = polynomial_fit(temp, temp_current * 1e6, REFERENCE_TEMP, 2)
    (_, slope), supply_error = polynomial_fit(vdd, supply_current * 1e6, corner_vdd, 1)

    return {
        f"{name}_ua": current * 1e6,
        f"{name}_fall_ppm": fall_ppm,
        f"{name}_a0_ua": a0,
        f"{name}_a1_ua_per_c": a1,
        f"{name}_a2_ua_per_c2": a2,
        f"{name}_slope_ppm_per_c": a1 / a0 * 1e6,
        f"{name}_curvature_ppm_per_c2": 2 * a2 / a0 * 1e6,
        f"{name}_fit_error_pct": temp_error / (nominal * 1e6) * 100,
        f"{name}_supply_ua_per_v": slope,
        f"{name}_supply_pct_per_v": slope / (supply_side * 1e6) * 100,
        f"{name}_supply_fit_error_pct": supply_error / (supply_side * 1e6) * 100,
    }


def core_fit(figures, name):
    """A core's quadratic fit about the reference temperature, uA, from its figures."""
    try:
        return tuple(figures[f"{name}_{suffix}"] for suffix in ("a0_ua", "a1_ua_per_c", "a2_ua_per_c2"))
    except KeyError as error:
        raise MeasureError(f"no figure {error.args[0]} for the fit of {name}") from None


# Subtraction

def subtraction_residual(first, second, n, m, center, half_range):
    """Slope and curvature of N*I1 - M*I2 from the cores' quadratic fits about the reference temperature,
    and its linear and quadratic terms over half the range, in percent of its value at the range's centre."""
    if not (n > 0 and m > 0):
        raise MeasureError(f"ratios N = {n:g} and M = {m:g} must both be positive")
    if not half_range > 0:
        raise MeasureError(f"half range {half_range:g} C is not positive")

    # Combine the two fits term by term
    offset, slope, square = (n * a - m * b for a, b in zip(first, second))

    # Move to the range's centre
    shift = center - REFERENCE_TEMP
    level = offset + slope * shift + square * shift ** 2
    if not level > 0:
        raise MeasureError(f"N*I1 - M*I2 is {level:.4g} uA at {center:g} C, not positive")
    centre_slope = slope + 2 * square * shift

    return {
        "residual_ua": level,
        "residual_slope_ua_per_c": slope,
        "residual_curvature_ua_per_c2": 2 * square,
        "residual_linear_pct": centre_slope * half_range / level * 100,
        "residual_quadratic_pct": square * half_range ** 2 / level * 100,
    }


def effective_ratios(copy_n, copy_both):
    """N and M along the temperature sweep, from runs with the M copy off and on."""
    temp, i1, i2_off, ix_n = copy_n
    temp_both, i1_both, i2, ix_both = copy_both

    # Check the two runs share their sweep and I1
    if temp.size != temp_both.size or np.abs(temp - temp_both).max() > SCALE_END:
        raise MeasureError("the two runs do not share one sweep")
    if np.abs(i1 - i1_both).max() > MATCH * np.abs(i1_both).max():
        raise MeasureError("I1 differs between the two runs")
    check_positive(i1, 0.0, "I1")
    check_positive(i2, 0.0, "I2 with both copies on")
    if np.abs(i2_off).max() > MATCH * i2.max():
        raise MeasureError(f"I2 is {np.abs(i2_off).max():.4g} A in the run with the M copy off, so pb is not at vdd")

    n_eff = ix_n / i1
    m_eff = (ix_n - ix_both) / i2
    check_positive(n_eff, 0.0, "effective N")
    check_positive(m_eff, 0.0, "effective M")
    return temp, n_eff, m_eff


def leak_shares(copy_n, disabled):
    """Supply current of the disabled block over the N copy's current, point by point.

    The M copy is off only with pb at vdd, so its leakage into x is bounded by the
    whole block's supply current with the block disabled. That leakage lowers the
    x current of the run with the M copy off, and with it the effective N and M.
    """
    scale, _, _, ix_n = copy_n
    scale_off, leak = disabled
    if scale.size != scale_off.size or np.abs(scale - scale_off).max() > SCALE_END:
        raise MeasureError("the disabled run does not share the sweep of the run with the M copy off")
    check_positive(ix_n, 0.0, "x current with the M copy off")

    # Check the bound stays far below the N copy's current
    share = np.abs(leak) / ix_n
    worst = int(np.argmax(share))
    if share[worst] > LEAK_SHARE:
        raise MeasureError(f"the disabled block draws {leak[worst]:.4g} A at point {worst + 1}, "
                           f"{share[worst] * 1e6:.3g} ppm of the N copy's current, over {LEAK_SHARE * 1e6:g} ppm")
    return share


def leak_figures(temp, leak, share, corner_temp):
    with naming("disabled block's supply current"):
        at_corner = value_at(temp, leak, corner_temp, "corner temperature", "C")
    return {
        "m_leak_pa": at_corner * 1e12,
        "m_leak_ppm": float(share.max() * 1e6),
    }


def ratio_figures(name, temp, ratio, corner_temp, what=None):
    with naming(what or f"effective {name.upper()}"):
        at_corner = value_at(temp, ratio, corner_temp, "corner temperature", "C")
        nominal = value_at(temp, ratio, REFERENCE_TEMP, "reference temperature", "C")
    (offset, slope), error = polynomial_fit(temp, ratio, REFERENCE_TEMP, 1)
    return {
        f"{name}_eff": at_corner,
        f"{name}_eff_27c": nominal,
        f"{name}0": offset,
        f"{name}1_per_c": slope,
        f"{name}_fit_error_pct": error / nominal * 100,
    }


def supply_slope(name, vdd, ratio, corner_vdd):
    """Slope of a ratio against the supply, per volt, from a linear fit about the corner's supply."""
    with naming(f"{name} against supply"):
        nominal = value_at(vdd, ratio, corner_vdd, "corner supply", "V")
    (_, slope), error = polynomial_fit(vdd, ratio, corner_vdd, 1)
    return {
        f"{name}_supply_per_v": slope,
        f"{name}_supply_fit_error_pct": error / nominal * 100,
    }


# Output mirror

def gain_figures(temp, ix, iout, corner_temp):
    """Gain iout/ix along the temperature sweep and its linear fit about 27 C."""
    check_positive(ix, 0.0, "input current ix")
    check_positive(iout, 0.0, "output current iout")
    return ratio_figures("gain", temp, iout / ix, corner_temp, "output gain")


def pole_figures(frequency, magnitude):
    """Time constant of a low-pass from its magnitude, at 1/sqrt(2) of the first point."""
    check_scale("frequency", frequency, "rising")
    check_positive(frequency, 0.0, "frequency")
    check_positive(magnitude, 0.0, "gain magnitude")

    # Find the first point at or below the -3 dB level
    level = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude <= level)
    if not below.size:
        raise MeasureError(f"gain never falls to {level:.4g} (-3 dB from {magnitude[0]:.4g}), "
                           f"lowest {magnitude.min():.4g} by {frequency[-1]:g} Hz")
    index = below[0]

    # Interpolate on log axes, where a pole's skirt is nearly straight
    log_frequency = np.log10(frequency[index - 1:index + 1])
    log_magnitude = np.log10(magnitude[index - 1:index + 1])
    share = (math.log10(level) - log_magnitude[0]) / (log_magnitude[1] - log_magnitude[0])
    f3db = 10 ** (log_frequency[0] + share * (log_frequency[1] - log_frequency[0]))

    # Check the first point lies a decade below the pole
    # It stands for the low-frequency gain, which it is only well below the pole.
    if f3db < 10 * frequency[0]:
        raise MeasureError(f"the first point at {frequency[0]:g} Hz is less than a decade "
                           f"below the -3 dB point at {f3db:g} Hz")

    return {
        "tau_f_us": 1e6 / (2 * math.pi * f3db),
        "f3db_khz": f3db / 1e3,
    }


# Supply coupling

def coupling_figures(frequency, ripple_re, ripple_im, band):
    """Capacitance that carries supply ripple into the output, fitted to the quadrature ripple over band."""
    low, high = band
    if not 0 < low < high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is not a rising pair of positive frequencies")
    if frequency[0] > low * (1 + SCALE_END) or frequency[-1] < high * (1 - SCALE_END):
        raise MeasureError(f"the record covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                           f"not the band {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - SCALE_END)) & (frequency <= high * (1 + SCALE_END))
    if inside.sum() < 3:
        raise MeasureError(f"{int(inside.sum())} points in the band {low:g} to {high:g} Hz, at least 3 are needed")

    # Fit the quadrature part as omega times a capacitance, through the origin
    omega = 2 * math.pi * frequency[inside]
    quadrature = ripple_im[inside]
    capacitance = float(np.sum(omega * quadrature) / np.sum(omega * omega))
    if capacitance == 0:
        raise MeasureError("the ripple has no quadrature part in the band")
    error = np.abs(quadrature - omega * capacitance) / np.abs(omega * capacitance)

    return {
        "coupling_pf": capacitance * 1e12,
        "coupling_fit_error_pct": float(error.max() * 100),
        "ripple_low_ua_per_v": float(ripple_re[0] * 1e6),
    }


# Command line

def run_cores(args):
    corner_temp = corner_setting(args.temp, "SIGNOFF_TEMP", "temperature", "C")
    corner_vdd = corner_setting(args.vdd, "SIGNOFF_VDD", "supply", "V")
    with naming(resolve(args.tempfile)):
        temp, temp_i1, temp_i2 = read_table(args.tempfile, ("temp", "i1", "i2"), "monotonic")
        check_positive(temp_i1, args.min_current, "I1")
        check_positive(temp_i2, args.min_current, "I2")
    with naming(resolve(args.supplyfile)):
        vdd, supply_i1, supply_i2 = read_table(args.supplyfile, ("vdd", "i1", "i2"), "monotonic")
        check_positive(supply_i1, args.min_current, "I1")
        check_positive(supply_i2, args.min_current, "I2")

    figures = {}
    figures.update(core_figures("i1", temp, temp_i1, vdd, supply_i1, corner_temp, corner_vdd, args.agree))
    figures.update(core_figures("i2", temp, temp_i2, vdd, supply_i2, corner_temp, corner_vdd, args.agree))

    # Combine the two fits with the subtraction's ratios when given
    if args.ratios:
        n, m = args.ratios
        center, half_range = (temp.max() + temp.min()) / 2, (temp.max() - temp.min()) / 2
        figures.update(subtraction_residual(core_fit(figures, "i1"), core_fit(figures, "i2"), n, m,
                                            center, half_range))
    report(figures)


def run_subtract(args):
    corner_temp = corner_setting(args.temp, "SIGNOFF_TEMP", "temperature", "C")
    labels = ("temp", "i1", "i2", "ix")
    with naming(resolve(args.nfile)):
        copy_n = read_table(args.nfile, labels, "monotonic")
    with naming(resolve(args.bothfile)):
        copy_both = read_table(args.bothfile, labels, "monotonic")
    with naming(resolve(args.offfile)):
        disabled = read_table(args.offfile, ("temp", "ileak"), "monotonic")
    with naming(f"{resolve(args.nfile)} and {resolve(args.bothfile)}"):
        temp, n_eff, m_eff = effective_ratios(copy_n, copy_both)
    with naming(f"{resolve(args.offfile)} and {resolve(args.nfile)}"):
        share = leak_shares(copy_n, disabled)

    figures = {}
    figures.update(ratio_figures("n", temp, n_eff, corner_temp))
    figures.update(ratio_figures("m", temp, m_eff, corner_temp))
    figures.update(leak_figures(temp, disabled[1], share, corner_temp))

    # Fit the supply slopes when the supply sweeps are given
    if args.supply:
        corner_vdd = corner_setting(args.vdd, "SIGNOFF_VDD", "supply", "V")
        nfile, bothfile, offfile = args.supply
        labels = ("vdd", "i1", "i2", "ix")
        with naming(resolve(nfile)):
            supply_n = read_table(nfile, labels, "monotonic")
        with naming(resolve(bothfile)):
            supply_both = read_table(bothfile, labels, "monotonic")
        with naming(resolve(offfile)):
            supply_off = read_table(offfile, ("vdd", "ileak"), "monotonic")
        with naming(f"{resolve(nfile)} and {resolve(bothfile)}"):
            vdd, n_supply, m_supply = effective_ratios(supply_n, supply_both)
        with naming(f"{resolve(offfile)} and {resolve(nfile)}"):
            supply_share = leak_shares(supply_n, supply_off)
        figures.update(supply_slope("n", vdd, n_supply, corner_vdd))
        figures.update(supply_slope("m", vdd, m_supply, corner_vdd))
        figures["m_leak_ppm"] = max(figures["m_leak_ppm"], float(supply_share.max() * 1e6))
    report(figures)


def run_output(args):
    corner_temp = corner_setting(args.temp, "SIGNOFF_TEMP", "temperature", "C")
    with naming(resolve(args.tempfile)):
        temp, ix, iout = read_table(args.tempfile, ("temp", "ix", "iout"), "monotonic")
        figures = gain_figures(temp, ix, iout, corner_temp)
    with naming(resolve(args.acfile)):
        frequency, magnitude = read_table(args.acfile, ("frequency", "gain_mag"), "rising")
        figures.update(pole_figures(frequency, magnitude))

    # Fit the supply slope when the supply sweep is given
    if args.supply:
        corner_vdd = corner_setting(args.vdd, "SIGNOFF_VDD", "supply", "V")
        with naming(resolve(args.supply)):
            vdd, ix, iout = read_table(args.supply, ("vdd", "ix", "iout"), "monotonic")
            check_positive(ix, 0.0, "input current ix")
            check_positive(iout, 0.0, "output current iout")
            figures.update(supply_slope("gain", vdd, iout / ix, corner_vdd))
    report(figures)


def run_coupling(args):
    with naming(resolve(args.acfile)):
        frequency, ripple_re, ripple_im = read_table(args.acfile, ("frequency", "ripple_re", "ripple_im"), "rising")
        figures = coupling_figures(frequency, ripple_re, ripple_im, args.band)
    report(figures)


def build_parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m varsub.blocks",
        description="Measure a Varsub block bench record and print its figures as 'name = number'. "
                    "Relative file names are taken in $SIGNOFF_DIR when it is set.")
    commands = parser.add_subparsers(dest="command", required=True)

    cores = commands.add_parser("cores", help="each core's current, temperature fit and supply slope "
                                              "(columns temp, i1, i2 and vdd, i1, i2)")
    cores.add_argument("tempfile")
    cores.add_argument("supplyfile")
    cores.add_argument("--temp", type=number, help="corner temperature, C (default $SIGNOFF_TEMP)")
    cores.add_argument("--vdd", type=number, help="corner supply, V (default $SIGNOFF_VDD)")
    cores.add_argument("--agree", type=fraction, default=1e-3,
                       help="largest relative difference of the two sweeps at the corner")
    cores.add_argument("--min-current", type=number, default=0.5e-6,
                       help="lowest core current taken as running, A")
    cores.add_argument("--ratios", type=number, nargs=2, metavar=("N", "M"),
                       help="also print the slope and curvature of N*I1 - M*I2 and its terms over the sweep")
    cores.set_defaults(run=run_cores)

    subtract = commands.add_parser("subtract", help="effective N and M, their temperature fit and the bound on "
                                                    "the M copy's leakage (columns temp, i1, i2, ix and temp, ileak)")
    subtract.add_argument("nfile", help="run with the M copy off")
    subtract.add_argument("bothfile", help="run with both copies on")
    subtract.add_argument("offfile", help="supply current of the disabled block")
    subtract.add_argument("--temp", type=number, help="corner temperature, C (default $SIGNOFF_TEMP)")
    subtract.add_argument("--supply", nargs=3, metavar=("NFILE", "BOTHFILE", "OFFFILE"),
                          help="the same three runs swept over the supply (columns vdd, i1, i2, ix and vdd, ileak)")
    subtract.add_argument("--vdd", type=number, help="corner supply, V (default $SIGNOFF_VDD)")
    subtract.set_defaults(run=run_subtract)

    output = commands.add_parser("output", help="output mirror gain, its temperature fit and the filter's "
                                                "time constant (columns temp, ix, iout and frequency, gain_mag)")
    output.add_argument("tempfile", help="temperature sweep")
    output.add_argument("acfile", help="gain magnitude for a unit AC input")
    output.add_argument("--temp", type=number, help="corner temperature, C (default $SIGNOFF_TEMP)")
    output.add_argument("--supply", help="the gain swept over the supply (columns vdd, ix, iout)")
    output.add_argument("--vdd", type=number, help="corner supply, V (default $SIGNOFF_VDD)")
    output.set_defaults(run=run_output)

    coupling = commands.add_parser("coupling", help="capacitance that couples the supply into the subtraction's "
                                                    "output (columns frequency, ripple_re, ripple_im)")
    coupling.add_argument("acfile", help="ripple of the output current for 1 V on the supply")
    coupling.add_argument("--band", type=number, nargs=2, default=[1e4, 1e5], metavar=("LOW", "HIGH"),
                          help="frequencies of the fit, Hz (default 10 kHz to 100 kHz)")
    coupling.set_defaults(run=run_coupling)

    return parser


def main(argv=None):
    return run_command(build_parser(), argv, "varsub.blocks")


if __name__ == "__main__":
    sys.exit(main())
