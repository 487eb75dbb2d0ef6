# Model bench and Verilog-A model tests

import math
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

from varsub import model  # noqa: E402
from varsub.measure import MeasureError  # noqa: E402

SOURCE = ROOT / "model" / "varsub_model.va"

# Block figures as the block benches print them, each value distinct
BLOCKS = {
    "cores": {"i1_a0_ua": 4.78, "i1_a1_ua_per_c": -0.0079, "i1_a2_ua_per_c2": -6.8e-7, "i1_supply_pct_per_v": 1.05,
              "i2_a0_ua": 4.49, "i2_a1_ua_per_c": -0.0133, "i2_a2_ua_per_c2": 4.9e-6, "i2_supply_pct_per_v": 2.49,
              "coupling_pf": 1.05},
    "subtract": {"n0": 3.886, "n1_per_c": 6.9e-4, "m0": 1.9995, "m1_per_c": 9.2e-6,
                 "n_supply_per_v": 0.011, "m_supply_per_v": -0.0004},
    "output": {"gain0": 1.0001, "gain1_per_c": 1.2e-6, "tau_f_us": 0.712, "gain_supply_per_v": 0.0021},
}

# Model parameters for the Verilog-A tests, chosen so that each term shows
PARAMETERS = {
    "i1_a0": 4.8e-6, "i1_a1": -8e-9, "i1_a2": -2e-11, "i1_supply": 0.02,
    "i2_a0": 4.5e-6, "i2_a1": -1.3e-8, "i2_a2": 5e-11, "i2_supply": 0.05, "c_x": 0.8e-12,
    "n0": 3.9, "n1": 7e-4, "n_supply": 0.03, "m0": 2.0, "m1": -3e-4, "m_supply": -0.01,
    "gain0": 0.98, "gain1": 2e-4, "gain_supply": 0.004, "tau_f": 0.7e-6,
    "vdd_ref": 1.8, "idd": 50e-6,
}


def expected_iref(temp, vdd, parameters=PARAMETERS):
    """Output current of the model's equations, written out here on their own."""
    p = parameters
    dt = temp - 27.0
    dv = vdd - p["vdd_ref"]
    i1 = (p["i1_a0"] + p["i1_a1"] * dt + p["i1_a2"] * dt ** 2) * (1 + p["i1_supply"] * dv)
    i2 = (p["i2_a0"] + p["i2_a1"] * dt + p["i2_a2"] * dt ** 2) * (1 + p["i2_supply"] * dv)
    gain = p["gain0"] + p["gain1"] * dt + p["gain_supply"] * dv
    n = p["n0"] + p["n1"] * dt + p["n_supply"] * dv
    m = p["m0"] + p["m1"] * dt + p["m_supply"] * dv
    return gain * (n * i1 - m * i2)


# Figures

def test_parse_figures_reads_only_figure_lines():
    text = "read 126 points of temp, i1\nn0 = 3.886\nm1_per_c = -9.2e-06\n"
    assert model.parse_figures(text, "subtract block") == {"n0": 3.886, "m1_per_c": -9.2e-6}


@pytest.mark.parametrize("text, message", [
    ("n0 = 3.886\nm0 = two\n", "m0 is 'two'"),
    ("n0 = nan\n", "n0 is nan"),
    ("n0 = 3.8 = 3.9\n", "cannot read"),
    ("read 126 points\n", "printed no figures"),
])
def test_parse_figures_rejects_garbled_output(text, message):
    with pytest.raises(MeasureError, match=message):
        model.parse_figures(text, "block")


# Parameters

