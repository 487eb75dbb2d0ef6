# Varsub block bench measurements

import argparse
import math
import os
import sys

import numpy as np

from varsub.measure import (MeasureError, fraction, is_numbers, naming, number, read_table, report, resolve,
                            run_command)

REFERENCE_TEMP = 27.0
SCALE_END = 1e-6
MATCH = 1e-6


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
        f"{name}_fit_error_pct": temp_error / (nominal * 1e6) * 100,
        f"{name}_supply_ua_per_v": slope,
        f"{name}_supply_pct_per_v": slope / (supply_side * 1e6) * 100,
        f"{name}_supply_fit_error_pct": supply_error / (supply_side * 1e6) * 100,
    }


# Subtraction

def effective_ratios(copy_n, copy_both):
    """N and M along the temperature sweep, from runs with the M copy off and on."""
    temp, i1, i2_off, ix_n = copy_n
    temp_both, i1_both, i2, ix_both = copy_both

    # Check the two runs share their sweep and I1
    if temp.size != temp_both.size or np.abs(temp - temp_both).max() > SCALE_END:
        raise MeasureError("the two runs do not share one temperature sweep")
    if np.abs(i1 - i1_both).max() > MATCH * np.abs(i1_both).max():
        raise MeasureError("I1 differs between the two runs")
    check_positive(i1, 0.0, "I1")
    check_positive(i2, 0.0, "I2 with both copies on")
    if np.abs(i2_off).max() > MATCH * i2.max():
        raise MeasureError(f"I2 is {np.abs(i2_off).max():.4g} A in the run with the M copy off, not 0")

    n_eff = ix_n / i1
    m_eff = (ix_n - ix_both) / i2
    check_positive(n_eff, 0.0, "effective N")
    check_positive(m_eff, 0.0, "effective M")
    return temp, n_eff, m_eff


def ratio_figures(name, temp, ratio, corner_temp):
    with naming(f"effective {name.upper()}"):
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
    report(figures)


def run_subtract(args):
    corner_temp = corner_setting(args.temp, "SIGNOFF_TEMP", "temperature", "C")
    labels = ("temp", "i1", "i2", "ix")
    with naming(resolve(args.nfile)):
        copy_n = read_table(args.nfile, labels, "monotonic")
    with naming(resolve(args.bothfile)):
        copy_both = read_table(args.bothfile, labels, "monotonic")
    with naming(f"{resolve(args.nfile)} and {resolve(args.bothfile)}"):
        temp, n_eff, m_eff = effective_ratios(copy_n, copy_both)

    figures = {}
    figures.update(ratio_figures("n", temp, n_eff, corner_temp))
    figures.update(ratio_figures("m", temp, m_eff, corner_temp))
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
    cores.set_defaults(run=run_cores)

    subtract = commands.add_parser("subtract", help="effective N and M and their temperature fit "
                                                    "(columns temp, i1, i2, ix)")
    subtract.add_argument("nfile", help="run with the M copy off")
    subtract.add_argument("bothfile", help="run with both copies on")
    subtract.add_argument("--temp", type=number, help="corner temperature, C (default $SIGNOFF_TEMP)")
    subtract.set_defaults(run=run_subtract)

    return parser


def main(argv=None):
    return run_command(build_parser(), argv, "varsub.blocks")


if __name__ == "__main__":
    sys.exit(main())
