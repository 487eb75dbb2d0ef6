# Varsub model bench

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from varsub.blocks import core_fit, subtraction_residual
from varsub.materials import top_level
from varsub.measure import MeasureError, naming, number, read_table, report, run_command

TEMP_START = -40.0
TEMP_STOP = 85.0
RIPPLE_HZ = 1e6
SPECTRUM_START = 10.0
SPECTRUM_STOP = 1e8
SPECTRUM_POINTS = 10
DECADES = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8]
AGREE_DB = 3.0
DEFAULT_VLOAD = 0.6
FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")

# Block benches: deck, and each measurement with the records it reads
BLOCKS = {
    "cores": ("benches/cores_block.sp", [["cores", "cores_temp.dat", "cores_supply.dat"],
                                         ["coupling", "cores_ac.dat"]]),
    "subtract": ("benches/subtract_block.sp", [["subtract", "subtract_n.dat", "subtract_both.dat", "subtract_off.dat",
                                                "--supply", "subtract_n_supply.dat", "subtract_both_supply.dat",
                                                "subtract_off_supply.dat"]]),
    "output": ("benches/output_block.sp", [["output", "output_temp.dat", "output_ac.dat",
                                            "--supply", "output_supply.dat"]]),
}

# Model parameters from block figures: name, block, figure, scale
PARAMETERS = [
    ("i1_a0", "cores", "i1_a0_ua", 1e-6),
    ("i1_a1", "cores", "i1_a1_ua_per_c", 1e-6),
    ("i1_a2", "cores", "i1_a2_ua_per_c2", 1e-6),
    ("i1_supply", "cores", "i1_supply_pct_per_v", 1e-2),
    ("i2_a0", "cores", "i2_a0_ua", 1e-6),
    ("i2_a1", "cores", "i2_a1_ua_per_c", 1e-6),
    ("i2_a2", "cores", "i2_a2_ua_per_c2", 1e-6),
    ("i2_supply", "cores", "i2_supply_pct_per_v", 1e-2),
    ("c_x", "cores", "coupling_pf", 1e-12),
    ("n0", "subtract", "n0", 1.0),
    ("n1", "subtract", "n1_per_c", 1.0),
    ("m0", "subtract", "m0", 1.0),
    ("m1", "subtract", "m1_per_c", 1.0),
    ("n_supply", "subtract", "n_supply_per_v", 1.0),
    ("m_supply", "subtract", "m_supply_per_v", 1.0),
    ("gain0", "output", "gain0", 1.0),
    ("gain1", "output", "gain1_per_c", 1.0),
    ("gain_supply", "output", "gain_supply_per_v", 1.0),
    ("tau_f", "output", "tau_f_us", 1e-6),
]


# Figures and parameters

def parse_figures(text, source):
    """The "name = number" lines of a measurement's output."""
    figures = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        match = FIGURE.match(line)
        if not match:
            raise MeasureError(f"{source}: cannot read the figure line {line.strip()[:80]!r}")
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasureError(f"{source}: figure {name} is {value!r}, not a number") from None
        if not math.isfinite(figures[name]):
            raise MeasureError(f"{source}: figure {name} is {value}")
    if not figures:
        raise MeasureError(f"{source}: printed no figures")
    return figures


def model_parameters(blocks, vdd_ref, idd):
    """Parameters of varsub_model, in SI units, from the block benches' figures."""
    parameters = {}
    for name, block, figure, scale in PARAMETERS:
        if block not in blocks:
            raise MeasureError(f"no figures from the {block} block bench")
        if figure not in blocks[block]:
            raise MeasureError(f"the {block} block bench printed no {figure}")
        parameters[name] = blocks[block][figure] * scale
    parameters["vdd_ref"] = vdd_ref
    parameters["idd"] = idd
    for name in ("i1_a0", "i2_a0", "n0", "m0", "gain0", "tau_f", "vdd_ref"):
        if not parameters[name] > 0:
            raise MeasureError(f"model parameter {name} is {parameters[name]:g}, not positive")
    if parameters["idd"] < 0:
        raise MeasureError(f"supply current {idd:g} A is negative")
    return parameters