def test_parameters_known_answer():
    parameters = model.model_parameters(BLOCKS, 1.62, 48e-6)
    assert parameters["i1_a0"] == pytest.approx(4.78e-6, rel=1e-12)
    assert parameters["i2_a1"] == pytest.approx(-1.33e-8, rel=1e-12)
    assert parameters["i1_supply"] == pytest.approx(0.0105, rel=1e-12)
    assert parameters["i2_supply"] == pytest.approx(0.0249, rel=1e-12)
    assert parameters["n1"] == pytest.approx(6.9e-4, rel=1e-12)
    assert parameters["m0"] == pytest.approx(1.9995, rel=1e-12)
    assert parameters["tau_f"] == pytest.approx(0.712e-6, rel=1e-12)
    assert parameters["c_x"] == pytest.approx(1.05e-12, rel=1e-12)
    assert parameters["n_supply"] == pytest.approx(0.011, rel=1e-12)
    assert parameters["m_supply"] == pytest.approx(-0.0004, rel=1e-12)
    assert parameters["gain_supply"] == pytest.approx(0.0021, rel=1e-12)
    assert parameters["vdd_ref"] == 1.62
    assert parameters["idd"] == 48e-6


def test_residual_takes_the_subtraction_ratios():
    figures = model.residual_figures(BLOCKS)

    # 3.886 x (-6.8e-7) - 1.9995 x 4.9e-6 uA/C2, doubled
    curvature = 2 * (3.886 * -6.8e-7 - 1.9995 * 4.9e-6)
    assert figures["residual_curvature_ua_per_c2"] == pytest.approx(curvature, rel=1e-12)
    assert figures["residual_slope_ua_per_c"] == pytest.approx(3.886 * -0.0079 - 1.9995 * -0.0133, rel=1e-12)

    # 9.597 uA at 27 C, moved to 22.5 C
    offset = 3.886 * 4.78 - 1.9995 * 4.49
    level = offset + 4.5 * (3.886 * 0.0079 - 1.9995 * 0.0133) + 4.5 ** 2 * curvature / 2
    assert figures["residual_ua"] == pytest.approx(level, rel=1e-12)
    assert figures["residual_quadratic_pct"] == pytest.approx(curvature / 2 * 62.5 ** 2 / level * 100, rel=1e-12)


@pytest.mark.parametrize("block, figure", [("subtract", "m0"), ("cores", "i1_a2_ua_per_c2")])
def test_residual_names_a_missing_figure(block, figure):
    blocks = {name: dict(figures) for name, figures in BLOCKS.items()}
    del blocks[block][figure]
    with pytest.raises(MeasureError, match=f"no {figure}|no figure {figure}"):
        model.residual_figures(blocks)


def test_parameters_name_a_missing_figure():
    blocks = {name: dict(figures) for name, figures in BLOCKS.items()}
    del blocks["subtract"]["m1_per_c"]
    with pytest.raises(MeasureError, match="subtract block bench printed no m1_per_c"):
        model.model_parameters(blocks, 1.8, 0.0)


def test_parameters_need_every_block():
    blocks = {name: figures for name, figures in BLOCKS.items() if name != "output"}
    with pytest.raises(MeasureError, match="no figures from the output block bench"):
        model.model_parameters(blocks, 1.8, 0.0)


def test_parameters_reject_a_dead_gain():
    blocks = {name: dict(figures) for name, figures in BLOCKS.items()}
    blocks["output"]["gain0"] = -1.0
    with pytest.raises(MeasureError, match="gain0"):
        model.model_parameters(blocks, 1.8, 0.0)


def test_model_card_lists_every_parameter():
    card = model.model_card({"n0": 3.9, "tau_f": 7e-7})
    assert card.splitlines() == [".model varsub_model varsub_model", "+ n0=3.9", "+ tau_f=7e-07"]


# Comparison

TEMP = np.arange(-40.0, 86.0, 1.0)


@pytest.mark.parametrize("cold, hot, error, where", [(1.01, 0.97, 3.0, 85.0), (0.97, 1.01, 3.0, -40.0)])
def test_largest_error_picks_the_worst_end(cold, hot, error, where):
    circuit = 9e-6 + 1e-9 * TEMP
    factor = np.ones_like(TEMP)
    factor[0], factor[-1] = cold, hot
    found, temp = model.largest_error(TEMP, circuit * factor, TEMP, circuit)
    assert found == pytest.approx(error, rel=1e-9)
    assert temp == where


def test_largest_error_is_over_the_transistors_current():
    circuit = np.full_like(TEMP, 8e-6)
    found, _ = model.largest_error(TEMP, circuit + 0.2e-6, TEMP, circuit)
    assert found == pytest.approx(2.5, rel=1e-9)


