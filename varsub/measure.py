# Varsub bench measurements

import argparse
import contextlib
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

MIN_POINTS = 3
NO_STEP_V = 1e-9
SWEEP_END_V = 1e-6
PATH_COLUMN = re.compile(r"path_(\w+)|v\.xpath_(\w+)\.vmeter#branch")
RAMP_START = 0.01


class MeasureError(Exception):
    """A record or an argument that gives no trustworthy figure."""


@contextlib.contextmanager
def naming(subject):
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{subject}: {error}") from None


# Records

def resolve(name):
    path = Path(name)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not path.is_absolute():
        path = Path(folder) / path
    return path


def read_lines(path):
    if not path.is_file():
        raise MeasureError("no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot be read as text ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError("file is empty")
    return lines


def is_numbers(fields):
    try:
        [float(field) for field in fields]
    except ValueError:
        return False
    return True


def parse_numbers(number, fields):
    shown = " ".join(fields)[:80]
    if not is_numbers(fields):
        raise MeasureError(f"line {number} is not all numbers: {shown}")
    values = [float(field) for field in fields]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"line {number} holds NaN or inf: {shown}")
    return values


def check_scale(label, scale, rule):
    steps = np.diff(scale)
    if rule == "monotonic":
        rule = "rising" if steps[0] > 0 else "falling"
    bad = np.flatnonzero(steps <= 0 if rule == "rising" else steps >= 0)
    if bad.size:
        index = bad[0]
        raise MeasureError(f"scale {label} must be {rule} at every point, "
                           f"but goes from {scale[index]:g} to {scale[index + 1]:g} at point {index + 2}")


def read_table(name, labels, rule):
    """Columns of a wrdata record, scale first, in the order of labels."""
    lines = read_lines(resolve(name))

    # Check the header
    number, header = lines[0]
    if is_numbers(header):
        raise MeasureError(f"line {number} is data, not a header of vector names (set wr_vecnames)")
    if len(header) != len(labels):
        raise MeasureError(f"header has {len(header)} columns ({' '.join(header)}), "
                           f"expected {len(labels)} ({', '.join(labels)})")

    # Parse the points
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(labels):
            raise MeasureError(f"line {number} has {len(fields)} columns, expected {len(labels)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"line {number} is not all numbers: {' '.join(fields)[:80]}") from None
    if len(rows) < MIN_POINTS:
        raise MeasureError(f"{len(rows)} points, at least {MIN_POINTS} are needed")
    table = np.array(rows, dtype=float)

    # Reject NaN and inf
    bad = np.flatnonzero(~np.isfinite(table).all(axis=1))
    if bad.size:
        number, fields = lines[1 + bad[0]]
        raise MeasureError(f"line {number} holds NaN or inf: {' '.join(fields)[:80]}")

    check_scale(header[0], table[:, 0], rule)
    print(f"read {len(rows)} points of {', '.join(header)} from {name}")
    return tuple(table.T)


def read_columns(name, rule):
    """Names and columns of a wrdata record, whatever columns it holds, scale first."""
    number, header = read_lines(resolve(name))[0]
    if is_numbers(header):
        raise MeasureError(f"line {number} is data, not a header of vector names (set wr_vecnames)")
    return header, read_table(name, header, rule)


def read_reference(text):
    """Reference current in amperes, given as a number or as a single-value file."""
    if is_numbers([text]):
        value = float(text)
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"reference current {text} A is not a positive number")
        source = "given"
    else:
        path = resolve(text)
        with naming(path):
            number, fields = read_lines(path)[-1]
            if not is_numbers(fields[-1:]):
                raise MeasureError(f"last line {number} does not end in a number: {' '.join(fields)[:80]}")
            value = parse_numbers(number, fields[-1:])[0]
            if not value > 0:
                raise MeasureError(f"reference current {value:g} A is not positive")
        source = f"read from {text}"

    print(f"reference current {value:.6g} A {source}")
    return value


# Figures

