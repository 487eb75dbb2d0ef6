# Varsub

Varsub is a 10 uA bias current reference for SKY130 chips whose analog blocks
share the 1.8 V rail with standard-cell logic. It subtracts the currents of two
self-biased cores, Iref = N*I1 - M*I2 with N = 4 and M = 2. Core A's resistor is
res_high_po, and core B's is res_high_po with a res_generic_po segment in
series, so the two cores fall with temperature at different rates.
Their sizes are set so that N*I1 and M*I2 fall by the same current with
temperature and rise by nearly the same current with supply, and the
difference stays flat without trimming. The output mirror runs from a filtered
local supply, and its gates are filtered again, so switching logic on the rail
moves the output current very little. The output sources current into a load
held between 0.2 and 1.0 V.

```
 VDD ───────┬─────────────────┬──────────────────────┬──────────────────────┐
            │                 │                      │                      │
 EN ──► varsub_startup     varsub_cores          varsub_subtract        varsub_output
        en_b, kick_a/b ──► core A: I1, R_A        sinks N*I1 from x      1:1 cascoded PMOS
        senses na, nb ◄─── core B: I2, R_B        sources M*I2 into x    mirror on vdd_f,
                           pa na pb nb ─────────►        │               gates behind
                                                         x ◄──────────── R_F and C_F ──► IOUT
                                                   (x carries Iref)
```

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V, shared with logic |
| VSS | supply | ground |
| EN | input | high enables; low clamps every bias, holds the start-up off and turns the output off |
| IOUT | output | Iref, sourced into a load between 0.2 and 1.0 V |

The start-up figures hold with EN at VDD through the supply ramp. If EN is
held low during power-up and raised after the ramp, the output settles later
and misses the start-up row's 20 us at ss_cold. The enable figures are
measured after EN has been low for 20 us with the reference running, and the
supply current with EN low is read in the last 5 us of those 20 us. After a
longer time with EN low the output settles later once EN rises, and after a
power-up with EN low it misses the enable row's 20 us at ss_cold.

The datasheet, written for the designer who uses Varsub, is
[doc/datasheet.rst](doc/datasheet.rst). Its electrical characteristics table
is generated from the CI run of commit e162c5c (`.ci/run` on a clean clone
with an empty HOME and only the system directories on PATH, where all six
configurations ended SIGNOFF PASS), and its plots from that run's folders and
a plots bench run after it.

The circuits are hand-written SPICE subcircuits in `ip/`, one block a file.
The test benches are plain ngspice decks in `benches/`, and the measurements
that a `.meas` cannot make are in `varsub/measure.py` and `varsub/blocks.py`.
`model/varsub_model.va` is the Verilog-A model that a chip can simulate in
place of the transistors; the model bench fits its parameters at each corner
from the block benches and checks it against the transistors over
temperature. The design itself, with each failure met on the way, is described in
`doc/design_notes.rst`, and the review of the plan with the run that covers
each finding in `doc/design_review.rst`.

## Layout

The whole macro is drawn. Each leaf cell has a klayout.db script in `layout/`
that draws its unit devices from the PDK's layers and places them in
common-centroid arrays with dummies, with guard rings and every port on a met3
trunk at one edge. `layout/varsub.py` places the four leaf cells about one
routing channel, varsub_cores above it and varsub_output (mirrored),
varsub_subtract and varsub_startup below it, and joins the ports with met2
tracks and met3 stubs. `make layout` writes `build/gds/CELL.gds` for every
cell, and CI builds them all before sign-off.

| Cell | Size (um) | Area (um2) | Configuration |
|---|---|---|---|
| varsub_cores | 236.72 x 144.47 | 34201 | `signoff/varsub_cores.toml` |
| varsub_subtract | 105.60 x 87.69 | 9259.5 | `signoff/varsub_subtract.toml` |
| varsub_startup | 45.91 x 43.66 | 2004.2 | `signoff/varsub_startup.toml` |
| varsub_output | 172.30 x 160.04 | 27576 | `signoff/varsub_output.toml` |
| varsub (top) | 334.31 x 316.42 | 105782 | `signoff/varsub_top.toml` |