def test_largest_error_needs_one_sweep():
    with pytest.raises(MeasureError, match="same temperatures"):
        model.largest_error(TEMP, np.ones_like(TEMP), TEMP[1:], np.ones(TEMP.size - 1))


def test_largest_error_needs_a_running_circuit():
    circuit = np.full_like(TEMP, 9e-6)
    circuit[5] = 0.0
    with pytest.raises(MeasureError, match="at -35 C"):
        model.largest_error(TEMP, np.full_like(TEMP, 9e-6), TEMP, circuit)


def test_short_sweep_is_refused():
    with pytest.raises(MeasureError, match="not -40 to 85 C"):
        model.check_span(np.arange(-20.0, 86.0), "the model's sweep")


FREQUENCY = np.logspace(1, 8, 71)


@pytest.mark.parametrize("offset", [4.0, -4.0])
def test_agreement_ends_before_the_first_wide_point(offset):
    circuit = np.full_like(FREQUENCY, 40.0)
    model_db = circuit.copy()
    model_db[FREQUENCY > 1.1e4] += offset
    assert model.agreement_edge(FREQUENCY, model_db, circuit, 3.0) == pytest.approx(1e4)


def test_agreement_over_the_whole_sweep_gives_its_end():
    circuit = np.linspace(60.0, 15.0, FREQUENCY.size)
    assert model.agreement_edge(FREQUENCY, circuit + 2.9, circuit, 3.0) == pytest.approx(1e8)


def test_agreement_apart_from_the_start_gives_zero():
    circuit = np.full_like(FREQUENCY, 40.0)
    assert model.agreement_edge(FREQUENCY, circuit + 10.0, circuit, 3.0) == 0.0


def test_agreement_needs_one_sweep():
    with pytest.raises(MeasureError, match="same frequencies"):
        model.agreement_edge(FREQUENCY, np.ones(5), np.ones(FREQUENCY.size), 3.0)


# Decks

def test_block_deck_takes_the_corner_cells():
    text = "* Varsub output block\n\n.include ip/varsub.spice\n.param vload=0.6\nvsup vdd 0 {vdd}\n"
    deck = model.with_cells(text, "/run/header.spice", "/run/cells.spice", ".subckt varsub\n.ends", 1.0)
    lines = deck.splitlines()
    assert lines[0] == "* Varsub output block"
    assert ".include ip/varsub.spice" not in lines
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param vload=1.0" in lines


def test_spectrum_deck_keeps_the_circuit_and_replaces_the_analyses():
    deck = model.model_deck("/run/header.spice", ".model varsub_model varsub_model\n", 0.6)
    spectrum = model.spectrum_deck(deck, "model")
    assert spectrum.split(".control")[0] == deck.split(".control")[0]
    assert spectrum.count(".control") == 1
    assert "ac dec 10 10.0 100000000.0" in spectrum
    assert "wrdata model_spectrum.dat rejection" in spectrum
    assert "dc temp" not in spectrum


def test_bench_without_signoff_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "varsub.model", "bench"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "SIGNOFF_DIR is not set" in result.stderr


# Verilog-A model in ngspice

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    osdi = folder / "varsub_model.osdi"
    print(f"compiling {SOURCE.name} with openvaf")
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    (folder / ".spiceinit").write_text(f"osdi '{osdi}'\n")
    return folder