def box_slope(scale, iout):
    """Relative spread of iout per unit of scale (box method)."""
    mean = iout.mean()
    if not mean > 0:
        raise MeasureError(f"mean output current {mean:g} A is not positive")
    span = scale.max() - scale.min()
    if not span > 0:
        raise MeasureError("sweep has no span")
    return (iout.max() - iout.min()) / (mean * span)


def shape_figures(temp, iout):
    """Linear, quadratic and cubic terms of iout over half the temperature range, percent of its mean."""
    if temp.size < 4:
        raise MeasureError(f"{temp.size} points, a cubic needs at least 4")
    center, half_range = (temp.max() + temp.min()) / 2, (temp.max() - temp.min()) / 2
    coefficients = np.polynomial.polynomial.polyfit((temp - center) / half_range, iout, 3)
    terms = coefficients / iout.mean() * 100
    return {"linear_pct": float(terms[1]), "quadratic_pct": float(terms[2]), "cubic_pct": float(terms[3])}


def temperature_figures(temp, iout):
    figures = {
        "tc_ppm": box_slope(temp, iout) * 1e6,
        "iref_min_ua": iout.min() * 1e6,
        "iref_max_ua": iout.max() * 1e6,
        "iref_mean_ua": iout.mean() * 1e6,
    }
    figures.update(shape_figures(temp, iout))
    return figures


def line_figures(vdd, iout):
    return {
        "regulation_pct_per_v": box_slope(vdd, iout) * 100,
        "iref_min_ua": iout.min() * 1e6,
        "iref_max_ua": iout.max() * 1e6,
    }


def core_line_figures(vdd, i1, i2, ncopy_gap, mcopy_gap):
    """Each core's own supply slope and the drift of each copy's drain gap to its core device."""
    figures = {}
    for label, current in (("a", i1), ("b", i2)):
        with naming(f"core {label}"):
            figures[f"slope_{label}_pct_per_v"] = box_slope(vdd, current) * 100
    figures["drift_n_mv"] = (ncopy_gap.max() - ncopy_gap.min()) * 1e3
    figures["drift_m_mv"] = (mcopy_gap.max() - mcopy_gap.min()) * 1e3
    return figures


def fit_slope(scale, current):
    """Least-squares slope of current against scale, relative to the mean current. On a
    sweep that is even about its middle, the mean is the fitted line's value there."""
    if not current.min() > 0:
        index = int(np.argmin(current))
        raise MeasureError(f"current {current[index]:g} A at {scale[index]:g} of the sweep is not positive")
    if not np.ptp(scale) > 0:
        raise MeasureError("sweep has no span")
    slope, _ = np.polyfit(scale, current, 1)
    return slope / current.mean()


def supply_paths(header, columns):
    """Path currents by name: path_NAME vectors and the meters of xpath_NAME replicas."""
    paths, others = {}, []
    for label, column in zip(header[1:], columns[1:]):
        match = PATH_COLUMN.fullmatch(label)
        if not match:
            if label != header[0]:
                others.append(label)
            continue
        name = match.group(1) or match.group(2)
        if name in paths:
            raise MeasureError(f"path {name} has two columns")
        paths[name] = column
    if not paths:
        raise MeasureError("no path columns (path_NAME or v.xpath_NAME.vmeter#branch)")
    print(f"{len(paths)} paths: {', '.join(paths)}; left out {', '.join(others) or 'nothing'}")
    return paths


def path_figures(vdd, paths):
    """Supply slope of each path, straight-line fit, and its mean current."""
    figures = {}
    for name, current in paths.items():
        with naming(f"path {name}"):
            figures[f"slope_{name}_pct_per_v"] = fit_slope(vdd, current) * 100
    for name, current in paths.items():
        figures[f"current_{name}_ua"] = current.mean() * 1e6
    return figures


def settle_time(time, iout, start, final, tol):
    """Seconds from start to the last point outside tol of final, 0 if none."""
    after = time >= start
    outside = np.abs(iout[after] - final) > tol * abs(final)
    if not outside.any():
        return 0.0
    return time[after][outside][-1] - start