The pins VDD, VSS, EN and IOUT are on met2 at the top cell's left edge.
Each cell has its own configuration of kind analog, which checks DRC (the
PDK's KLayout deck and Magic's full rules), LVS against the schematic, and one
row: core A's current I1 for varsub_cores, the N copy's current over I1 for
varsub_subtract, the start-up's idle current for varsub_startup, the output
mirror's gain for varsub_output, and Iref at tt on the whole extraction for
the top cell. In the CI run of commit e162c5c, each ended SIGNOFF PASS with
zero DRC errors and an LVS match, and the planted layout faults in
varsub_subtract and varsub_startup were caught. The areas are those that
signoff reported (`CELL.area_um2`) in that run; the top cell's is its
bounding box, which the leaf cells fill to 69%.

![varsub](doc/layout_varsub.png)
![varsub_cores](doc/layout_varsub_cores.png)
![varsub_subtract](doc/layout_varsub_subtract.png)
![varsub_startup](doc/layout_varsub_startup.png)
![varsub_output](doc/layout_varsub_output.png)

## Results

The rows of `signoff/varsub.toml` run on the extraction of the whole top cell
(capacitance only), with the real wiring between the blocks, at the five
corners of the specification. The Netlists column says this for each row.
signoff's Status column reads "on the schematic" for the two aggressor rows,
because their bench's buffer bank is made of the PDK's standard cells, which
are simulated from their SPICE netlists. Every row except the sigma row is
for nominal devices, without mismatch. Rows that are not met are listed with
their reason in `signoff/pending`.