def simulate(folder, name, body, parameters=PARAMETERS):
    card = model.model_card(parameters)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{card}{body}\n.end\n")
    print(f"running {deck.name}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    output = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"^\s*Error", output, re.MULTILINE), output
    values = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def circuit(vdd, en, temp, vload=0.6):
    return f"""
.temp {temp}
vsup vdd 0 dc {vdd} ac 1
ven en 0 {en}
nmodel vdd 0 en iout varsub_model
vload iout 0 {vload}
"""


# Operating point: output current and supply current
OP_READ = """
.control
op
let iref = i(vload)
let idd = -i(vsup)
echo "iref = $&iref"
echo "idd = $&idd"
.endc"""

@pytest.mark.parametrize("temp, vdd", [(27.0, 1.8), (-40.0, 1.8), (85.0, 1.98), (-40.0, 1.62)])
def test_model_gives_its_equations(compiled, temp, vdd):
    values = simulate(compiled, f"equations_{int(temp + 40)}_{int(vdd * 100)}", circuit(vdd, vdd, temp) + OP_READ)
    iref = expected_iref(temp, vdd)
    assert values["iref"] == pytest.approx(iref, rel=1e-6)
    assert values["idd"] == pytest.approx(iref + PARAMETERS["idd"], rel=1e-6)


def ripple(frequency, parameters=PARAMETERS):
    """Output ripple for 1 V on the supply, from the model's equations."""
    p = parameters
    omega = 2 * math.pi * frequency
    iref = p["gain0"] * (p["n0"] * p["i1_a0"] - p["m0"] * p["i2_a0"])
    slope = (p["gain0"] * (p["n0"] * p["i1_a0"] * p["i1_supply"] + p["n_supply"] * p["i1_a0"]
                           - p["m0"] * p["i2_a0"] * p["i2_supply"] - p["m_supply"] * p["i2_a0"])
             + p["gain_supply"] * iref / p["gain0"])
    return abs((slope + 1j * omega * p["gain0"] * p["c_x"]) / (1 + 1j * omega * p["tau_f"]))


@pytest.mark.parametrize("frequency", [1.0, 2.27e5, 1e8])
def test_model_ripple_follows_its_transfer(compiled, frequency):
    values = simulate(compiled, f"ripple_{int(frequency)}", circuit(1.8, 1.8, 27.0) + f"""
.control
ac lin 1 {frequency} {frequency}
let ripple = mag(i(vload))
echo "ripple = $&ripple"
.endc""")
    assert values["ripple"] == pytest.approx(ripple(frequency), rel=1e-4)


def test_model_without_coupling_falls_3db_at_its_pole(compiled):
    parameters = dict(PARAMETERS, c_x=0.0)
    pole = 1 / (2 * math.pi * parameters["tau_f"])
    values = simulate(compiled, "pole", circuit(1.8, 1.8, 27.0) + f"""
.control
ac lin 1 1 1
let low = mag(i(vload))
echo "low = $&low"
ac lin 1 {pole} {pole}
let at_pole = mag(i(vload))
echo "at_pole = $&at_pole"
.endc""", parameters)
    assert values["low"] == pytest.approx(ripple(1.0, parameters), rel=1e-4)
    assert values["at_pole"] / values["low"] == pytest.approx(1 / math.sqrt(2), rel=1e-4)


def test_model_is_off_with_en_low(compiled):
    values = simulate(compiled, "off", circuit(1.8, 0.0, 27.0) + OP_READ)
    assert abs(values["iref"]) < 1e-12
    assert abs(values["idd"]) < 1e-12


def test_model_output_needs_headroom(compiled):
    values = simulate(compiled, "headroom", circuit(1.8, 1.8, 27.0, vload=1.8) + """
.control
op
let iref = i(vload)
echo "iref = $&iref"
.endc""")
    assert abs(values["iref"]) < 1e-12


# Top level of the command benches' decks

def test_top_level_comes_from_the_schematic_over_leaf_netlists(tmp_path):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "varsub.spice").write_text(".include varsub_cores.spice\n.subckt varsub VDD VSS EN IOUT\n"
                                                  "xcores VDD VSS varsub_cores\n.ends varsub\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt varsub_cores vdd vss\n.ends varsub_cores\n")
    top = model.top_level(tmp_path, netlist)
    assert ".subckt varsub VDD VSS EN IOUT" in top
    assert ".include" not in top


def test_top_level_is_left_to_a_drawn_top_cell(tmp_path):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "varsub.spice").write_text(".subckt varsub VDD VSS EN IOUT\n.ends varsub\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt varsub_cores vdd vss\n.ends varsub_cores\n.subckt varsub VDD VSS EN IOUT\n.ends varsub\n")
    assert model.top_level(tmp_path, netlist) == ""