def check_inside(time, moment, what):
    if not time[0] <= moment < time[-1]:
        raise MeasureError(f"{what} {moment:g} s is outside the record ({time[0]:g} to {time[-1]:g} s)")


def startup_figures(time, iout, t0, reference, tol):
    """Settling after t0, left out when the final value misses the reference."""
    check_inside(time, t0, "t0")
    final = iout[-1]
    figures = {"iref_final_ua": final * 1e6, "iref_op_ua": reference * 1e6}
    if abs(final - reference) <= tol * abs(reference):
        figures["settle_us"] = settle_time(time, iout, t0, final, tol) * 1e6
    return figures


def recover_figures(time, iout, edges, tol):
    first, second = edges
    check_inside(time, first, "first edge")
    check_inside(time, second, "second edge")
    if not first < second:
        raise MeasureError(f"edges {first:g} and {second:g} s are not in time order")

    # Settle each edge against its own final value
    settles = []
    for start, end in ((first, second), (second, math.inf)):
        inside = (time >= start) & (time < end)
        if inside.sum() < MIN_POINTS:
            raise MeasureError(f"{inside.sum()} points after the edge at {start:g} s, at least {MIN_POINTS} are needed")
        final = iout[inside][-1]
        if not final > 0:
            raise MeasureError(f"final output current {final:g} A after the edge at {start:g} s is not positive")
        settles.append(settle_time(time[inside], iout[inside], start, final, tol))

    return {
        "recover_first_us": settles[0] * 1e6,
        "recover_second_us": settles[1] * 1e6,
        "recover_us": max(settles) * 1e6,
    }


def aggressor_figures(time, vrail, iout, quiet_end, window, max_step):
    """Rail ripple and output deviation over the last window seconds."""
    quiet = time < quiet_end
    if quiet.sum() < MIN_POINTS:
        raise MeasureError(f"{quiet.sum()} points before the quiet end {quiet_end:g} s, at least {MIN_POINTS} are needed")
    quiet_current = iout[quiet].mean()
    if not quiet_current > 0:
        raise MeasureError(f"quiet output current {quiet_current:g} A is not positive")

    # Select the window
    start = time[-1] - window
    if start < quiet_end:
        raise MeasureError(f"window from {start:g} s starts before the quiet end {quiet_end:g} s")
    inside = time >= start
    if inside.sum() < MIN_POINTS:
        raise MeasureError(f"{inside.sum()} points in the window, at least {MIN_POINTS} are needed")
    time, vrail, iout = time[inside], vrail[inside], iout[inside]

    # Check the time step
    # wrdata rounds times to nine significant digits, so a step of exactly
    # max_step can read a little longer. Allow that much before failing.
    steps = np.diff(time)
    slack = 1e-8 * abs(time[-1])
    worst = int(np.argmax(steps))
    if steps[worst] > max_step + slack:
        raise MeasureError(f"time step {steps[worst]:.4g} s at {time[worst]:.6g} s in the window "
                           f"is longer than the maximum {max_step:g} s")

    return {
        "ripple_mv": (vrail.max() - vrail.min()) * 1e3,
        "deviation_pct": np.abs(iout - quiet_current).max() / quiet_current * 100,
        "rail_slew_v_per_ns": np.abs(np.diff(vrail) / steps).max() * 1e-9,
        "iref_quiet_ua": quiet_current * 1e6,
        "window_points": int(inside.sum()),
    }


def overshoot_pct(time, voltage, t0):
    """Overshoot past the settled value, as a percentage of the first peak."""
    check_inside(time, t0, "t0")
    tail = time >= time[-1] - 0.05 * (time[-1] - time[0])
    if t0 >= time[tail][0]:
        raise MeasureError(f"t0 {t0:g} s falls in the last 5% of the record, which sets the settled value")
    settled = voltage[tail].mean()

    # Find the first peak
    error = voltage[time >= t0] - settled
    peak_index = int(np.argmax(np.abs(error)))
    peak = error[peak_index]
    if abs(peak) < NO_STEP_V:
        raise MeasureError(f"first peak {abs(peak):.3g} V is below {NO_STEP_V:g} V, no step seen")

    # Take the largest swing to the other side
    swing = max((-np.sign(peak) * error[peak_index + 1:]).max(initial=0.0), 0.0)
    return swing / abs(peak) * 100