def residual_figures(blocks):
    """Slope and curvature of N*I1 - M*I2 from the cores' fits, with the subtraction block's N and M at 27 C."""
    for block in ("cores", "subtract"):
        if block not in blocks:
            raise MeasureError(f"no figures from the {block} block bench")
    ratios = []
    for name in ("n0", "m0"):
        if name not in blocks["subtract"]:
            raise MeasureError(f"the subtract block bench printed no {name}")
        ratios.append(blocks["subtract"][name])
    with naming("cores block bench"):
        first, second = core_fit(blocks["cores"], "i1"), core_fit(blocks["cores"], "i2")
    return subtraction_residual(first, second, *ratios, (TEMP_START + TEMP_STOP) / 2, (TEMP_STOP - TEMP_START) / 2)


def model_card(parameters):
    lines = [".model varsub_model varsub_model"]
    lines += [f"+ {name}={value!r}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


# Comparison

def largest_error(temp_model, iref_model, temp_circuit, iref_circuit):
    """Largest difference of the model from the transistors over their current, percent, and where."""
    if temp_model.size != temp_circuit.size or np.abs(temp_model - temp_circuit).max() > 1e-6:
        raise MeasureError("the model and the transistors were not swept over the same temperatures")
    low = int(np.argmin(iref_circuit))
    if not iref_circuit[low] > 0:
        raise MeasureError(f"the transistors give {iref_circuit[low]:.4g} A at {temp_circuit[low]:g} C")
    error = np.abs(iref_model - iref_circuit) / iref_circuit * 100
    worst = int(np.argmax(error))
    return float(error[worst]), float(temp_circuit[worst])


def agreement_edge(frequency, model_db, circuit_db, tolerance):
    """Highest frequency up to which the model's rejection stays within tolerance of the transistors'."""
    if frequency.size != circuit_db.size or model_db.size != circuit_db.size:
        raise MeasureError("the model and the transistors were not run over the same frequencies")
    apart = np.flatnonzero(np.abs(model_db - circuit_db) > tolerance)
    if not apart.size:
        return float(frequency[-1])
    if apart[0] == 0:
        return 0.0
    return float(frequency[apart[0] - 1])


def decade_name(frequency):
    names = {1e3: "1khz", 1e4: "10khz", 1e5: "100khz", 1e6: "1mhz", 1e7: "10mhz", 1e8: "100mhz"}
    return names[frequency]


def check_span(temp, what):
    if temp.min() > TEMP_START + 1e-6 or temp.max() < TEMP_STOP - 1e-6:
        raise MeasureError(f"{what} covers {temp.min():g} to {temp.max():g} C, not {TEMP_START:g} to {TEMP_STOP:g} C")


# Decks

def with_cells(text, header, netlist, top, vload):
    """A bench deck with the corner's header and netlist in place of the project's includes."""
    lines = []
    for line in text.splitlines():
        if line.strip().lower().startswith(".include"):
            continue
        if re.match(r"^\.param\s+vload\s*=", line):
            line = f".param vload={vload!r}"
        lines.append(line)
    title, body = lines[0], lines[1:]
    return "\n".join([title, f".include {header}", f".include {netlist}", top] + body) + "\n"


def circuit_deck(header, netlist, top, vload):
    return f"""* Varsub transistors against the model
.include {header}
.include {netlist}
{top}
vsup vdd 0 dc {{vdd}} ac 1
xdut vdd 0 vdd iout varsub
vload iout 0 {vload!r}
{analyses("circuit")}
"""


def model_deck(header, card, vload):
    return f"""* Varsub model
.include {header}
{card}
vsup vdd 0 dc {{vdd}} ac 1
ven en 0 {{vdd}}
nmodel vdd 0 en iout varsub_model
vload iout 0 {vload!r}
{analyses("model", disable="alter ven dc=0")}
"""


def analyses(name, disable=""):
    """Operating point, temperature sweep and ripple at 1 MHz, the same for both decks."""
    off = ""
    if disable:
        off = f"""
* output with EN low
{disable}
op
let off_ua = i(vload) * 1e6
echo "{name}_off_ua = $&off_ua"
"""
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point at the corner
op
let iref = i(vload)
let iref_ua = iref * 1e6
let idd_ua = -i(vsup) * 1e6
echo "{name}_iref_ua = $&iref_ua"
echo "{name}_idd_ua = $&idd_ua"

* ripple for 1 V on the supply
ac lin 1 {RIPPLE_HZ!r} {RIPPLE_HZ!r}
let rejection_db = -20 * log10(mag(i(vload)) / op1.iref)
echo "{name}_rejection_db = $&rejection_db"

* sweep the die
dc temp {TEMP_START!r} {TEMP_STOP!r} 1
let iout = i(vload)
wrdata {name}_temp.dat iout
{off}.endc
.end"""


def spectrum_deck(text, name):
    """A deck's circuit with a rejection sweep over the whole spectrum in place of its analyses."""
    circuit = text.split(".control")[0]
    return f"""{circuit}.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let iref = i(vload)
ac dec {SPECTRUM_POINTS} {SPECTRUM_START!r} {SPECTRUM_STOP!r}
let rejection = -20 * log10(mag(i(vload)) / op1.iref)
wrdata {name}_spectrum.dat rejection
.endc
.end
"""


# Runs

def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"running {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.MULTILINE):
        raise MeasureError(f"ngspice failed on {deck.name}, see {name}.log")
    return output


def run_block(folder, block, header, netlist, top, vload, root):
    deck_path, measurements = BLOCKS[block]
    text = (root / deck_path).read_text()
    run_ngspice(folder, f"{block}_block", with_cells(text, header, netlist, top, vload))
    figures = {}
    for measurement in measurements:
        command = [sys.executable, "-m", "varsub.blocks", *measurement]
        result = subprocess.run(command, cwd=root, capture_output=True, text=True,
                                env={**os.environ, "SIGNOFF_DIR": str(folder)})
        (folder / f"{measurement[0]}_figures.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"the {measurement[0]} measurement of the {block} block bench failed: "
                               f"{result.stderr.strip()[-300:]}")
        figures.update(parse_figures(result.stdout, f"{measurement[0]} measurement"))
    return figures


def circuit_figures(output, name):
    figures = parse_figures("\n".join(line for line in output.splitlines() if line.startswith(name)),
                            f"{name} deck")
    wanted = [f"{name}_iref_ua", f"{name}_idd_ua", f"{name}_rejection_db"]
    missing = [figure for figure in wanted if figure not in figures]
    if missing:
        raise MeasureError(f"the {name} deck printed no {', '.join(missing)}")
    return figures


def write_sweep(path, temp, iref_model, iref_circuit):
    lines = [" temp            iref_model      iref_transistors"]
    lines += [f" {t: .10e} {m: .10e} {c: .10e}" for t, m, c in zip(temp, iref_model, iref_circuit)]
    path.write_text("\n".join(lines) + "\n")


def run_spectrum(folder, circuit_text, model_text):
    """Rejection of the model and the transistors from 10 Hz to 100 MHz, and where they part."""
    records = {}
    for name, text in (("circuit", circuit_text), ("model", model_text)):
        run_ngspice(folder, f"{name}_spectrum", spectrum_deck(text, name))
        with naming(f"{name}_spectrum.dat"):
            records[name] = read_table(str(folder / f"{name}_spectrum.dat"), ("frequency", "rejection"), "rising")
    frequency, circuit_db = records["circuit"]
    model_frequency, model_db = records["model"]
    if model_frequency.size != frequency.size or np.abs(model_frequency / frequency - 1).max() > 1e-9:
        raise MeasureError("the model and the transistors were not run over the same frequencies")

    figures = {}
    for decade in DECADES:
        name = decade_name(decade)
        figures[f"model_rejection_{name}_db"] = float(np.interp(np.log10(decade), np.log10(frequency), model_db))
        figures[f"circuit_rejection_{name}_db"] = float(np.interp(np.log10(decade), np.log10(frequency), circuit_db))
    figures["agree_3db_khz"] = agreement_edge(frequency, model_db, circuit_db, AGREE_DB) / 1e3
    lines = [" frequency       model_db        circuit_db"]
    lines += [f" {f: .10e} {m: .10e} {c: .10e}" for f, m, c in zip(frequency, model_db, circuit_db)]
    (folder / "model_spectrum.dat").write_text("\n".join(lines) + "\n")
    return figures


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"environment variable {name} is not set")
    return value


