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

The circuits are hand-written SPICE subcircuits in `ip/`, one block a file.
The test benches are plain ngspice decks in `benches/`, and the measurements
that a `.meas` cannot make are in `varsub/measure.py`. The design itself, with
each failure met on the way, is described in `doc/design_notes.rst`, and the
review of the plan with the run that covers each finding in
`doc/design_review.rst`.

## Results

The figures below are from simulations of the schematics (source: schematic),
with junction areas and estimated wire loads, at the five corners of the
specification. No block is drawn yet, so no figure comes from an extracted
layout. Rows that are not met are listed with their reason in
`signoff/pending`.

<!-- results: begin -->
<!-- results: end -->

The curves below are made by `make plots` from sweeps at tt.

![Currents against temperature](doc/currents_vs_temperature.png)
![Currents against supply](doc/currents_vs_supply.png)

## Running

You need ngspice, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with the
packages in `requirements.txt`, and the `signoff` command, which is the
project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the pending list.

| Command | What it runs |
|---|---|
| `make` | every bench at tt, then the plots |
| `make check` | the pytest tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make results` | writes the table above from the last `signoff run` |
| `make aggressor-long` | the aggressor bench over five tau_F at every corner, kept in `doc/aggressor_long.txt` |
| `.ci/run` | installs what CI uses and runs `make check` |

`make check` is the test command that CI runs. To run one bench at one corner
while you work, use `signoff sim signoff/varsub.toml BENCH --corner tt`.

The aggressor bench is the longest run. It holds the time step to 20 ps over
2.8 us (200 ns quiet, then the bank for three tau_F of the slowest corner's
output filter) and takes about 9 CPU-minutes at each corner.
`make aggressor-long` runs the bank for five tau_F at every corner and keeps
its record, failures included, in `doc/aggressor_long.txt`.