<!-- results: begin -->
Figures from the CI run of commit e162c5c (.ci/run on a clean clone, 2026-12-26), `signoff run signoff/varsub.toml`, which ended SIGNOFF PASS. Generated by `python3 -m varsub.results` from that run's table; do not edit by hand.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlists |
|---|---|---|---|---|---|---|---|---|
| Output current at typical, load at 0.2 V and 1.0 V | at least 7.5, at most 12.5 | 9.3803 | uA | tt vload=1.0 | 9.3803 | 9.3818 | met | whole extraction of varsub |
| Output current, load at 0.2 V and 1.0 V | at least 7.5, at most 12.5 | 7.7902 | uA | ff_hot_lowvdd vload=1.0 | 7.7902 | 11.71 | met | whole extraction of varsub |
| Temperature coefficient, box method over -40 to 85 C | at most 400 | 44.96 | ppm/C | ss_cold_highvdd vload=1.0 | 22.801 | 44.96 | met | whole extraction of varsub |
| Temperature coefficient at typical, box method over -40 to 85 C | at most 200 | 22.838 | ppm/C | tt vload=1.0 | 22.801 | 22.838 | met (stretch) | whole extraction of varsub |
| Line regulation, box method over 1.62 to 1.98 V | at most 2 | 0.18922 | %/V | ss_cold_highvdd vload=1.0 | 0.031556 | 0.18922 | met | whole extraction of varsub |
| Supply rejection at 1 MHz | at least 30 | 32.08 | dB | ss_cold_highvdd vload=1.0 | 32.08 | 37.656 | met (stretch) | whole extraction of varsub |
| Peak output deviation under the buffer bank, load at 1.0 V | at most 5 | 1.1598 | % | ff_hot vload=1.0 | 0.45027 | 1.1598 | met on the schematic | whole extraction of varsub |
| Rail ripple at the reference under the buffer bank | at least 90, at most 110 | 99.685 | mV | tt vload=1.0 | 99.685 | 99.685 | met on the schematic | whole extraction of varsub |
| Settling to 1% after the end of a 10 us supply ramp | at most 20 | 16.766 | us | ss_cold | 5.8559 | 16.766 | met | whole extraction of varsub |
| Settling to 1% after the end of a 1 ms supply ramp | at most 20 | 0 | us | tt | 0 | 0 | met | whole extraction of varsub |
| Up and down DC supply sweeps, difference at the corner supply | at most 0.1 | 6.5467e-08 | % | ff_hot_lowvdd | 6.3964e-09 | 6.5467e-08 | met | whole extraction of varsub |
| Output current at the end of the up DC supply sweep | at least 7.5 | 7.7902 | uA | ff_hot_lowvdd | 7.7902 | 11.709 | met | whole extraction of varsub |
| Overshoot after a 1% current step into each core's mirror gate, the larger of the two cores | at most 20 | 2.8476 | % | ff_hot | 0.092704 | 2.8476 | met | whole extraction of varsub |
| Settling to 1% after a 50 mV supply step with 1 ns edges | at most 20 | 0 | us | tt | 0 | 0 | met | whole extraction of varsub |
| Sigma of the output current over its mean, 50 fixed-seed samples | at most 0.05 | 0.026444 |  | tt vload=0.6, sigma/mean of 50 samples | 0.026444 | 0.026444 | met | whole extraction of varsub |
| Supply current, output included, from a settled transient | at most 120 | 63.941 | uA | tt vload=0.6 | 63.941 | 63.941 | met | whole extraction of varsub |
| Verilog-A model against the transistors, output current over -40 to 85 C | at most 2 | 1.2148 | % | ff_hot_lowvdd | 0.41078 | 1.2148 | met | whole extraction of varsub |
| Lowest output current over -40 to 85 C, load at 0.2 V and 1.0 V | at least 7.5 | 7.7515 | uA | ff_hot_lowvdd vload=1.0 | 7.7515 | 11.67 | met | whole extraction of varsub |
| Highest output current over -40 to 85 C, load at 0.2 V and 1.0 V | at most 12.5 | 11.736 | uA | ss_cold_highvdd vload=0.2 | 7.7904 | 11.736 | met | whole extraction of varsub |
| Temperature coefficient, box method over -40 to 85 C, with the cores' curvatures matched | at most 50 | 44.96 | ppm/C | ss_cold_highvdd vload=1.0 | 22.801 | 44.96 | met | whole extraction of varsub |
| Temperature coefficient at typical, box method over -40 to 85 C, with the cores' curvatures matched | at most 25 | 22.838 | ppm/C | tt vload=1.0 | 22.801 | 22.838 | met | whole extraction of varsub |
| Supply slope of core A's current as the N copy mirrors it (na replica), box method over 1.62 to 1.98 V | at most 0.3 | 0.079885 | %/V | ss_cold_highvdd vload=1.0 | 0.059632 | 0.079885 | met | whole extraction of varsub |
| Supply slope of core B's current (nb replica), box method over 1.62 to 1.98 V | at most 0.3 | 0.283 | %/V | ff_hot_lowvdd vload=0.2 | 0.16247 | 0.283 | met | whole extraction of varsub |
| Line regulation, box method over 1.62 to 1.98 V, with the cores' supply slopes cancelled | at most 0.2 | 0.18922 | %/V | ss_cold_highvdd vload=1.0 | 0.031556 | 0.18922 | met | whole extraction of varsub |
| Output current with high-resistance poly at its high limit and generic poly at its low limit | at least 7.5, at most 12.5 | 8.096 | uA | tt | 8.096 | 8.096 | met | whole extraction of varsub |
| Output current with high-resistance poly at its low limit and generic poly at its high limit | at least 7.5, at most 12.5 | 11.26 | uA | tt | 11.26 | 11.26 | met | whole extraction of varsub |
| Output within 1% of its operating point after EN rises with the supply up, load at 1.0 V | at most 20 | 15.669 | us | ff_hot_lowvdd | 10.486 | 15.669 | met | whole extraction of varsub |
| Supply current with EN low, leakage only | at most 1 | 0.010152 | uA | ff_hot | 0.0053963 | 0.010152 | met | whole extraction of varsub |
| Output current of the Verilog-A model, fitted at typical from the block benches, at 27 C and 1.8 V | at least 7.5, at most 12.5 | 9.3647 | uA | tt | 9.3647 | 9.3647 | met | whole extraction of varsub |
<!-- results: end -->