def run_bench(args):
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    vdd = number(environment("SIGNOFF_VDD"))
    vload = args.vload if args.vload is not None else float(os.environ.get("SIGNOFF_VLOAD", DEFAULT_VLOAD))
    spectrum = args.spectrum or float(os.environ.get("SIGNOFF_SPECTRUM", "0")) != 0
    root = Path.cwd()
    top = top_level(root, netlist)

    # Run the block benches and fit the parameters
    blocks = {block: run_block(folder, block, header, netlist, top, vload, root) for block in BLOCKS}

    # Run the transistors
    circuit_text = circuit_deck(header, netlist, top, vload)
    circuit_output = run_ngspice(folder, "circuit", circuit_text)
    circuit = circuit_figures(circuit_output, "circuit")
    idd = (circuit["circuit_idd_ua"] - circuit["circuit_iref_ua"]) * 1e-6

    # Write the parameters and run the model
    card = model_card(model_parameters(blocks, vdd, idd))
    (folder / "varsub_model.params").write_text(card)
    model_text = model_deck(header, card, vload)
    model_output = run_ngspice(folder, "model", model_text)
    model = circuit_figures(model_output, "model")
    off = parse_figures("\n".join(line for line in model_output.splitlines() if line.startswith("model_off")),
                        "model deck")

    # Compare over temperature
    with naming("model_temp.dat"):
        temp_model, iref_model = read_table(str(folder / "model_temp.dat"), ("temp", "iout"), "rising")
        check_span(temp_model, "the model's sweep")
    with naming("circuit_temp.dat"):
        temp_circuit, iref_circuit = read_table(str(folder / "circuit_temp.dat"), ("temp", "iout"), "rising")
        check_span(temp_circuit, "the transistors' sweep")
    error, where = largest_error(temp_model, iref_model, temp_circuit, iref_circuit)
    write_sweep(folder / "model_sweep.dat", temp_circuit, iref_model, iref_circuit)

    figures = {
        "error_pct": error,
        "error_temp_c": where,
        "model_iref_ua": model["model_iref_ua"],
        "circuit_iref_ua": circuit["circuit_iref_ua"],
        "model_rejection_db": model["model_rejection_db"],
        "circuit_rejection_db": circuit["circuit_rejection_db"],
        "model_off_ua": off["model_off_ua"],
        "n_eff": blocks["subtract"]["n_eff"],
        "m_eff": blocks["subtract"]["m_eff"],
        "gain_eff": blocks["output"]["gain_eff"],
        "tau_f_us": blocks["output"]["tau_f_us"],
        "coupling_pf": blocks["cores"]["coupling_pf"],
    }
    figures.update(residual_figures(blocks))

    # Sweep the ripple over the spectrum when asked
    if spectrum:
        figures.update(run_spectrum(folder, circuit_text, model_text))
    report(figures)


def build_parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m varsub.model",
        description="Fit varsub_model from the block benches at a sign-off corner, run it against the "
                    "transistors over -40 to 85 C and print the figures as 'name = number'. Runs as a "
                    "signoff command bench, from the project's root.")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="the whole model bench at the corner that signoff sets")
    bench.add_argument("--vload", type=number, help=f"load voltage, V (default $SIGNOFF_VLOAD, else {DEFAULT_VLOAD})")
    bench.add_argument("--spectrum", action="store_true",
                       help="also sweep the ripple from 10 Hz to 100 MHz (default: $SIGNOFF_SPECTRUM not 0)")
    bench.set_defaults(run=run_bench)
    return parser


def main(argv=None):
    return run_command(build_parser(), argv, "varsub.model")


if __name__ == "__main__":
    sys.exit(main())