def sweep_current(vdd, iout, at):
    """Current of a DC supply sweep at the supply at, interpolated."""
    # Accept a supply a microvolt past the sweep's end, because wrdata
    # rounds the last sweep value. np.interp then takes the end point.
    if not vdd.min() - SWEEP_END_V <= at <= vdd.max() + SWEEP_END_V:
        raise MeasureError(f"supply {at:g} V is outside the sweep ({vdd.min():g} to {vdd.max():g} V)")
    order = np.argsort(vdd)
    return float(np.interp(at, vdd[order], iout[order]))


def startup_dc_figures(up, down, ramp, tol):
    """Sweep currents at the corner supply, with the slow ramp from zero held to the up sweep."""
    if not down > 0:
        raise MeasureError(f"down-sweep current {down:g} A is not positive")

    # Refuse the sweeps' figures when the ramp ends elsewhere, because the
    # ramp alone starts from the zero state
    ramp_miss = abs(ramp - up) / down
    if ramp_miss > tol:
        raise MeasureError(f"ramp from 0 V ends at {ramp * 1e6:.4g} uA and the up sweep at {up * 1e6:.4g} uA, "
                           f"{ramp_miss * 100:.3g}% of the down sweep's current apart, so a zero state may be held")
    return {
        "iref_up_ua": up * 1e6,
        "iref_down_ua": down * 1e6,
        "mismatch_pct": abs(up - down) / abs(down) * 100,
        "iref_ramp_ua": ramp * 1e6,
        "ramp_mismatch_pct": ramp_miss * 100,
    }


def ramp_end(vdd, iout, supply):
    """Current at the end of a supply ramp that starts at 0 V and ends at the corner supply."""
    # Allow the first time step, because a run with uic records no point at t = 0
    if not 0 <= vdd[0] <= RAMP_START * supply:
        raise MeasureError(f"ramp starts at {vdd[0]:g} V, more than {RAMP_START:.0%} of the corner supply from 0 V")
    if abs(vdd[-1] - supply) > SWEEP_END_V:
        raise MeasureError(f"ramp ends at {vdd[-1]:g} V, not at the corner supply {supply:g} V")
    return float(iout[-1])


def min_supply(vdd, margins):
    """Lowest supply above which a margin stays positive over the whole falling sweep."""
    if not margins[0] > 0:
        raise MeasureError(f"margin is {margins[0]:g} V already at the top of the sweep, {vdd[0]:g} V")
    failing = np.flatnonzero(margins <= 0)
    if failing.size == 0:
        return None
    first = failing[0]
    low, high = vdd[first], vdd[first - 1]
    return low + (high - low) * (0 - margins[first]) / (margins[first - 1] - margins[first])


def margin_at(vdd, margins, supply):
    """Margin at one supply of the falling sweep, interpolated."""
    if not vdd[-1] <= supply <= vdd[0]:
        raise MeasureError(f"supply {supply:g} V is outside the sweep ({vdd[-1]:g} to {vdd[0]:g} V)")
    return float(np.interp(supply, vdd[::-1], margins[::-1]))


def headroom_figures(vdd, names, columns, at=None):
    figures = {}
    for name, margins in zip(names, columns):
        if at is not None:
            figures[f"margin_{name}_mv"] = margin_at(vdd, margins, at) * 1e3
        supply = min_supply(vdd, margins)
        if supply is None:
            print(f"{name}: margin stays positive down to {vdd[-1]:g} V, the end of the sweep")
            continue
        figures[f"min_supply_{name}_v"] = supply
    return figures


# Command line

