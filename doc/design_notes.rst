Varsub design notes
===================

Varsub takes the currents of two self-biased cores and subtracts them,
Iref = N*I1 - M*I2 with N = 4 and M = 2. Each core runs near 5 uA at tt. Core A
falls by about 1600 ppm/K and core B by about 3300 ppm/K, so N*I1 (about 18 uA)
and M*I2 (about 8 uA) fall by nearly the same current and Iref stays near 9.6 uA.
The figures in these notes come from ``signoff sim signoff/varsub.toml BENCH
--corner CORNER`` on the schematics of this release, with the bench and corner
named beside each figure.

Cores
-----

Each core is the self-biased cell of section IV of the floating-gate
programmable reference. Two NMOS diodes (m1 at the bottom, m5 above it in its
own p-well) set the gate of m2, whose source drives the resistor, so the
resistor sees V_GS1 + V_GS5 - V_GS2. The diodes run at 0.5 uA per square
(W/L 10 at 5 uA), in weak inversion, for headroom.

No PMOS diode sits above the stack. Both branches have PMOS current sources
(p1, p2), and their gate (pa, pb) is driven from m2's drain through an NMOS
source follower whose sink is a copy of m1. This closes a local loop from m2's
drain through the follower to the PMOS gate. The loop is compensated by a MIM
capacitor from m2's drain to vdd (4 pF in core A, 14 pF in core B, whose gate
also carries the M copy).

The slopes are set by three choices:

* R_A is seven 97.5 um segments of res_high_po, 2 um wide.
* R_B is five 90 um segments of res_high_po and one 100 um segment of
  res_generic_po, so the two resistors are mostly one material and track
  across the sheet corners, while R_B keeps a slightly larger tc1.
* m2 is twice m1 in core A, which adds an overdrive share and flattens it, and
  one eighth of m1 in core B (0.6/0.5 um), so its threshold term dominates.
  The short m2 also gives core B about twice core A's supply slope, which
  cancels in the subtraction.

Start-up and enable
-------------------

A weak PMOS pull-up (three 0.42/20 um devices in series, about 0.26 uA at
1.98 V) charges node s while EN is high. Two NMOS pull-downs in series, gated by
na and nb, discharge it once both cores run. An inverter turns s into kick_n,
which gates two PMOS injectors into the top of each diode stack (kick_a,
kick_b). The zero-current state therefore has no DC solution, and once both
cores run s sits near 10 mV and the injectors are off.

With EN low, pa and pb are pulled to vdd, na and nb to vss, s to vss, the
subtraction's NMOS cascode gate to vss, and the output gates up on the diode
side of R_F.

Subtraction and output
----------------------

Sixteen units of core A's m1 sink N*I1 from x through a wide-swing NMOS
cascode, and eight units of core B's PMOS source M*I2 into x through a PMOS
cascode. The output block mirrors the difference 1:1 into IOUT with a
wide-swing cascoded PMOS mirror on vdd_f, which is filtered from vdd by
1.5 kohm and 20 pF (pole near 5 MHz). The output gates are reached through R_F
(about 123 kohm) and held to vdd_f by C_F (2.5 pF) plus 2.9 pF of gate, so
tau_F is 0.55 to 0.85 us over the corners.

Headroom at ss and -40 C
------------------------

The minimum supply of each branch was estimated by hand from the device table
at ss and -40 C (nfet V_GS 0.66 V and pfet V_SG 1.23 V at 0.5 uA per square),
before sizing, and then read from the headroom bench, which lowers the supply
at ss_cold until each device's V_DS falls below its V_DSsat.

============================  ==========  ======================
Branch                        Hand (V)    headroom, ss_cold (V)
============================  ==========  ======================
p1 over m5 over m1 (core A)   1.42        1.358
p1 over m5 over m1 (core B)   1.42        1.348
m2 over R (core A)            1.14        1.237
Follower sink (core A)        1.33        1.287
N copy and cascode at x       1.48        1.414
M copy                        1.30        1.328
Output copy at 1.0 V          1.23        1.149
Output cascode bias           1.35        1.363
============================  ==========  ======================