The curves below are made by `make plots` from sweeps at tt on the whole
extraction, run by `signoff sim` on the tree of commit e162c5c after its CI
run. The datasheet has the rest of
the plots.

![Currents against temperature](doc/currents_vs_temperature.png)
![Currents against supply](doc/currents_vs_supply.png)

## Running

You need ngspice, OpenVAF, the sky130A PDK under `$PDK_ROOT`, python3 with
its venv module, the klayout Python module in `$PYTHON_EXE` (default
`/opt/eda/bin/python3`), and the `signoff` command, which is the project's
sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on the pending list.

The Python packages in `requirements.txt` go into a virtual environment under
`build/`, because Debian's python3 refuses `pip install` outside one (PEP 668).
Set it up once from the project's root, then activate it in every new shell:

```
python3 -m venv build/venv
build/venv/bin/python3 -m pip install -r requirements.txt
. build/venv/bin/activate
```

Activating puts `build/venv/bin` first on PATH, so the Makefile and the post
commands of the signoff configurations run its `python3`. If `python3 -m venv`
reports that ensurepip is not available, install Debian's `python3-venv` first.
`.ci/run` does all of this by itself.

| Command | What it runs |
|---|---|
| `make` | the model, then every bench of `signoff/varsub.toml` at tt |
| `make model` | compiles `model/varsub_model.va` with OpenVAF into `build/model/varsub_model.osdi` |
| `make layout` | the GDS of each leaf cell and of the top cell, from its script in `layout/`, into `build/gds/` |
| `make pictures` | the layout pictures in `doc/`, from the GDS |
| `make plots RUN=... RUN_FOLDER=...` | runs the plots bench at tt, then draws the datasheet's plots in `doc/` from it and from the run folder of a whole `signoff run` of `signoff/varsub.toml`, named by `RUN` |
| `make check` | the pytest tests, then the GDS, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make results` | writes the table above from the last `signoff run` |
| `make aggressor-long` | the aggressor bench over seven tau_F at every corner, kept in `doc/aggressor_long.txt` |
| `make mismatch-corners` | the 50-sample mismatch at ss_cold and ff_hot, kept in `doc/mismatch_corners.txt` |
| `make model-spectrum` | the model and the transistors from 10 Hz to 100 MHz of supply ripple at every corner, kept in `doc/model_spectrum.txt` |
| `make extraction-shift` | Iref at tt on the schematics, with each leaf cell alone extracted, and on the whole extraction, kept in `doc/extraction_shift.txt` |
| `.ci/run` | installs what CI uses, with the Python packages in `build/venv`, and runs `make check` |

`make check` is the test command that CI runs. To run one bench at one corner
while you work, use `signoff sim signoff/varsub.toml BENCH --corner tt`.

The aggressor bench is the longest run. It holds the time step to at most
100 ps over 9.6 us (200 ns quiet, then the bank for 4.7 tau_F of the slowest
corner's output filter, 2.0 us, from `tau_f` in the deck), and ngspice
shortens it at each edge. The ten buffers of the bank are one instance with
m=10. In the CI run of commit e162c5c, on the whole extraction, each corner's
ngspice analysis took 256 to 270 s, and the deviation read 0.45 to 1.16%. The same
decks from a `signoff run` on the tree of commit bdd03d1, run again by hand
under `/usr/bin/time` with the five corners side by side, used 266 to 278
CPU-seconds a corner (user and system) and read the same deviations.
`make aggressor-long` runs the bank for seven tau_F (14 us) at every corner
and keeps its record, failures included, in `doc/aggressor_long.txt`. Its
last run, on the whole extraction of the tree of commit bdd03d1, reads
0.45 to 1.16%, the same deviations as the 9.6 us bench within 0.0001
percentage points.