def plain(value):
    if isinstance(value, int):
        return str(value)
    return np.format_float_positional(value, precision=7, unique=False, fractional=False, trim="-")


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {plain(value)}")


def run_tc(args):
    with naming(resolve(args.file)):
        temp, iout = read_table(args.file, ("temp", "iout"), "monotonic")
        report(temperature_figures(temp, iout))


def run_line(args):
    with naming(resolve(args.file)):
        vdd, iout, i1, i2, ncopy_gap, mcopy_gap = read_table(
            args.file, ("vdd", "iout", "i1", "i2", "ncopy_gap", "mcopy_gap"), "monotonic")
        report({**line_figures(vdd, iout), **core_line_figures(vdd, i1, i2, ncopy_gap, mcopy_gap)})


def run_paths(args):
    with naming(resolve(args.file)):
        header, columns = read_columns(args.file, "rising")
        report(path_figures(columns[0], supply_paths(header, columns)))


def run_settle(args):
    reference = read_reference(args.reference)
    with naming(resolve(args.file)):
        time, iout = read_table(args.file, ("time", "iout"), "rising")
        figures = startup_figures(time, iout, args.t0, reference, args.tol)

    # Leave out a dead output's final current, because every printed
    # figure must be positive. The note below still gives it.
    name = f"{args.prefix}settle_us"
    final, operating = figures["iref_final_ua"], figures["iref_op_ua"]
    printed = {}
    if "settle_us" in figures:
        printed[name] = figures["settle_us"]
    else:
        miss = abs(final - operating) / operating * 100
        print(f"no {name}: final {final:.2f} uA is {miss:.1f}% from the operating point {operating:.2f} uA")
    if final > 0:
        printed["iref_final_ua"] = final
    printed["iref_op_ua"] = operating
    report(printed)


def run_recover(args):
    with naming(resolve(args.file)):
        time, iout = read_table(args.file, ("time", "iout"), "rising")
        report(recover_figures(time, iout, args.edges, args.tol))


def run_aggressor(args):
    with naming(resolve(args.file)):
        time, vrail, iout = read_table(args.file, ("time", "vrail", "iout"), "rising")
        report(aggressor_figures(time, vrail, iout, args.quiet_end, args.window, args.max_step))


def run_overshoot(args):
    path = resolve(args.file)
    with naming(path):
        time, va, vb = read_table(args.file, ("time", "va", "vb"), "rising")
    figures = {}
    for label, voltage in (("a", va), ("b", vb)):
        with naming(f"{path}, trace v{label}"):
            figures[f"overshoot_{label}_pct"] = overshoot_pct(time, voltage, args.t0)
    figures["overshoot_pct"] = max(figures.values())
    report(figures)


def corner_supply(given):
    if given is not None:
        return given
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("no supply to compare at, give --vdd or set SIGNOFF_VDD")
    if not is_numbers([text]) or not math.isfinite(float(text)):
        raise MeasureError(f"SIGNOFF_VDD {text!r} is not a number")
    print(f"comparing at the corner supply {float(text):g} V from SIGNOFF_VDD")
    return float(text)


def run_startup_dc(args):
    supply = corner_supply(args.vdd)
    currents = []
    for name, rule in ((args.upfile, "rising"), (args.downfile, "falling")):
        with naming(resolve(name)):
            vdd, iout = read_table(name, ("vdd", "iout"), rule)
            currents.append(sweep_current(vdd, iout, supply))
    with naming(resolve(args.rampfile)):
        _, vdd, iout = read_table(args.rampfile, ("time", "vdd", "iout"), "rising")
        currents.append(ramp_end(vdd, iout, supply))
    report(startup_dc_figures(*currents, args.tol))


def run_headroom(args):
    names = args.names.split(",")
    with naming(resolve(args.file)):
        table = read_table(args.file, ["vdd"] + names, "falling")
        report(headroom_figures(table[0], names, table[1:], args.at))


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a finite number")
    return value