The tallest branch is the N copy's cascode at node x, which sits one output
V_SG below vdd_f. Every branch fits 1.57 V (1.62 V less half the ripple) with
at least 150 mV to spare, and the op bench at ss_cold prints a saturation
margin of at least 150 mV on every device group.

Design failures
---------------

Start-up kicked the wrong node
  The first start-up pulled m2's drain low. That only turns the follower off,
  and nothing then pulls the PMOS gate down, so both cores stayed at zero
  current after a 10 us ramp (startup_fast printed no settle_us, 0.0003 uA
  final). The injectors now source current into the top of each diode stack,
  which lifts na and the follower sink and pulls the PMOS gate down.

Start-up kept injecting at high supply
  With W/L 4, L = 1 um pull-downs and two 20 um pull-ups, s rose to 0.75 V at
  1.98 V and the injector fed 0.19 uA into core A. This showed as a 6%/0.36 V
  supply slope of I1 with a larger R_A. The pull-downs are now W/L 5 at
  L = 4 um, with the same threshold as the diodes, and a third pull-up device
  halves the pull-up current.

Core B rang
  With 7 pF at m2's drain, core B's mirror gate overshot 19.4% at tt and 22.5%
  at ss_cold after a 1% current step (loop bench). Doubling the follower's
  current did not help, so the second pole was not at the gate. 14 pF brought
  the overshoot to 8 to 12%.

Output stage slewing at enable
  In the output block's own bench, pulling the cascode gates to vdd_f while
  disabled let x collapse at enable, and the output overshot to 140 uA with an
  ideal sink before settling in 9 us. The cascode gates are now pulled to vss,
  so the cascodes conduct as soon as EN rises. The cascode decoupling was cut
  from 4 pF to 1 pF for the same reason at power-up.

Sheet resistance could not be overridden in a deck
  A ``.param`` for the kit's sheet resistance in a deck changes nothing,
  whether it comes before or after the kit's own definition. The kit defines
  those parameters with a GAUSS term, and a plain test deck showed that
  ngspice then ignores a second definition of the same name.
  The poly-materials bench therefore writes its own copy of the kit's resistor
  parameter file with fixed limits and includes it in place of the corner's.

Supply slope at the ss corners
  Core A's current rises about 2.6%/V with supply and core B's about 4.7%/V.
  The copies add about 1%/V, because the M copy's V_SD rises with supply while
  core B's p2 V_SD falls. Three sizings of core B's m2 were tried, run with the
  line and temp_sweep benches:

  ==================  =========================  ==================================
  m2 of core B        Line regulation (%/V)      Iref over temperature (uA)
  ==================  =========================  ==================================
  1.25/1 um           2.25 at tt                 10.2 to 10.4 at tt
  0.6/0.5 um (kept)   1.90 tt, 2.62 ss_cold      7.57 to 12.43 over all corners
  0.42/0.35 um        0.12 to 1.32 everywhere    7.11 to 12.53, no longer fits
  0.5/0.42 um         0.46 to 1.24 (four)        7.44 to 12.55, no longer fits
  ==================  =========================  ==================================

  A shorter m2 cancels the supply slope but widens the spread of Iref between
  the two crossing corners beyond the 7.5 to 12.5 uA window, which is the main
  function, so 0.6/0.5 um is kept and the line regulation row stays open at the
  ss corners. The next step is to match the M copy's V_SD to core B's p2.

Aggressor run over its CPU budget
  With the bank on for 3.0 us at a uniform 20 ps step, the aggressor run took
  627 CPU-seconds at ss_cold_highvdd in a whole signoff run, against a budget
  of 10 CPU-minutes. A grid of breakpoints every 10 ps in the last 200 ns
  alone, with a longer step before it, was slower: a 0.6 us test run with the
  grid had not finished after 5.7 CPU-minutes, where a 0.4 us run at a uniform
  20 ps step took 56 CPU-seconds. ngspice shortens the step after each
  breakpoint, which is the likely cause. The bank now runs for 2.6 us, three tau_F of the slowest
  corner (0.85 us), and ``signoff sim signoff/varsub.toml aggressor --corner
  ss_cold_highvdd`` took 532 CPU-seconds.