def positive(text):
    value = number(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not positive")
    return value


def fraction(text):
    value = number(text)
    if not 0 < value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not between 0 and 1")
    return value


def build_parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m varsub.measure",
        description="Measure a Varsub bench record and print its figures as 'name = number'. "
                    "Relative file names are taken in $SIGNOFF_DIR when it is set.")
    commands = parser.add_subparsers(dest="command", required=True)

    tc = commands.add_parser("tc", help="temperature coefficient, box method (columns temp, iout)")
    tc.add_argument("file")
    tc.set_defaults(run=run_tc)

    line = commands.add_parser("line", help="line regulation, core slopes and copy drifts (columns vdd, iout, i1, i2, ncopy_gap, mcopy_gap)")
    line.add_argument("file")
    line.set_defaults(run=run_line)

    paths = commands.add_parser("paths", help="supply slope of each path, straight-line fit (columns vdd, then "
                                              "path_NAME or v.xpath_NAME.vmeter#branch among others)")
    paths.add_argument("file")
    paths.set_defaults(run=run_paths)

    settle = commands.add_parser("settle", help="settling after t0 (columns time, iout)")
    settle.add_argument("file")
    settle.add_argument("--t0", type=number, required=True, help="start of settling, s")
    settle.add_argument("--reference", required=True,
                        help="operating-point current, a number in A or a single-value file")
    settle.add_argument("--tol", type=fraction, default=0.01)
    settle.add_argument("--prefix", default="", help="prefix of the settle_us figure")
    settle.set_defaults(run=run_settle)

    recover = commands.add_parser("recover", help="recovery after two supply edges (columns time, iout)")
    recover.add_argument("file")
    recover.add_argument("--edges", type=number, nargs=2, required=True, metavar=("T1", "T2"))
    recover.add_argument("--tol", type=fraction, default=0.01)
    recover.set_defaults(run=run_recover)

    aggressor = commands.add_parser("aggressor", help="rail ripple and output deviation (columns time, vrail, iout)")
    aggressor.add_argument("file")
    aggressor.add_argument("--quiet-end", type=number, required=True, help="end of the quiet period, s")
    aggressor.add_argument("--window", type=positive, required=True, help="length of the final window, s")
    aggressor.add_argument("--max-step", type=positive, default=100e-12, help="longest time step in the window, s")
    aggressor.set_defaults(run=run_aggressor)

    overshoot = commands.add_parser("overshoot", help="overshoot of two mirror gates (columns time, va, vb)")
    overshoot.add_argument("file")
    overshoot.add_argument("--t0", type=number, required=True, help="time of the current step, s")
    overshoot.set_defaults(run=run_overshoot)

    startup_dc = commands.add_parser("startup_dc", help="up and down supply sweeps (columns vdd, iout) "
                                                       "and a supply ramp from 0 V (columns time, vdd, iout)")
    startup_dc.add_argument("upfile")
    startup_dc.add_argument("downfile")
    startup_dc.add_argument("rampfile")
    startup_dc.add_argument("--vdd", type=number, help="supply to compare at, V (default $SIGNOFF_VDD)")
    startup_dc.add_argument("--tol", type=fraction, default=0.01,
                            help="largest gap between the ramp's end and the up sweep, over the down sweep's current")
    startup_dc.set_defaults(run=run_startup_dc)

    headroom = commands.add_parser("headroom", help="lowest supply of each margin (columns vdd, margins)")
    headroom.add_argument("file")
    headroom.add_argument("--names", required=True, help="comma-separated names of the margin columns")
    headroom.add_argument("--at", type=number, help="also print each margin at this supply, in mV")
    headroom.set_defaults(run=run_headroom)

    return parser


def run_command(parser, argv, program):
    """Run the subcommand that argv names; a MeasureError is reported and returns 2."""
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        sys.stdout.flush()
        print(f"{program} {args.command}: {error}", file=sys.stderr)
        return 2
    return 0


def main(argv=None):
    return run_command(build_parser(), argv, "varsub.measure")


if __name__ == "__main__":
    sys.exit(main())
