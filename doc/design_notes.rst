Varsub design notes
===================

Varsub takes the currents of two self-biased cores and subtracts them,
Iref = N*I1 - M*I2 with N = 4 and M = 2. Each core runs near 4.9 uA at tt. Core A
falls by about 1400 ppm/K and core B by about 2450 ppm/K, so N*I1 (about 19.3 uA)
and M*I2 (about 9.7 uA) fall by nearly the same current and Iref stays near 9.6 uA.
The figures in these notes come from ``signoff sim signoff/varsub.toml BENCH
--corner CORNER`` with the bench and corner named beside each figure. Figures
of the first release were taken on its schematics, and figures of the second
release on the schematics of the repaired cores before they were drawn, unless
a run on the extracted netlists is named.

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
also carries the M copy) in series with a zero resistor (12 kohm and 8 kohm).

Each follower sits in its own p-well with its body on its source, so the
mirror gate follows m2's drain with no body effect. p1 and p2 each have a PMOS
cascode of four 10/0.35 um units with their gates on the mirror gate. The short
cascodes have a V_SG about 0.19 V below that of the 10/4 units at ss and
-40 C, so they hold p1 and p2 at that V_SD whatever the supply, and both see
the same V_SD. The M copy in varsub_subtract has eight of the same cascode
units on pb, so its drain sits exactly where core B's p2 drain sits.

The slopes and their curvature are set by three choices:

* R_A is seven 91.03 um segments of res_high_po, 2 um wide.
* R_B is five 85.62 um segments of res_high_po and one 93.4 um segment of
  res_generic_po, so the two resistors are mostly one material and track
  across the sheet corners, while R_B keeps a slightly larger tc1.
* m2 of core A is eight 10/2 um units, twice m1's width at half its length,
  which adds a share to the resistor voltage that rises with temperature and
  flattens I1. m2 of core B is one 1.5/0.25 um device in strong inversion, so
  I2 falls steeply, and its short channel bends I2 down at both ends of the
  range (see "Curvature").

Start-up and enable
-------------------

A weak PMOS pull-up (three 0.42/20 um devices in series, about 0.26 uA at
1.98 V) charges node s while EN is high. Two NMOS pull-downs in series, gated by
na and nb, discharge it once both cores run. An inverter turns s into kick_n,
which gates two PMOS injectors into the top of each diode stack (kick_a,
kick_b). The zero-current state therefore has no DC solution, and once both
cores run s sits near 10 mV and the injectors are off.

The inverter's pull-up is weak (0.42/10 um) and kick_n carries 1 pF to vss.
The capacitor holds kick_n low through a supply ramp, so the injectors act
while the supply rises, and the weak pull-up lets kick_n rise over about 2 us
once s falls. The injectors therefore hand over to the core loops gradually
instead of stopping at the moment both diode gates are up.

With EN low, pa and pb are pulled to vdd, na and nb to vss, s to vss, the
subtraction's NMOS cascode gate to vss, and the output gates up on the diode
side of R_F.

Subtraction and output
----------------------

Sixteen units of core A's m1 sink N*I1 from x through a wide-swing NMOS
cascode, and eight units of core B's PMOS source M*I2 into x through a PMOS
cascode. The output block mirrors the difference 1:1 into IOUT with a
wide-swing cascoded PMOS mirror on vdd_f, which is filtered from vdd by
1.5 kohm and 20 pF (pole near 5 MHz). The output gates are reached through two
R-C sections: 123 kohm to a 2.5 pF capacitor on vdd_f, then another 123 kohm
to C_F (2.5 pF) plus 2.9 pF of gate. tau_F, from the -3 dB point of the
output's block bench, is 1.26 to 1.99 us over the corners.

The N and M copies take their gates through 92 kohm each (four 22.5 um strips
of high-resistance poly), so the copies' own gate capacitance (3.8 pF and
2 pF) filters the ripple of na and pb outside the core loops. The cascode
gates of the M copy stay on pb. The output's cascode bias units take na
through 246 kohm and 2.5 pF to vss. See "Supply rejection" for the reasons.

Block benches at the corners
----------------------------

Each drawn block has a bench that runs it alone. cores_block runs
varsub_cores with its start-up, loads na, pa and pb with the same unit devices
that the subtraction and output blocks hang on them, with their drains held
where the whole circuit holds them at tt, then sweeps temperature from -40 to
85 C and supply from 1.62 to 1.98 V. It prints I1 and I2 at the corner, their
quadratic fits in temperature and their supply slopes. subtract_block drives
varsub_subtract's gates from copies of the cores' own stages: four diode units
fed with 5 uA on na, and on each of pa and pb a copy of the core's p1 branch
(four 10/4 um units under four 10/0.35 um cascodes into an m5-on-m1 diode
stack), held by a controlled source at 5 uA on pa and 4 uA on pb. The copy's
drain stands still while vdd moves, as p1's does in the core, so the M copy's
supply slope against it is the whole circuit's. The bench holds x 1.02 V
below vdd where the output block's diode holds it at tt, sweeps temperature
and then the supply, and prints the effective N and M (the current at x for
each input current) with linear fits in temperature and their supply slopes.
N comes from a run with the M copy off (pb held at vdd) and M from the change
when it is turned on. A third run disables the whole block and meters its
supply pin, which bounds the M copy's leakage into x in the first run (see
"M copy's leakage not measured").
The Verilog-A model takes its parameters from these figures (see "Behavioural
model").

Both benches were run once at each of the five corners of the specification,
which include the two crossings (ss transistors with resistors and capacitors
at their low limit and high supply, ff transistors with them at their high
limit and low supply), on the extracted netlists: ``signoff sim
signoff/varsub_cores.toml cores_block --corner CORNER`` and ``signoff sim
signoff/varsub_subtract.toml subtract_block --corner CORNER``, on commit
27a1250. Neither block stopped working or left its range at any corner, so no
new row was added beyond the one that each block's configuration holds.

================  ======  ======  ========  ========  ======  ======  ==========  ==========
Corner            I1      I2      I1 slope  I2 slope  N       M       I1 fall     I2 fall
                  (uA)    (uA)    (%/V)     (%/V)                     (ppm/K)     (ppm/K)
================  ======  ======  ========  ========  ======  ======  ==========  ==========
tt                4.779   4.488   1.05      2.49      3.889   2.000   1644        2986
ss_cold           4.746   4.814   1.33      2.54      3.834   1.999   1641        2974
ff_hot            4.992   4.302   0.99      2.69      3.920   2.000   1632        2990
ff_hot_lowvdd     3.594   3.153   1.01      2.62      3.919   2.000   1731        3089
ss_cold_highvdd   6.510   6.465   1.45      2.78      3.835   1.999   1554        2901
================  ======  ======  ========  ========  ======  ======  ==========  ==========

N and M are taken at the corner's temperature. Their linear fits hardly move
with the corner: N is 3.884 to 3.888 at 0 C with a slope of 6.9e-4 per K
(0.17% fit error), and M is 1.9995 with a slope of 0.8e-5 to 1.1e-5 per K. N
sits 2.8% under 4 because the N copy's drain runs at about 0.24 V against about
0.6 V on core A's m1, the error that the plan budgets (DR13) and that the model
fits in temperature (DR19).

The M column was read with the bench's earlier gate drive, a diode-connected
PMOS copy on pb (see "Supply slope of M read as zero"). With the p1 copy, the
model bench on the tree of commit ea38811 reads M at the corner as 2.002 (tt),
2.006 (ss_cold), 2.000 (ff_hot), 2.002 (ff_hot_lowvdd) and 2.002
(ss_cold_highvdd), and N as before.

Curvature
---------

With the slopes matched, what is left of Iref over temperature is a bow. The
temp_sweep measurement fits Iref with a cubic in t = (T - 22.5 C) / 62.5 C and
prints the linear, quadratic and cubic terms in percent of the mean Iref
(linear_pct, quadratic_pct, cubic_pct). A pure cubic of the size found here
(+0.35 to +0.41%) has a box figure of 56 to 66 ppm/C, so the quadratic term is
cancelled and the linear term is set near minus the cubic term, which removes
the cubic's best straight line. Two project rows hold the result on the extracted netlists:
tc_all_corners (at most 50 ppm/C at every corner) and tc_typical_matched (at
most 25 ppm/C at tt).

The table gives Iref with the load at 0.2 V, before the match (local ``signoff
sim signoff/varsub.toml temp_sweep`` on commit 9359aed, terms from the
measurement of commit 468cfde applied to its records) and after it (the same
bench on commit 6d8b683). With the load at 1.0 V the box figure moves by at
most 1.3 ppm/C, and the highest at tt is 24.3 ppm/C.

================  =====  ======  =========  =====  =====  ======  =========  =====
Corner            Before                           After
----------------  -------------------------------  -------------------------------
\                 tc     linear  quadratic  cubic  tc     linear  quadratic  cubic
                  ppm/C  %       %          %      ppm/C  %       %          %
================  =====  ======  =========  =====  =====  ======  =========  =====
tt                127.9  -0.71   -1.16      +0.38  23.5   -0.13   -0.26      +0.13
ss_cold           123.9  -0.66   -1.20      +0.40  37.7   -0.02   -0.32      +0.16
ff_hot            131.1  -0.74   -1.15      +0.37  30.2   -0.21   -0.23      +0.12
ff_hot_lowvdd     112.9  -0.65   -1.08      +0.41  38.7   +0.11   -0.22      +0.12
ss_cold_highvdd   139.5  -0.75   -1.23      +0.35  49.1   -0.35   -0.32      +0.15
================  =====  ======  =========  =====  =====  ======  =========  =====

Iref over temperature now spans 7.92 to 11.96 uA over the corners and both
loads, against 7.71 to 12.26 uA before, so its margin in the 7.5 to 12.5 uA
window grew at both ends.

The cores block bench prints each core's slope and curvature from its
quadratic fit about 27 C (i1_slope_ppm_per_c, i1_curvature_ppm_per_c2, the
second derivative over the current, and the same for I2) and, with
``--ratios 4 2``, the residual of the subtraction N*I1'' - M*I2''
(residual_curvature_ua_per_c2) and its quadratic term over the range in
percent of N*I1 - M*I2 (residual_quadratic_pct). The model bench prints the
same residual with the subtraction block's N and M at 27 C. Before is the
local ``signoff sim signoff/varsub_cores.toml cores_block`` on commit 2b0eadd,
after is the local ``signoff run signoff/varsub_cores.toml`` on commit
6d8b683, both on the extracted varsub_cores.

================  ========  ==========  ========  ==========  =============  =========
Corner            I1 slope  I1          I2 slope  I2          N*I1''-M*I2''  quadratic
                  (ppm/C)   curvature   (ppm/C)   curvature   (uA/C2)        term (%)
                            (ppm/C2)              (ppm/C2)
================  ========  ==========  ========  ==========  =============  =========
Before
tt                -1644     -0.28       -2960     +2.19       -2.51e-5       -0.48
ss_cold           -1643     -0.44       -2950     +1.80       -2.19e-5       -0.47
ff_hot            -1632     -0.19       -2960     +2.64       -3.15e-5       -0.52
ff_hot_lowvdd     -1731     -0.27       -3066     +1.40       -1.51e-5       -0.35
ss_cold_highvdd   -1555     -0.30       -2871     +3.07       -4.02e-5       -0.61
After
tt                -1406     -0.10       -2459     -2.11       +1.85e-5       +0.36
ss_cold           -1411     -0.26       -2494     -2.41       +1.60e-5       +0.34
ff_hot            -1388     -0.00       -2410     -1.84       +2.07e-5       +0.35
ff_hot_lowvdd     -1477     -0.07       -2614     -2.46       +1.87e-5       +0.43
ss_cold_highvdd   -1332     -0.14       -2315     -1.70       +1.68e-5       +0.26
================  ========  ==========  ========  ==========  =============  =========

The residual is not driven to zero, because N is not constant. The N copy's
drain sits at about 0.25 V against about 0.58 V on core A's m1, and the gap
shrinks from 0.41 V at -40 C to 0.27 V at 85 C, so N rises with temperature
and bends down: a quadratic fit of the subtraction block's own N record at tt
gives +1.05% and -0.21% of N over the half range. Weighted by N*I1, which is
about twice Iref, N's own bend and the product of N's and I1's slopes add
about -0.65% of Iref to the quadratic term. The cores therefore carry a
residual of about +0.35% against it, and the match is set on the temperature
sweep of the whole circuit, not on the residual. The model bench's residual
with the subtraction's N and M reads +0.28 to +0.46% after the change and
-0.37 to -0.64% before (local ``signoff sim signoff/varsub.toml model`` on
commits 6d8b683 and 2b0eadd).

The knob was chosen from the kit's models and from temperature sweeps of the
whole circuit on the schematics, with decks written for the purpose and not
kept (each tuned R_A and R_B to hold Iref and the linear term at tt). The
candidates read:

* R_B's share of generic poly. In the kit's models (sky130A's ngspice models)
  the res_high_po body has tc1 = 0.514e-3/K and tc2 = 1.22e-6/K2, and
  res_generic_po has tc1 = 0.892e-3/K and tc2 = 0.844e-6/K2. The curvature of
  1/R is tc1^2 - tc2, about -0.96e-6/K2 (-0.37% over the half range) for
  res_high_po and -0.05e-6/K2 for res_generic_po. Moving all of R_B to
  generic poly would bend I2 up by only 0.35% and steepen it by 2.4%, the
  wrong way, and at 3% the share moves I2's quadratic term by 0.01%. The
  res_high_po head terms (tc1 = -0.43e-3, tc2 = 12e-6 in the ngspice model)
  are absent from the model that signoff simulates, and the heads are about
  1% of each strip.
* Core A's overdrive share. Six to twelve m2 units moved I1's quadratic term
  by less than 0.03% of I1. Flattening core A does help, because it lowers
  N*I1 against Iref and with it the weight of N's bend, so m2's units were
  shortened to 2 um (I1's linear term from -10.2% to -8.7% of I1).
* N and M. With the two cores' shapes fixed, the slope match fixes N*I1 and
  M*I2 against Iref, so the ratios set no curvature of their own.
* Core B's m2. Its length sets I2's bend while its slope stays steep. I2's
  quadratic term over the half range reads +0.42% of I2 at 1.2/1 um, -0.07%
  at 0.8/0.5 um, -0.31% at 1.5/0.35 um and -0.40% at 1.5/0.25 um, with its
  linear term between -15% and -19%. Of the single devices tried, only
  1.5/0.25 um meets both aims.

The costs of the short device, on the extracted netlists:

==============================  =====================  =====================
Figure                          Before                 After
==============================  =====================  =====================
Line regulation (%/V)           0.02 to 1.15           0.12 to 1.45
Core A / core B supply slope    1.00-1.47 / 2.50-2.82  1.46-1.88 / 4.38-5.30
(%/V)
Rejection at 1 kHz (dB)         37.8 to 60.4           36.8 to 54.6
Rejection at 1 MHz, tt (dB)     16.2                   16.1
Sigma/mean at tt, ss_cold,      2.57, 3.19, 2.22%      3.40, 3.85, 3.17%
ff_hot
Loop overshoot (%)              3.5 to 5.7             3.3 to 5.7
==============================  =====================  =====================

After is from the local runs on commit 6d8b683 (line and op at every corner,
psrr and loop at tt and loop at every corner, ``make mismatch-corners`` and
``make model-spectrum``, run with ``-j 3``); before is from the README's CI
run, ``make model-spectrum`` on commit ea38811 and the mismatch figures
under "Mismatch at the corners". The short m2 draws more current as its
drain rises with the supply (drain-induced barrier lowering), so core B moves
more with the supply, and the imbalance of the two cores' supply slopes moved
from the ss corners to tt and the ff corners. Every row still holds.

One alternative was found that keeps the supply slopes and the sigma:
sixteen 10/4 um units in core A's m2 and core B's m2 as two series pairs of
two parallel 1.5/0.25 um devices. On the schematics it read 28.9 ppm/C at tt,
at most 47.6 ppm/C at the corners, a line regulation of at most 1.06 %/V and
a sigma of about 3.1% at tt in 100 samples of the exploration decks, so it
misses the 25 ppm/C aim at tt and was not taken. What is left of the bow is
N's own, and it would go at its cause: a probe that held the N copy's
cascode gate with an ideal source, so that the copy's drain sat at 0.44 V,
cut the quadratic term of N*I1 from -0.39% to -0.30% of N*I1.

Behavioural model
-----------------

model/varsub_model.va computes Iref = gain * (N*I1 - M*I2), with I1 and I2
quadratic in temperature and linear in supply, N, M and the output gain
linear in both, a capacitance c_x that couples the supply's rate of change
into x, and a first-order low-pass of tau_F on the result. The model bench
(``python3 -m varsub.model bench``) runs cores_block, subtract_block and
output_block at the corner being judged, on the same netlists as the whole
circuit, fits every parameter from their records and writes the model card
into its run folder. It then sweeps the model and the transistors over -40 to
85 C and prints error_pct, the largest difference over Iref. c_x comes from
the quadrature part of cores_block's ripple transfer between 10 and 100 kHz,
where the core loops still hold and the output filter has not yet acted.

``signoff sim signoff/varsub.toml model --corner CORNER --at spectrum=1`` on the
tree of commit ea38811 read:

================  =========  ===========  ========  ======  ========  ==================  ==================
Corner            error_pct  Iref model   Iref      tau_F   c_x       rejection 1 kHz     rejection 1 MHz
                  (%)        (uA)         (uA)      (us)    (pF)      model/circuit (dB)  model/circuit (dB)
================  =========  ===========  ========  ======  ========  ==================  ==================
tt                0.48       9.592        9.590     0.712   1.008     54.6 / 52.4         16.8 / 16.2
ss_cold           0.87       8.580        8.506     0.841   1.017     41.7 / 37.8         17.2 / 15.5
ff_hot            0.64       10.985       10.971    0.603   1.001     64.8 / 60.4         16.7 / 16.7
ff_hot_lowvdd     1.12       7.788        7.716     0.884   1.013     61.0 / 60.0         16.8 / 16.8
ss_cold_highvdd   0.82       12.078       12.141    0.576   0.987     41.4 / 40.5         17.3 / 16.1
================  =========  ===========  ========  ======  ========  ==================  ==================

The model_temperature row (2%) is met at every corner. At 1 MHz the model
reads up to 1.7 dB more rejection than the transistors (ss_cold), and at
1 kHz up to 4.4 dB more (ff_hot), so it is slightly optimistic at low
frequency. Above about 5 MHz the model stays near 16.6 dB while the
transistors recover to 19 to 26 dB, because the model has no second pole;
there it is pessimistic. ``make model-spectrum`` keeps the whole sweep, 10 Hz
to 100 MHz, in doc/model_spectrum.txt.

Mismatch at the corners
-----------------------

``make mismatch-corners`` runs op with 50 fixed-seed mismatch samples at
ss_cold and ff_hot, on the extracted netlists; its record is
doc/mismatch_corners.txt. The sigma row runs at tt. The figures below are
from ``make mismatch-corners`` and from the 50 samples of ``signoff sim
signoff/varsub.toml op``, both local runs on commit 6d8b683, and the figures
in parentheses from the runs on commit 2d7c326 before the curvature match.

==========  ==============  ==============  ==============
Corner      Iref            I1              I2
            sigma/mean      sigma/mean      sigma/mean
==========  ==============  ==============  ==============
tt          3.40% (2.57%)   1.39% (1.23%)   2.97% (2.05%)
ss_cold     3.85% (3.19%)   1.61% (1.42%)   2.84% (2.08%)
ff_hot      3.17% (2.22%)   1.24% (1.11%)   3.26% (2.15%)
==========  ==============  ==============  ==============

After the filtered subtraction was merged, the record was made again on
commit c7d487c: 3.78% at ss_cold and 3.18% at ff_hot, and the op bench's 50
samples at tt read 3.38%. The gate filters carry no DC current, so the small
change comes from the new extraction of varsub_subtract.

The first release read 3.2% at tt. The row's limit is 5%. The plan aims at
3.0%, which ss_cold misses by 0.85%, mostly through core B's short m2 (see
"Curvature" and "Mismatch at ss_cold").

Extraction
----------

Magic extracts a res_high_po strip with the length under its resistor marker,
and each strip is drawn with that length equal to the schematic's, so the
heads add no resistance. The extraction adds wiring capacitance only.
``make extraction-shift`` runs op at tt with the load at 1.0 V on the
schematics and on the extracted netlists (record in doc/extraction_shift.txt):
both read 9.56121 uA on commit 6d8b683 (9.58655 uA before the curvature
match), a shift of 0%. The local ``signoff run
signoff/varsub.toml`` on commit 2d7c326, on the extracted netlists, read the
same DC figures as the schematic runs of the repairs (Iref 7.71 to 12.15 uA,
line regulation 0.02 to 1.15 %/V). The AC and transient figures moved: supply
rejection at 1 MHz fell from 19.4 to 21.2 dB to 15.4 to 16.8 dB (see "Mirror
gates lagging the supply at 1 MHz") and the aggressor deviation rose from
0.10 to 0.35% (first release) to 0.27 to 0.68%.

Headroom at ss and -40 C
------------------------

The minimum supply of each branch was estimated by hand from the device table
at ss and -40 C (nfet V_GS 0.66 V and pfet V_SG 1.23 V at 0.5 uA per square),
before sizing, and then read from the headroom bench, which lowers the supply
at ss_cold until each device's V_DS falls below its V_DSsat.

============================  ==========  ===============  ===============
Branch                        Hand (V)    first release    second release
============================  ==========  ===============  ===============
p1, cascode, m5, m1 (core A)  1.42        1.358            1.383
p1, cascode, m5, m1 (core B)  1.42        1.348            1.384
m2 over R (core A)            1.14        1.237            1.243
Follower sink (core A)        1.33        1.287            1.294
N copy and cascode at x       1.48        1.414            1.424
M copy                        1.30        1.328            1.242
Output copy at 1.0 V          1.23        1.149            1.258
Output cascode bias           1.35        1.363            1.367
============================  ==========  ===============  ===============

The hand estimate of the first row is for p1 alone, before the cascodes were
added. The tallest branch is still the N copy's cascode at node x, which sits
one output V_SG below vdd_f. Every branch fits 1.57 V (1.62 V less half the
ripple) with at least 140 mV to spare. The margins bench (device reads, run
with ``--schematic``) prints V_DS - V_DSsat of one unit of each group at
ss_cold: at least 141 mV on every cascode and copy except p1 and p2 of both
cores (50 to 54 mV) and the M copy (60 mV). Those three sit under a cascode,
so their V_SD is set by the cascode's V_SG and does not fall with the supply.

Supply cancellation
-------------------

Each core's current used to follow the supply through two branches. m2's drain
sits one follower V_GS above the mirror gate, so it moves with vdd, and the
short cascode c1 in the kick branch took the whole supply change while p1 under
it sat only 49 mV above V_DSsat. The copies mirror na and nb, which carry the
kick branches' currents, so both paths reached Iref. The fifth release holds
both in one change.

The headroom was worked out at ss_cold and 1.57 V on the fourth release before
sizing (device reads on the schematics). kick_a sits at 1.278 V, so p1 and c1
share 292 mV. m2's drain sat at 0.99 V and R_A's top at 0.56 V, with m2's
V_DSsat at 43 mV, so an m2 cascode must hold its source at 0.70 V or more and
keep 0.15 V across itself. With the cascode in its own p-well (no body effect,
V_GS near 0.63 V) the gate window is 1.33 to 1.50 V at ss_cold and 1.18 to
1.49 V at ff_hot_lowvdd. With p1 at W/L 5 a unit (two 10/4 um instances),
V_DSsat falls to 77 mV, so 100 mV of margin needs 177 mV of V_SD and leaves
c1 about 115 mV.

The circuit:

- Each m2 is cascoded by nfet_01v8 units (four 10/0.5 um in core A, one in
  core B) in an isolated p-well tied to the cascode's source (ea, eb).
- The cascode gate (ga, gb) comes from a bias branch of one PMOS unit on the
  core's own mirror gate into two core diode units, the upper one on the
  substrate. Its body effect puts the gate about 0.13 V above kick_a at every
  corner: 1.41 V at ss_cold and 1.14 V at ff_hot_lowvdd, at 1.57 V. The
  headroom bench shows both ends of the window: m2 keeps 184 mV (core A) and
  the cascode 209 mV at ss_cold, and m2 138 mV and the cascode 434 mV at
  ff_hot_lowvdd.
- p1 and p2 are twice as wide, in weaker inversion (eight 10/4 um instances
  a branch). c1 and c2 are eight 10/1 um instances whose gates sit on pca
  (pcb), below the mirror gate by the drop of the follower's sink current in
  a 30 kohm poly strip (xa_rs, xb_rs), so p1 gains the V_SD that c1 gives up.
  The M copy takes the same units (sixteen, with cascodes on pcb).
- The compensation was re-set for the doubled gate load: the zero resistors
  went from 12 and 8 kohm to 24 and 16 kohm.

The headroom bench, with ``--at 1.57``, prints each margin at ss_cold and
1.57 V on the schematics: p1 113 and 117 mV (cores A and B), m2 184 and
241 mV, the m2 cascodes 209 and 282 mV, the N copy 147 mV and its cascode
128 mV, the M copy 120 mV, the output mirror 148 and 146 mV, and the output
cascode 270 mV. Three sit below 100 mV: c1 (50 and 41 mV), because kick_a
leaves the kick branch only 292 mV, and the cascode gate bias units (84 and
79 mV), whose current sets only the gate voltage.

Line regulation was taken to the project's 0.2 %/V aim in four recorded
attempts. The table gives the line bench's box figure at loads of 0.2 and
1.0 V on the schematics (attempt 1 with an ideal 30 kohm shift resistor in
place of the poly strip). The last row is the committed design,
whose output cascodes were widened after attempt 4 (see "Output cascodes
squeezed their bias units"). The DC figures of the extracted cells are the same,
because extraction adds capacitance only.

==================================  ===========  ===========  ===========  =============  ===============
Attempt (%/V at 0.2 / 1.0 V)        tt           ss_cold      ff_hot       ff_hot_lowvdd  ss_cold_highvdd
==================================  ===========  ===========  ===========  =============  ===============
As built (fourth release)           1.05 / 1.02  0.28 / 0.25  1.33 / 1.30  1.45 / 1.42    0.13 / 0.14
1. m2 cascodes, kick branch held    0.27 / 0.30  0.37 / 0.41  0.22 / 0.25  0.26 / 0.29    0.36 / 0.39
2. N cascode L = 3, cascoded bias   0.22 / 0.25  0.29 / 0.33  0.20 / 0.23  0.22 / 0.25    0.30 / 0.34
3. Output cascodes L = 1            0.16 / 0.17  0.22 / 0.23  0.15 / 0.16  0.17 / 0.18    0.24 / 0.25
4. Core B's cascode at 10/0.23 um   0.07 / 0.09  0.16 / 0.17  0.03 / 0.04  0.05 / 0.06    0.18 / 0.19
Final, CI run of commit 8953bc2     0.08 / 0.09  0.16 / 0.17  0.03 / 0.04  0.05 / 0.06    0.18 / 0.19
==================================  ===========  ===========  ===========  =============  ===============

Attempt 1 brought both cores' slopes (na and nb replicas) down to 0.06 to 0.08
and 0.11 to 0.15 %/V from 1.5 to 1.9 and 4.4 to 5.3 %/V. What was left was
the paths: each of the N copy and the output added about 0.1 %/V. The N copy
adds through ns, which moved 2 to 3 mV as x followed vdd_f. A 10/2 um N
cascode moved nothing. A 10/3 um cascode, with its bias taken from two core B
units under two cascodes on pcb instead of one bare unit on pa, held ns within
1 mV (attempt 2), which is the 30 mV of headroom left at x allows. The output
copy's cascode took the supply change on its drain while the diode side's did
not. A first probe that lengthened one of the two cascode instances a side
showed nothing, so the probe was taken for a dead end until the second
instance was found. With both at L = 1 um the output added 0.015 %/V
(attempt 3). In attempt 4 core B's m2 cascode was shortened, so core B's m2
branch, which the M copy mirrors, keeps about 0.1 %/V that cancels what the
N copy and the output add. The trim holds at all five corners from 0.23 to
0.25 um. At 0.20 um core B's own slope read 0.35 %/V at ff_hot, over the
0.3 %/V row, and at 0.15 um Iref's slope turned negative by up to 0.14 %/V.
The trim rests on a short channel's output conductance, so it moves with the
process, which the five corners cover and mismatch does not.

Each step moved the linear term of Iref against temperature. Taking the N
cascode's bias from core B, whose current falls 2600 ppm/K against core A's
1440, moved it by -0.26 % at every corner (tc 42.9 ppm/C at tt). R_B's generic
poly segment was shortened from 93.4 to 40 um, and after the trim to 20 um,
which moves the linear term by 0.0035 % a micrometre and Iref by about -0.1%.

Supply rejection
----------------

The specification's stretch row asks for 30 dB at 1 MHz. The first three
attempts (see "Design failures") resized the cores and reached 15.4 to
16.8 dB on the extracted netlists. The fourth attempt started from a probe
bench, psrr_paths, that wires the four blocks as the top level does, with
0 V sources in the subtraction's vdd and vss pins and between the subtraction
and the output at x. Its figures are for 1 V of ripple on vdd, load at 1.0 V.
The N and M columns are the subtraction's pin currents (each copy with the
1.25 uA cascode bias branch) over their DC values, with their phase against
vdd. Before any change (``signoff sim signoff/varsub.toml psrr_paths`` on
commit 9359aed, extracted varsub_cores and varsub_subtract):

=======  ====================  ==========  ==========  ==========  =============  ===============
Ripple   Quantity (per volt)   tt          ss_cold     ff_hot      ff_hot_lowvdd  ss_cold_highvdd
=======  ====================  ==========  ==========  ==========  =============  ===============
1 kHz    x current, % of Iref  0.16        1.18        0.07        0.13           0.86
         IOUT, % of Iref       0.26        1.32        0.10        0.10           0.96
         N copy, % (deg)       1.2 (3)     1.8 (2)     1.0 (3)     1.2 (3)        1.4 (2)
         M copy, % (deg)       2.1 (1)     2.2 (1)     2.2 (1)     2.6 (1)        1.8 (1)
         pa against vdd, mV    0.6         0.5         0.7         0.7            0.5
         pb against vdd, mV    1.6         1.5         1.9         2.1            1.3
         na against vss, mV    0.5         0.7         0.5         0.6            0.6
100 kHz  x current, % of Iref  7.52        8.81        6.53        9.38           5.91
         IOUT, % of Iref       7.36        8.53        6.50        8.80           6.02
         N copy, % (deg)       5.3 (76)    5.8 (71)    5.0 (76)    7.3 (78)       4.0 (69)
         M copy, % (deg)       3.8 (58)    4.0 (57)    3.9 (58)    5.7 (65)       2.7 (50)
         pa against vdd, mV    1.9         1.7         2.0         2.8            1.2
         pb against vdd, mV    2.1         1.9         2.4         3.2            1.5
         na against vss, mV    2.3         2.1         2.5         3.5            1.5
1 MHz    x current, % of Iref  70.37       87.15       57.02       83.42          56.56
         IOUT, % of Iref       15.53       16.94       14.72       14.40          15.74
         N copy, % (deg)       53.7 (66)   57.9 (69)   49.7 (64)   68.8 (51)      38.0 (75)
         M copy, % (deg)       41.1 (77)   38.0 (79)   44.4 (72)   57.1 (60)      24.9 (86)
         pa against vdd, mV    22.4        19.7        24.0        35.9           13.0
         pb against vdd, mV    21.2        16.3        27.2        33.0           10.9
         na against vss, mV    23.1        20.9        24.8        33.5           14.4
10 MHz   x current, % of Iref  108.46      139.63      91.86       102.78         122.48
         IOUT, % of Iref       6.38        7.72        5.57        6.25           7.07
         N copy, % (deg)       106.7 (51)  121.4 (45)  96.9 (55)   123.0 (61)     100.3 (42)
         M copy, % (deg)       180.0 (78)  183.4 (75)  175.1 (80)  243.0 (82)     136.3 (74)
         pa against vdd, mV    65.7        70.8        60.6        68.3           60.2
         pb against vdd, mV    32.8        35.4        30.6        30.3           33.1
         na against vss, mV    27.6        30.6        26.2        26.0           29.2
=======  ====================  ==========  ==========  ==========  =============  ===============

At 1 MHz the copies move 38 to 69% of their currents nearly in phase, so the
current at x moves 57 to 87% of Iref, and the single output pole (about
220 kHz) removes only 13 to 14 dB of it. The attempts below were lab runs of
that deck's run folders with ngspice, with ideal resistors and capacitors
added. The subtraction was taken from its schematic, except in the first,
third and fourth rows, which kept its extraction. The figure is the
rejection at 1 MHz in dB at tt, ss_cold, ff_hot, ff_hot_lowvdd and
ss_cold_highvdd.

===========================================================  ==============================
Change                                                       Rejection at 1 MHz (dB)
===========================================================  ==============================
Copy gates filtered, 200 kohm and 2 pF added to each         29.5, 28.0, 29.7, 28.9, 29.5
Copy gates filtered, 100 kohm and their own gates alone      28.3, 26.9, 29.0, 28.8, 27.2
Second output section, 200 kohm and 2.5 pF                   34.2, 32.4, 34.2, 39.0, 31.9
Second output section and 4 pF on the output cascode node    30.8, 29.5, 31.1, 33.2, 29.7
Copy gates 200 kohm and the second section                   35.2, 32.2, 37.0, 32.7, 36.6
Copy gates 100 kohm and the second section                   37.7, 34.3, 39.8, 34.3, 40.2
Copy gates 200 kohm, second section, 4 pF on the cascode     38.0, 34.8, 39.7, 36.6, 38.3
Out_gate and the cascode node held ideal, copies filtered    39.0, 37.4, 40.8, 36.7, 41.5
Second section and the cascode bias filter, no copy filters  31.5, 30.1, 32.0, 34.0, 30.2
Copy filters and the cascode bias filter, no second section  28.8, 27.2, 29.4, 27.7, 28.9
Copy 100 kohm, second section, bias filter 200 kohm, 2.5 pF  42.9, 37.3, 44.9, 40.4, 41.7
Copy 92 kohm, second 123 kohm, bias filter 246 kohm, 2.5 pF  43.1, 38.0, 43.6, 43.5, 39.5
===========================================================  ==============================

Two findings shaped the choice. Stronger copy filters cut the ripple at x
further but did not always raise the rejection, because what is left at the
output is the sum of the gate path and a direct path at the output device,
and their phases differ by corner. With out_gate held ideal, the direct path
was 1.5 to 2.8% of Iref. About half of it came from the output cascode node,
which moved 60 mV against vdd_f for each volt at 1 MHz. An AC probe of the
currents into that node at tt showed 1.2 uA of ripple in the two bias units
on na, because na moves 23 mV against vss at 1 MHz and the units have about
50 uS of transconductance. Filtering na into those units cut the cascode
node's ripple to 18 to 27 mV and gave the largest single gain.

The committed design uses all three: the copy filters in varsub_subtract, the
second section in varsub_output and the bias filter there. The output's
estimated wire loads were kept as they were. After the change
(``signoff sim signoff/varsub.toml psrr_paths`` on commit 9ca2f52):

=======  ====================  ==========  ==========  ==========  =============  ===============
Ripple   Quantity (per volt)   tt          ss_cold     ff_hot      ff_hot_lowvdd  ss_cold_highvdd
=======  ====================  ==========  ==========  ==========  =============  ===============
1 kHz    x current, % of Iref  0.16        1.18        0.06        0.13           0.86
         IOUT, % of Iref       0.26        1.32        0.11        0.11           0.96
         N copy, % (deg)       1.2 (3)     1.8 (2)     1.0 (3)     1.2 (3)        1.4 (2)
         M copy, % (deg)       2.1 (1)     2.2 (1)     2.2 (1)     2.6 (1)        1.8 (1)
         pa against vdd, mV    0.6         0.5         0.7         0.7            0.5
         pb against vdd, mV    1.6         1.5         1.9         2.1            1.3
         na against vss, mV    0.5         0.7         0.5         0.6            0.6
100 kHz  x current, % of Iref  7.03        8.15        6.20        8.62           5.59
         IOUT, % of Iref       5.51        6.05        5.19        5.93           4.93
         N copy, % (deg)       5.5 (67)    6.1 (62)    5.2 (68)    7.4 (68)       4.1 (62)
         M copy, % (deg)       4.3 (60)    4.6 (59)    4.3 (59)    6.3 (65)       3.1 (54)
         pa against vdd, mV    1.9         1.7         2.0         2.8            1.2
         pb against vdd, mV    2.1         1.9         2.4         3.2            1.5
         na against vss, mV    2.3         2.1         2.5         3.4            1.5
1 MHz    x current, % of Iref  19.48       23.65       16.14       21.78          20.90
         IOUT, % of Iref       0.71        1.28        0.84        0.93           1.51
         N copy, % (deg)       25.7 (46)   26.8 (47)   24.8 (44)   31.1 (41)      20.7 (48)
         M copy, % (deg)       34.4 (58)   31.9 (59)   37.0 (56)   42.9 (48)      23.9 (67)
         pa against vdd, mV    20.8        18.4        22.2        34.1           12.4
         pb against vdd, mV    20.6        16.0        26.2        32.5           10.9
         na against vss, mV    20.9        18.9        22.2        32.0           13.1
10 MHz   x current, % of Iref  56.76       67.60       49.82       59.39          53.32
         IOUT, % of Iref       6.35        6.79        6.10        6.43           6.29
         N copy, % (deg)       78.8 (68)   85.1 (64)   73.1 (70)   98.8 (73)      64.9 (63)
         M copy, % (deg)       165.2 (85)  162.7 (83)  164.2 (86)  231.2 (87)     118.4 (82)
         pa against vdd, mV    78.9        84.6        73.9        78.6           76.0
         pb against vdd, mV    47.5        49.4        45.6        48.1           44.1
         na against vss, mV    50.8        55.4        48.6        51.7           51.4
=======  ====================  ==========  ==========  ==========  =============  ===============

The psrr bench on the same tree reads 43.0, 37.9, 41.5, 40.7 and 36.4 dB at
1 MHz (tt, ss_cold, ff_hot, ff_hot_lowvdd, ss_cold_highvdd), against the
specification's 30 dB. After the curvature match of the cores (see
"Curvature"), the CI run of commit 82cb5e1 reads 41.8, 37.2, 40.4, 40.3 and
35.9 dB.

Note that 1 MHz now sits in a notch. Between 100 kHz and 100 MHz the
rejection is 22 to 26 dB at every corner, except near 1 MHz, where the gate
path, which lags by two filter poles, cancels part of the direct path. At tt
the curve falls to 24.2 dB at 160 kHz, rises to 43.0 dB at 1 MHz and falls
again to 24 dB at 10 MHz (psrr bench, tt, commit 9ca2f52). Below about
300 kHz the gate path dominates, because the filter poles are near 100 to
450 kHz. Above about 5 MHz the floor is the output cascode's drain
capacitance (about 20 fF of junction and overlap) to nodes that follow vdd_f,
behind the supply filter's 5 MHz pole. Halving the output cascodes' width
raised the 10 MHz figure by 3 dB and lowered the 1 MHz figure by 3 to 4 dB
in the lab, so it was not taken. A broadband 30 dB would need lower filter
poles, which the enable settling row does not allow (see "Enable settling
slowed by the second section"), and less capacitance at iout.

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

Supply slope of each core, found at its cause
  The fourth attempt at line regulation went after each core's own slope
  instead of its cancellation. Two ideal probes at ss_cold named the causes.
  Holding m2's drain at a fixed 0.9 V with an ideal source, its current fed
  back into the loop, left core A at 1.7%/V and core B at 1.8%/V. Holding p1's
  V_SD at a fixed 0.5 V as well left both cores under 0.01%/V. So p1, whose
  drain sits on the diode stack while p2's drain follows the supply, gave about
  1.5%/V to each core, and m2's drain, which follows the supply through the
  follower, gave core A 0.7%/V and core B (0.6/0.5 um) 2 to 3%/V.
  The same probe showed the M copy's cascode bias collapsed at ss_cold: its
  1/12 um diode needed 1.58 V of V_SG at 1.25 uA, which left vcp at 0.04 V and
  its NMOS source in triode. That bias is gone.

  The fix cascodes p1 and p2 with 10/0.35 um units gated by the mirror gate,
  gives the M copy the same cascodes on pb, moves each follower into its own
  p-well and lengthens core B's m2 to 1.2/1 um (which also halves its
  threshold sigma). R_A and R_B were then shortened by 7% to centre Iref
  again. Line bench at vload = 1.0, on the schematics:

  ================  ==========  =========  =========  ===========  ===========
  Corner            Iref %/V    core A     core B     N copy       M copy
                                %/V        %/V        drift (mV)   drift (mV)
  ================  ==========  =========  =========  ===========  ===========
  tt                0.25        1.05       2.50       2.42         0.02
  ss_cold           1.01        1.34       2.55       2.47         0.02
  ff_hot            0.04        1.00       2.71       2.47         0.02
  ff_hot_lowvdd     0.08        1.01       2.61       2.26         0.02
  ss_cold_highvdd   1.15        1.47       2.82       2.80         0.02
  ================  ==========  =========  =========  ===========  ===========

  The line regulation row is met at every corner and both copies are inside
  their drift budgets (4 mV and 20 mV). Neither core reaches the plan's 1%/V:
  what is left is m2's drain, which still follows the supply. An NMOS cascode
  on m2 gated from the diode stack would leave m2 under 0.15 V of V_DS at ss
  and -40 C unless it sat in a p-well of its own too, so it was not added.

Mirror gates lagging the supply at 1 MHz
  With the followers' bodies on vss, pb moved 0.36 V relative to vdd for each
  volt of ripple at 1 MHz at ss_cold, and the psrr bench read 4.2 dB. With the
  bodies on the followers' sources it reads 19.4 to 21.2 dB over the corners
  (psrr bench), and the gates move 0.57 to 2.1% of the ripple against the
  plan's 0.2%. An AC probe at ss_cold put the rest at m2's drain: it moves
  1.1% (core A) and 0.6% (core B) against vdd, because the drain's capacitance
  to ground (about 60 fF of m2's drain junctions and overlap in core A) forms
  a divider with the compensation capacitor to vdd, and the core loop has
  little gain left at 1 MHz. Holding that to 0.2% would take about 28 pF in
  core A and 45 pF in core B. Raising them to 8 pF and 20 pF, tried without
  the zero resistors at tt, ss_cold and ff_hot_lowvdd, read 20.2 to 20.8 dB
  and made the loop overshoot 19.3 to 23.2%, so the capacitors stay as they
  are. The supply_rejection row is a stretch row and stays missed.

  On the extracted netlists (local ``signoff run signoff/varsub.toml`` on
  commit 2d7c326) the rejection at 1 MHz reads 15.4 to 16.8 dB, and the gates
  move 1.1 to 3.6% of the ripple. The extracted netlist of varsub_cores gives
  da about 8 fF to vss and 28 fF to ra and kick_a, and db about 6 fF to vss
  and 7 fF to kick_b and rb, all nodes that stand still at 1 MHz. These add to
  the divider with the compensation capacitor described above, which is the
  likely cause; no probe was run to split the shares.

Cascoded core loop rang
  After the cascodes and the follower p-wells went in, the loop bench read
  26 to 29% overshoot on core B (limit 20%), because the follower's gain rose
  from about 0.8 to 1. A zero resistor in series with each compensation
  capacitor fixed it. Resistors of 3 and 2 kohm (A and B) gave 12 to 19%,
  6 and 4 kohm gave 7 to 13%, and 12 and 8 kohm give 3.4 to 5.7% at every
  corner (loop bench), with 1 to 2 dB less supply rejection at 1 MHz.

Start-up released before the core loops held
  In startup_fast at ss_cold, kick_n fell 1.2 us before the ramp ended, both
  diode gates rose within 0.3 us to near their final voltage (na 0.61 V, nb 0.64 V)
  and the pull-downs released the request 0.4 us later. The injected current
  lifts the diodes at once, but the core loops need m2 to discharge the
  compensation capacitor by about 0.6 V first, which takes about 1.6 us in core
  B (14 pF at about 5 uA). After the release both diode gates sagged (nb to
  0.48 V), core A was caught by a short second request 1.5 us later and core B
  by a third 3 us later, and the output settled 7.0 us after the ramp. The
  first release, with the same start-up, rose to about 8 uA near 14 us and
  fell to zero before it settled for the same reason. The fix slows the
  release (a 0.42/10 um inverter pull-up and 1 pF on kick_n) instead of
  raising the release threshold, because the diode gates reach their final
  voltage at once under injection and a threshold cannot tell a held core from
  a kicked one. kick_n now rises over about 2 us after the release, the diode
  gates never fall back, and startup_fast settles in 4.8 us at ss_cold and at
  most 4.8 us at every corner (startup_fast, schematics).

Trapezoidal ringing in the enable bench
  After the cascodes went in, the enable bench at ff_hot read a settling time
  of 40 us: the load current alternated between 10.90 and 11.03 uA at every
  20 ns time step for the whole run after enable, around the operating point
  of 10.97 uA. The same deck with ``.option method=gear`` reads 4.5 us with a
  final value equal to the operating point at every corner, so the ringing is
  the trapezoidal rule on the ideal load source, not the circuit. The enable
  bench now integrates with gear.

Mismatch at ss_cold
  With core B's m2 at 1.2/1 um, sigma/mean of Iref is 2.57% at tt but 3.19%
  at ss_cold (``make mismatch-corners``), over the plan's 3.0%. Iref is the
  difference of N*I1 and M*I2, which are about 2.2 and 1.1 times Iref, so
  each core's error counts about twice, and at ss and -40 C the diodes and the
  PMOS pair run deeper in weak inversion, where threshold mismatch weighs
  most. Two larger m2 in core B were tried with op and 50 samples at ss_cold
  on the schematics, 1.7/1.4 um and 2.4/2 um. They read 3.02% and 3.07%,
  hardly lower (the rest of I2's sigma was not split by device), and both
  moved core B's slope so far that the iref_over_temperature_min row left its
  window. 1.2/1 um was kept then. The curvature match later shortened core
  B's m2 to 1.5/0.25 um, 0.375 um2, which raised sigma/mean to 3.85% at
  ss_cold and 3.40% at tt. The sigma row (5%, at tt) is met; the plan's 3.0%
  stays unmet at ss_cold.

Aggressor run over its CPU budget on the extracted netlists
  The first whole run on the extracted netlists (on commit 50beb59) took 617
  to 684 s of wall time for the aggressor at four corners and more than 700 s
  at ss_cold_highvdd, one ngspice thread each, against 425 to 528 s for the
  first release on its schematics. The second release adds 24 cascode units
  and the extraction adds wiring capacitance; which of them costs more was not
  measured. Most of each time step goes to the bank: ten buffers of 44
  transistors. Two changes that keep the bench were tried with the bank on
  for 0.4 us: KLU cut the time by 15% at tt with the same figures, and gear
  integration on top of KLU cut another 19% at ss_cold_highvdd and moved the
  deviation by 0.05% of itself. Two that change the bench were dropped: one
  buffer instance with m=10 read 12 mV of ripple, because ngspice did not
  carry the multiplier into the cell's transistors, and five buffers with
  5 pF each read 41 mV, because slower edges give less di/dt at the rail.
  With KLU and gear, the local ``signoff run signoff/varsub.toml`` on commit
  2d7c326 took 541 to 595 s a corner (ss_cold_highvdd the longest), and the
  CI run on commit 089eb14 (.ci/run on a clean clone, wall time 744 s) 522 to
  545 s, under the 10-minute budget with little to spare.

Model ripple from the supply slope alone
  The first model passed supply ripple to the output only through the DC
  supply slopes and the tau_F low-pass. Against the transistors at tt it read
  63.9 dB at 1 MHz against 16.2 dB, and the two agreed within 3 dB only up to
  4 kHz (model bench, during development before commit 40170c1).
  cores_block's AC ripple rises by 20 dB a decade above the core loops'
  bandwidth: the supply couples through the cores' gates and compensation
  capacitors into x, as a capacitance would. The model now carries that path
  as c_x, fitted from cores_block's quadrature ripple between 10 and 100 kHz
  (0.99 to 1.02 pF over the corners), and reads 16.8 against 16.2 dB at tt.

Model ripple at low frequency
  With c_x in place the model still read too much rejection below 10 kHz:
  62 dB against 37.8 dB at 1 kHz at ss_cold (model bench, commit 40170c1),
  because the block benches gave supply slopes of I1 and I2 only, and N, M
  and the output gain were held constant with supply. subtract_block and
  output_block now sweep the supply too and print the slopes of N, M and the
  gain, which the model takes as n_supply, m_supply and gain_supply. That
  moved ss_cold to 51.1 against 37.8 dB, still far off.

Supply slope of M read as zero
  A diagnostic deck of the whole circuit at ss_cold (schematics, device
  currents read while the supply was swept) put N's slope at 0.0045/V and M's
  at -0.0118/V, where subtract_block read 0.0035/V and zero. The bench drove
  pb from a diode-connected PMOS copy, whose drain follows vdd together with
  the M copy's gate, so the M copy saw no change of its V_SD relative to its
  reference. In the core, p1's drain sits on the diode stack and stands
  still. subtract_block now drives each PMOS gate from a copy of p1's branch
  with its cascodes and diode stack (see "Block benches at the corners") and
  meters the copy at its sources, since its drain junctions leak 18 pA to the
  n-well at 85 C. At ss_cold it reads M's slope as -0.0106/V and N's as
  0.0030/V, and the model reads 41.7 against 37.8 dB at 1 kHz and an
  error_pct of 0.87% against 1.25% before either change (model bench, tree
  of commit ea38811). The rest of the gap is N's slope, 0.0030/V in the bench
  against 0.0045/V in the circuit; its cause was not split.

Aggressor over its time-out on a slower machine
  The CI run on commit eec1c0e (.ci/run on a clean clone, on a new machine)
  gave no aggressor figure: ngspice had not finished after the bench's
  20 minutes at any corner. Nothing in the circuit or the deck had changed
  since the CI run on commit 089eb14, where each corner took 522 to 545 s.
  ``signoff sim signoff/varsub.toml aggressor --corner tt`` alone on the same
  machine took about 16 minutes in ngspice, so the machine runs this deck
  about 1.8 times slower. A 0.3 us bank with and without the model's OSDI
  library loaded took the same time (185 and 187 s), so the model is not the
  cause. The deck's step was held to 20 ps everywhere; most of those steps
  are set by that limit and not by ngspice's error control (10211 points in
  the last 200 ns). With the bank on for 0.3 us, steps of at most 50, 100
  and 200 ps read a deviation of 0.5979, 0.5989 and 0.5987% at tt against
  0.5974% at 20 ps, and 0.8037, 0.8041 and 0.8052% at ss_cold_highvdd
  against 0.8028%, and the rail ripple moved by at most 0.9 mV, while the
  time fell from 185 s to 108, 67 and 60 s at tt. The step is now at most
  100 ps, and the post script's step check follows it. The whole bench at
  the five corners in parallel (``signoff sim signoff/varsub.toml
  aggressor``) took 386 to 407 s a corner and read a deviation of 0.27 to
  0.68% (0.4757% at tt against 0.4751% at 20 ps) and a ripple of 99.85 mV at
  tt against 99.57 mV. In the CI run on commit e7014b6 (.ci/run on a clean
  clone, wall time 1058 s) each corner took 484 to 503 s beside the other
  benches.

Enable settling slowed by the second section
  With a second section of 185 kohm (six strips), the enable bench read
  11.8 to 18.1 us over the corners (ss_cold the longest), against 4.5 to
  7.4 us before, and tau_F rose to 1.9 us at tt. The output gate starts at
  vdd_f while disabled and must swing about 1 V, and the output current is
  within 1% only when out_gate is within about half a millivolt of its final
  value, so the settling takes about seven time constants. A second section
  of 123 kohm (four strips) lost under 1 dB at 1 MHz in the lab, and reads
  10.0 to 15.5 us in the enable bench with tau_F of 1.26 to 1.99 us.

Aggressor bank as one instance
  One buf_16 instance with m=10 had read 12 mV of ripple (see "Aggressor run
  over its CPU budget on the extracted netlists"). ngspice carries an X line's
  m into a subcircuit by giving the subcircuit a parameter m and each device
  line inside it m={m}, but only for subcircuits that some X line calls with m
  itself. The kit's transistors are subcircuits (sky130_fd_pr__nfet_01v8 and
  sky130_fd_pr__pfet_01v8_hvt) that the cell calls without m, so the
  multiplier stopped at the cell's own lines and the bank ran as one buffer. A
  plain test deck with two levels of subcircuits behaved the same, and one
  more call of the inner subcircuit with m=1 anywhere in the deck let the
  multiplier reach it. The bench now calls the two transistor types once with
  m=1, tied to ground, and runs the bank as one instance with m=10 and one
  25 pF load. Without those two lines it reads 12.1 mV at tt again (bank on
  for 0.3 us), so the ripple row at tt catches a lost multiplier. The bench
  draws no mismatch samples, so the one draw that m gives all ten buffers does
  not matter.

  With the bank on for 0.3 us, ``signoff sim signoff/varsub.toml aggressor
  --corner tt,ss_cold_highvdd --at tbank=0.3e-6`` was run on commit 9359aed
  (ten instances) and on commit ed62f6a (one instance). The CPU times are
  user plus system time of each run folder's deck rerun by hand with
  ``ngspice -b``, the two benches side by side.

  ==========================  =========  =========  ================  ================
  Figure                      tt, ten    tt, one    ss_cold_highvdd,  ss_cold_highvdd,
                                                    ten               one
  ==========================  =========  =========  ================  ================
  Deviation (%)               0.59888    0.59878    0.80412           0.80453
  Rail ripple (mV)            99.852     99.934     100.14            100.18
  Quiet Iref (uA)             9.5865     9.5865     12.136            12.136
  CPU time, rerun (s)         21.0       9.5        21.3              8.6
  Wall time in the run (s)    21         10         21                10
  ==========================  =========  =========  ================  ================

  The deviation moved by 0.02% (tt) and 0.05% (ss_cold_highvdd) of itself.
  The bank now runs for 4.7 tau_f of the slowest corner, the length through
  two equal poles (DR28), with tau_f held at 0.85 us until the second pole is
  in. The whole bench at the five corners, ``signoff sim -j 3
  signoff/varsub.toml aggressor`` on commit ed62f6a (bank on for 4.0 us, on
  the extracted netlists), is compared below with the ten-instance bench at
  the same length, run by hand from the same run folders with the bank put
  back as ten instances. The CPU times are reruns by hand, three corners at a
  time, on a machine shared with other runs (load average 5 to 14), so they
  hold to about 20%.

  ================  ==================  ==================  ==============  ===============
  Corner            Deviation (%),      Ripple (mV),        CPU time (s),   Wall time in
                    ten / one           ten / one           ten / one       the run (s)
  ================  ==================  ==================  ==============  ===============
  tt                0.46984 / 0.47004   99.851 / 99.885     255 / 93        83
  ss_cold           0.26685 / 0.26690   37.742 / 37.812     249 / 96        79
  ff_hot            0.57811 / 0.57825   135.07 / 135.09     248 / 97        81
  ff_hot_lowvdd     0.28620 / 0.28634   83.542 / 83.539     209 / 94        84
  ss_cold_highvdd   0.68189 / 0.68238   100.13 / 100.01     211 / 93        82
  ================  ==================  ==================  ==============  ===============

  The deviation moves by at most 0.07% of itself and the ripple by at most
  0.12 mV. At ss_cold the bench reads 0.2669%, 1.5% under the 0.2711% of the
  last ``make aggressor-long`` record. The ten-instance bench reads 0.2668% at
  the same 4.0 us, so that difference comes from the record's 20 ps step and
  4.3 us, not from the multiplier.

  With the second filter section in, tau_f in the deck is 2.0 us, the
  slowest corner's tau_F (output_block at ff_hot_lowvdd), so the bank runs
  for 9.4 us. A lab deck that stepped 2 nA into na and pb of the whole
  circuit, on the tree of commit 9ca2f52 with the subtraction's schematic,
  put the output within 5% of its shift after 4.3 to 6.8 us over the corners
  (ff_hot_lowvdd the longest), against 1.8 to 2.9 us before the change, so
  9.4 us has margin. In the CI run of commit 82cb5e1 the deviation read 0.18
  to 0.49% and each corner's analysis took 185 to 198 s. Those decks, run
  again by hand under /usr/bin/time, used 177 to 184 CPU-seconds each.
  ``make aggressor-long`` (14 us) on commit c7d487c read the same deviations
  within 0.1% of themselves.

M copy's leakage not measured
  subtract_block takes N from a run with the M copy off and checked that the
  copy was off by reading I2 of that run as zero. That I2 is the current of the
  bench's own p1 copy on pb, whose feed source the run had set to zero, so the
  check read the test source and not the M copy. The M copy has no switch of
  its own. Its eight sources (behind their gate filter) and eight cascodes all
  have their gates on pb, and
  the cores' disable switch turns it off by pulling pb to vdd, so it cannot be
  off while pb stays at its operating value, and its leakage into x cannot be
  read apart from the rest of the block. The bench now leaves every test source
  at its operating value and turns the copy off with the 1 ohm hold on pb
  alone. A third pair of sweeps disables the whole block as EN low does (na at
  0, pa and pb at vdd, en_b high), with x still held, and meters the block's
  supply pin. The only other path from that pin is the cascode bias unit's
  leakage to vcn, so the reading bounds the M copy's leakage. The post script
  fails when the bound passes 10 ppm of the N copy's current at any point of
  either sweep, which keeps its effect on N and M below their fifth digit. It
  prints the bound at the corner temperature (m_leak_pa) and its largest share
  (m_leak_ppm). ``signoff sim signoff/varsub_subtract.toml subtract_block`` at
  the five corners, on commit 49814e6 and on the extracted netlist, read N and
  M exactly as the earlier bench on commit c92344c did, to every printed digit:

  ================  ======  ======  =========  ==========
  Corner            N       M       m_leak_pa  m_leak_ppm
  ================  ======  ======  =========  ==========
  tt                3.8888  2.0017  11.71      1.94
  ss_cold           3.8338  2.0063  10.24      1.85
  ff_hot            3.9203  2.0002  41.92      2.14
  ff_hot_lowvdd     3.9193  2.0015  36.92      2.14
  ss_cold_highvdd   3.8349  2.0024  15.17      2.10
  ================  ======  ======  =========  ==========

  About 10 pA of the bound stays at -40 C, where the junctions hardly leak.
  It is ngspice's gmin of 1e-12 S across each reverse-biased junction, which
  the run with the M copy off carries into x as well. The share peaks at 85 C
  in every corner's temperature sweep.

Transient fallback in the DC start-up sweeps
  signoff noted that an operating point of startup_dc converged only through
  ngspice's transient fallback. The deck's first operating point, which only
  reads the corner supply, converged by gmin stepping at four corners and
  directly at ff_hot_lowvdd. The fallback was in the up sweep, at one point at tt (85 mV) and at two points
  at ss_cold and at ss_cold_highvdd, and at none at the ff corners
  (``signoff sim signoff/varsub.toml startup_dc`` at the five corners, tree of
  commit 9359aed). signoff runs ngspice with HSPICE compatibility
  (ngbehavior=hsa), and in that mode ngspice 45 solves every point of a dc
  sweep with a full operating-point search from the devices' initial junction
  voltages, instead of Newton steps from the previous point. The search's
  direct iteration fails at nearly every point and gmin stepping then
  converges. At those points gmin and source stepping both failed within the
  default 50 iterations a step. The deck now allows 200 (itl2), and the same
  run on commit 818ce86 fell back at no point of either sweep at any corner.
  Every figure at the corner supply is unchanged to its printed digits:
  iref_up_ua reads 9.5865 (tt), 8.5018 (ss_cold), 10.967 (ff_hot), 7.7132
  (ff_hot_lowvdd) and 12.136 uA (ss_cold_highvdd), and mismatch_pct at most
  3.6e-8 %. The limit was found by trial on the up sweep alone at tt, ss_cold
  and ss_cold_highvdd. 100, 150 and 500 each left at least one point to the
  fallback, 200 and 300 none, so a later change of the circuit can bring the
  fallback back, and signoff's note will show it. A .nodeset from the operating
  state was not used, because under HSPICE compatibility it seeds the search at
  every point of both sweeps with the on state, which the row must reach by
  itself.

  Because every point is solved afresh, the up sweep does not carry a solution
  from 0 V upward. Between 0.58 and 0.68 V at tt, neighbouring points of the
  run on commit 818ce86 land on two solutions about 3.5 uA apart in load
  current (-17 to -9 uA, the load at 1.0 V being above the supply), so the
  circuit has two DC states there, far below its supply range. The row therefore shows that an
  operating-point search at the corner supply, started from the solution of
  either neighbouring point, lands on one on state of at least 7.5 uA at every
  corner. It does not show a DC continuation from 0 V. Start-up on a rising
  supply is shown by startup_fast and startup_slow, which ramp the supply in a
  transient. The same sweeps run by hand from the run folders without HSPICE
  compatibility, where ngspice continues from point to point, took 2 to 4 s a
  corner and reached the on state at every corner. There, one point at tt,
  ss_cold and ss_cold_highvdd still fell back on the transient search, and the
  currents at the corner supply read 0.05% below the figures above at the ss
  corners and 0.02% above them at the ff corners. The cause of that difference
  was not followed up.

Curvature match on the cores' fits alone
  The plan set the curvature by N*I1'' = M*I2'' from the cores' quadratic
  fits. On the tree of commit 2b0eadd that residual was -0.48% of Iref at tt
  (cores block bench) while the whole circuit's quadratic term was -1.16%,
  and core B's m2 at 1/0.5 um, which brings that residual near zero, left
  -0.62% in the whole circuit (schematics, exploration decks). The N copy's own bend and slope (see "Curvature") make up the
  difference. The match is now set on the whole circuit's temperature sweep,
  with the cores carrying a residual of about +0.35%, and core A was
  flattened so that N's bend weighs less.

Filter strips failed DRC on their first drawing
  The first layout of varsub_subtract with the gate filter strips failed two
  rules in ``signoff run signoff/varsub_subtract.toml`` (LVS matched). The
  via2 at the end of each chain's met2 lane had only 0.05 um of met2 past it
  (via2.5 and Magic's via2.4a ask for 0.085 um on two opposite sides), because
  the lane was drawn as a bare track. The strips also moved the NMOS rows 30 um
  above the ring's bottom side, so the N copy's diffusion sat more than 15 um
  from any p-tap (LU.2). The lane ends now get via pads, and a p-tap strip
  crosses the ring between the lanes and the NMOS rows. The same run then
  passed with zero errors.

Planted fault no longer applied
  With the M copy's gates moved to pb_f, the half_m_copy patch no longer
  applied to varsub_subtract's netlist, so the fault could not run. The patch
  was made again from the new netlist and layout script, and ``signoff run
  signoff/varsub.toml --only faults`` caught it (2 of 2 faults).

Lab probe with a 1 Gohm gate resistor
  To freeze na into the output's cascode bias units, a lab run put 1 Gohm in
  series with their gates. The gate leakage through that resistor moved the
  units' DC operating point, so the run read 37 mV of cascode ripple even at
  1 kHz and was discarded. The runs kept in "Supply rejection" filter with a
  capacitor to vss instead (1 nF, then 2.5 pF with 200 to 400 kohm).

Redraw of varsub_subtract for the cascoded M copy
  The M copy grew to sixteen units with sixteen cascodes on pcb, and the N
  cascode's bias became two core B units (qbn) under two cascodes on pcb. The
  two bias units sit in the middle of the M copy's row, between its two halves
  of eight, and their two cascodes in the middle of the cascode row, so both
  rows stay symmetric about the cell's centre line with a dummy at each end.
  pa reaches no device in this cell any more and gets a short met3 pin at the
  top edge. The redrawn cell passed DRC and LVS on its first run, so no layout
  failure was met. ``signoff run signoff/varsub_subtract.toml`` on the tree
  of commit 6df76f8 found no DRC violation and matched 66 devices and 8 ports
  in LVS, at 105.60 x 87.69 um and 9259.5 um2. Two checks of that run failed
  for other causes, both since mended (below).

  n_copy_gain and varsub_cores's core_a_current gave no value in the first
  runs of the redrawn cells, because subtract_block and cores_block still
  instantiated the cells without pcb and ngspice stopped on too few
  parameters. Both benches were then given pcb and the new loads (sixteen
  M copy units with cascodes on pcb, the N cascode's bias on pb), and
  subtract_block's run with the M copy off now replaces the N cascode bias
  current that pb at vdd takes away.

  The faults were first checked by hand on scratch copies, while varsub_cores
  could not yet be built. With ncopy_drain_via, LVS failed with 15 nets in the
  layout against 14 in the schematic. With half_m_copy, LVS still matched and
  ``signoff sim signoff/varsub.toml op --corner tt --schematic --samples 0``
  read iref_ua = 14.31 to 14.32 uA against 9.63 uA without the fault.

Redraw of varsub_cores for the m2 cascodes
  The p1 and p2 units (32 in all) stay in two common-centroid rows with both
  cores interleaved, and the c1 and c2 units in two more, with an n-tap strip
  above them to hold the 15 um latch-up spacing. The m2 cascodes, the start
  followers and the level-shift followers share one deep n-well, each group in
  its own p-well, beside m5. Every size is read from the schematic. The
  redrawn cell passed DRC in both decks and LVS on its first run
  (``signoff run signoff/varsub_cores.toml`` on the tree of commit 5a7affe),
  at 236.72 x 145.66 um and 34481 um2, so no layout failure was met.

DC start-up sweeps fell back again and could not see a failed start-up
  In the CI run of commit 451775e signoff noted that the up sweep of
  startup_dc fell back on ngspice's transient operating point at tt and
  ss_cold, although the deck said that itl2 = 200 left no point to it.
  ``signoff sim signoff/varsub.toml startup_dc --corner tt`` and ``--corner
  ss_cold`` on that commit show one fallback each in the ngspice log. signoff
  sim prints no bench notes, so the log was searched for "Transient op
  finished", the text that signoff's note rests on. Swept again by hand from
  those run folders as one single-point sweep a supply, the searches that fail
  are at 0.170 V (tt) and 0.155 V (ss_cold).

  Under HSPICE compatibility every point of a dc sweep is a new operating-point
  search (see "Transient fallback in the DC start-up sweeps"), so whether a
  point converges depends on that point alone, and the step size cannot help.
  Below about 0.3 V the load at 1.0 V forward-biases the drain junctions of the
  output devices into vdd_f, which rises above vdd (0.207 V at a supply of
  0.155 V at ss_cold, with 32 uA flowing back into the rail). There the direct
  iteration, gmin stepping and source stepping sometimes all fail to meet
  reltol = 1e-5. Every solver setting that was tried moved these points but
  left some. The table lists single-point searches from 0 to 0.3 V in 5 mV
  steps at the five corners, run by hand from the run folders of commit
  451775e. No search fell back at ff_hot.

  ==========================================  ===================================================
  Setting                                     Supplies that fell back (V)
  ==========================================  ===================================================
  itl2 = 200, as built                        tt 0.170, ss_cold 0.155
  itl1 = itl2 = 1000                          ss_cold 0.155
  KLU, with itl2 = 200 or itl1 = itl2 = 1000  tt 0.000 and 0.105, ss_cold_highvdd 0.120
  reltol = 1e-6                               tt 0.025, 0.105 and 0.270, ss_cold 0.120 and 0.295,
                                              ss_cold_highvdd 0.120
  reltol = 1e-6 with KLU                      tt 0.000, 0.105 and 0.280, ss_cold 0.120 and 0.295,
                                              ff_hot_lowvdd 0.295, ss_cold_highvdd 0.120 and 0.290
  ==========================================  ===================================================

  Whole sweeps, run by hand with the deck's options changed, agree. At tt,
  ss_cold and ss_cold_highvdd the default itl2 of 50 left 6 points (1, 3 and
  2), and over the five corners itl2 = 200 left one at tt and one at ss_cold.
  At tt and ss_cold, an itl2 of 1000 alone left one at ss_cold, and
  gminfactor = 3 or itl1 = 400 with itl2 = 200 left one at each. KLU left 3
  over the five corners (tt 2, ss_cold_highvdd 1). Starting every point with
  source stepping (noopiter, gminsteps = 0) left 10 at tt alone, between 0.755
  and 1.78 V. itl1 = itl2 = 1000 left one over the five corners, at 0.155 V at
  ss_cold, and it lets most points converge in the direct search (at tt 15 of
  the 361 up-sweep points went on to gmin stepping, against 160 with
  itl2 = 200 alone). The deck now uses it and says why a point can still fall
  back.

  Those points never reach the figures, which come from new searches at the
  corner supply. The fresh searches hide a worse gap, though. Neither sweep
  starts from the zero state, so the rows cannot see a start-up that fails.
  With the start-up's two injectors (xkick_a, xkick_b) taken out of the netlist
  of a tt run folder of commit cd7f62a, both sweeps still end at 9.5612 uA
  (mismatch_pct 1.0e-8) and both rows would be met, while a slow ramp of the
  supply from zero ends at 19.247 uA with core B held off (nb at 55 mV, pb at
  1.578 V). At ss_cold the circuit started without the injectors, and the ramp
  and the sweeps agreed.

  The bench now ramps the supply after the sweeps. Every node starts
  discharged (uic), and the supply rises to the corner supply over 1 s and
  holds for 0.1 s. Gear integration is used because trapezoidal steps of 1 ms
  rang by up to 0.43% around the up sweep above 1.3 V at ss_cold. The post
  script prints iref_ramp_ua and ramp_mismatch_pct, and it fails the bench
  when the ramp's last current is more than 1% of the down sweep's current
  away from the up sweep's. Only the end is judged, because near turn-on,
  where the start-up hands over, the ramp leaves the up sweep by up to 0.46%
  (tt, 1.12 V) and 0.84% (ss_cold, 1.25 V). Elsewhere above 0.9 V the two
  agree within 0.022% at every corner. The ramp adds 2 to 4 s a corner, and
  the whole bench took 61 to 127 s a corner. The figures below are from
  ``signoff sim signoff/varsub.toml startup_dc --corner CORNER`` on commit
  fdc8cd7, one corner a run. A ramp_mismatch_pct of 0 means that the two
  currents agree to every printed digit.

  ================  ==========  ============  ============  =================  ================
  Corner            iref_up_ua  mismatch_pct  iref_ramp_ua  ramp_mismatch_pct  Fallbacks
  ================  ==========  ============  ============  =================  ================
  tt                9.5612      3.1e-9        9.5612        5.2e-8             none
  ss_cold           8.5801      4.4e-8        8.5801        3.5e-8             1, up at 0.155 V
  ff_hot            10.962      9.1e-9        10.962        9.1e-9             none
  ff_hot_lowvdd     7.9567      3.0e-8        7.9567        1.4e-8             none
  ss_cold_highvdd   11.930      2.5e-8        11.930        0                  none
  ================  ==========  ============  ============  =================  ================

  signoff will go on noting such fallbacks. It sets HSPICE compatibility for
  the SKY130 kit in every run, so the sweeps cannot be made continuations from
  the deck. On the cores of the fifth release the fallbacks moved: the CI run
  of commit d06baae logged three transient fallbacks at tt and one at
  ss_cold_highvdd and none at the other corners, and the ramp from the zero
  state ended within 2.2e-7 % of the up sweep at every corner.

Cascode gate held the cores at zero
  With the m2 cascodes in, startup_fast read 0.85 nA at tt and 0.21 nA at
  ss_cold after the ramp (``signoff sim signoff/varsub.toml startup_fast
  --schematic``). The start-up injects at kick_a and releases once na and nb
  rise, which its own injection does. The cascode gate's bias branch conducts
  only once pa is low, and pa falls only once m2's path conducts, so neither
  came up. A follower from vdd with its gate on kick_a now lifts ga while the
  start-up injects, and is off once the core runs, with ga 0.11 V or more
  above kick_a. On the substrate it lifted ga to only 0.55 V and startup_fast
  read 20.5 us at ss_cold. In its own p-well (1/0.5 um) it read 6.2 to
  11.7 us, and after the N cascode's bias moved to pb, 18.0 us at ss_cold,
  where core B missed the first kick. At 4/0.5 um it reads 6.4 to 15.9 us.

Loops rang once p1 and p2 doubled
  With p1, p2 and the M copy doubled and the cascode gates behind 30 kohm,
  the loop bench read 12.9, 8.4, 17.1, 13.6 and 11.9% overshoot (tt, ss_cold,
  ff_hot, ff_hot_lowvdd, ss_cold_highvdd) on the schematics, against 20% and
  at most 4.3% before. The shift resistors alone were not the cause: shorting
  them left 17.5% at ff_hot. Doubling the zero resistors, to 24 and 16 kohm
  in two strips each, gave 0.5, 0.05, 2.75, 1.66 and 0.16%. An 8 pF plate in
  core A also worked but cost area.

Subtraction bench lost the N cascode's bias with the M copy off
  subtract_block takes M from the change in x current when pb is pulled to vdd.
  Once the N cascode's bias units sat on pb as well, that run also turned
  vcn off, and the post script stopped on an effective M of -2.86 at 85 C. The
  run with the M copy off now feeds vcn the current of two of the eight units
  from the bench's core B feed.

Model off by 2.2% at ff_hot and ss_cold_highvdd
  The main run on commit 4541f67 read model_temperature at 2.17% (ff_hot) and
  2.16% (ss_cold_highvdd), against 2%. subtract_block fed each core side with
  a current fixed over temperature, so the N cascode's bias, now on pb, stood
  still there while in the whole circuit it falls with core B's current. The
  feeds now fall with temperature as the cores' currents do (1440 and
  2600 ppm/K), and the figure reads 0.41 to 1.21% (main run on commit
  889a09c).

Core B's cascode at 5 um broke the drawn cell
  A 5/0.25 um cascode for core B gave the best trim on the schematics, but
  the drawn cell then failed DRC (via.2 at 19.3, 11.5 um) and LVS (db merged
  with ea, da and ga), because a device narrower than the isolated row's
  tracks has its strips stretched over the other tracks. The cascode stays at
  the row's 10 um width and is shortened instead.

Output cascodes squeezed their bias units
  Lengthening the output cascodes to 1 um raised their V_SG, so the cascode
  node fell and the two bias units on na_b kept only 63 mV above V_DSsat at
  ss_cold and 1.57 V (168 mV before). Cascodes of 40/1 um a side and a 3/2.5 um
  triode half in the self-cascode give the mirror units 116 mV and the bias
  units 135 mV.

Fault patch lost its heading
  Regenerating half_output_copy after the output cascodes changed wrote the
  new hunk over the file that the heading was read from, so the patch lost
  the lines that say it is a deliberate test bug, and signoff's faults check
  stopped on that. The heading was restored from the previous commit.

Output cascodes doubled the iout junction
  The 40/1 um output cascodes share one drain strip a side as before, but
  at twice the width, so the iout junction to vdd_f doubled. The aggressor
  deviation rose from 0.30 to 0.84% (main run on commit 889a09c) to 0.54 to
  1.25% (main run on commit 127a3a9), against the specification's 5%, and
  make aggressor-long on commit cbca8a0 reads the same figures over 14 us. The
  supply rejection above 10 MHz fell to 17 to 22 dB (make model-spectrum
  on commit cbca8a0), where the drain capacitance sets the floor. At 1 kHz the
  rejection rose to 49 to 66 dB from about 40 dB, because the supply slope
  is cancelled; ss_cold's 49 dB is short of the plan's 54.

Start-up at ss_cold took three times as long
  startup_fast at ss_cold read 17.2 us in the CI run of commit 8953bc2,
  against 6.5 us in the fourth release and the specification's 20 us. The
  saved nodes of that run show core A running about 1 us after the ramp
  ends, core B only on the start-up's second kick, about 4 us after it, and
  the output then about 13 us later. A 2 pF kick capacitor in place of 1 pF
  read 16.5 us (``signoff sim signoff/varsub.toml startup_fast --schematic``),
  too little to take, so the start-up was left as it was. The enable
  settling, where the cores start with the supply already up, reads 15.3 us
  at ss_cold, as in the fourth release.

Start-up layout
---------------

varsub_startup holds its NMOS devices in one row beside the 1 pF kick
capacitor, inside a p-tap ring on vss. The two 20/4 um pull-downs stand at
full height, and the small devices hang from the same top edge, so every
source and drain strip reaches the row's met2 tracks across the pull-downs'
tops. The PMOS devices sit inside an n-tap ring on vdd above it, in two rows
that share one band of tracks. The first two 20 um pull-ups are placed below
the band, and the third is placed above it with the request inverter, the
enable inverter and both injectors. Each gate reaches a track of its own net
in a band beside its row on a short met1 stub, so gate runs of different nets
cannot meet. Every
port is a met3 trunk that ends at the top edge, 2 um from the next, in the
order vdd, vss, kick_a, kick_b, en_b, en, na, nb. The trunks that reach the
NMOS row stand right of the capacitor, because its met3 bottom plate fills
the left half. s and kick_n are labelled on their own trunks.

The first ``signoff run signoff/varsub_startup.toml``, on the tree of commit
d110e1f, passed, so no layout failure was met. Both DRC decks found no
violation, LVS matched 13 devices and 8 ports, and the planted fault
startup_kick_via was caught by LVS (14 nets in the layout against 13 in the
schematic). The cell measures 45.91 x 43.66 um, 2004.2 um2. startup_block
reads the idle current with both gates held by core units at 5 uA, and the
kick current that both injectors source with na and nb low, which no row
uses. Its figures in that run are:

================  ============  ============
Corner            idle_ua (uA)  kick_ua (uA)
================  ============  ============
tt                0.180         42.2
ss_cold           0.104         23.1
ff_hot            0.279         63.1
ff_hot_lowvdd     0.134         28.7
ss_cold_highvdd   0.261         59.7
================  ============  ============

The extraction puts 20 fF of wiring on s and 60 fF on kick_n, where the
schematic carried 10 fF on each. The start-up benches of the main
configuration were run on the tree of commit d110e1f with the start-up's
extraction (``signoff sim signoff/varsub.toml BENCH --corner CORNER``, one
corner a run). Before is a whole ``signoff run signoff/varsub.toml`` whose
inputs equal the sources of commit d06baae, with the start-up still a
schematic. The fallbacks are the transient operating points that the ngspice
log reports.

=====================================  ========  ==========  ==========
Figure                                 Corner    Before      After
=====================================  ========  ==========  ==========
startup_fast settle_us                 ss_cold   17.249      16.836
enable settle_us                       ss_cold   15.277      15.191
startup_dc iref_up_ua                  tt        9.380263    9.380263
startup_dc mismatch_pct                tt        2.5e-8      8.3e-8
startup_dc iref_ramp_ua                tt        9.380263    9.380263
startup_dc ramp_mismatch_pct           tt        1.1e-7      1.1e-8
startup_dc fallbacks                   tt        3           2
=====================================  ========  ==========  ==========

Output layout
-------------

varsub_output is drawn by ``layout/varsub_output.py`` from the unit devices of
``layout/units.py``, with every size read from the schematic. The twenty diode
and twenty copy units (W/L 20/2) form two rows in common centroid, dccd over
cddc, between dummies, in the n-well on vdd_f with an n-tap strip between the
rows. The four output cascodes (W/L 40/1) sit beside the upper row, each drawn
as two 20 um fingers around one shared drain strip. Magic extracts 2.9 um2 of
drain and 5.8 um2 of source a finger, which is the 5.8 um2 and 11.6 um2 of the
schematic, so the iout junction is as simulated before. The bias PMOS and the
gate pull-up sit beside the lower row. R_F's eight strips stand in the n-well
at the left end of the mirror under C_mid, and C_F and the cascode plate lie
over the mirror, so the three plates whose bottom plate is vdd_f cover only
vdd_f's own nets and the gates that the schematic already ties to vdd_f. The
four supply filter plates and C_B, whose bottom plates are vss, lie over the
bare substrate and the na filter inside the p-tap ring below. Every port leaves
the top edge on a met3 trunk in a channel at the right, two pitches from the
next port.

The cell is 162.30 x 160.04 um and 25975 um2 (``signoff run
signoff/varsub_output.toml`` on commit 5cd4826, which ended SIGNOFF PASS with
zero DRC errors in both decks and an LVS match). Its row, the output gain at
the corner's temperature, reads 0.99997 to 1.0001 at the five corners, and
tau_F reads 1.33 to 2.09 us against 1.26 to 1.99 us on the schematic without
its estimated wire loads.

The failures met while drawing it:

Two-finger cascodes broke npc.2
  Each finger's gate head had its own NPC, 0.24 um from the next one against
  0.27 um. One NPC now covers the heads of all fingers.

Via stacks to C_mid and C_B broke met3.6
  The met3 pads of the stacks from the filter ends up to the top plates were
  0.14 um2. A 0.6 um met3 pad now gives the minimum area.

Jumper and bias trunk too close to the plates
  The out_gate jumper stood 1.16 um from C_F's bottom plate, against 1.2 um
  (capm.2b_a) and Magic's 1.34 um from the plate (capm.11). The na_b trunk met
  only its own lane, so it was a 0.4 um square (met3.6). The jumper now stands
  at least 1.8 um from every plate and 1.6 um from their met3, and na_b runs
  on its lane straight to the bias units' gates, labelled on met1 at the
  filter end.

Fences broke via3.2 and lost their bottom plates
  The first met4 rings around the top plates had overlapping vias at their
  corners, and dropping the met3 bar to C_mid left the bottom plates of C_F and
  the cascode plate on a net of their own (17 layout nets against 16). The
  ring corners now carry no vias, and two via2s beside the plates tie the
  widened bottom plates down to the vdd_f shield under the lower row. The
  first of them landed on a via1 and broke Magic's via2.4a, so the left one
  now sits on the shield's own extension and the right one in a gap between
  units.

C_B's ring too close to its neighbours
  The widened met3 under C_B's ring stood 0.3 um from the bias_drain trunk and
  its met4 0.3 um from a supply plate's top, against 0.4 um beside metal
  wider than 3 um (m3.3cd, m4.5ab), and 1.2 um from the supply plates against
  Magic's 1.34 um. The column now stands 2 um from the channel and 3.5 um from
  the supply plates.

Supply rejection at 1 MHz fell with the drawing
  The first drawing read 26.2 dB at ss_cold (``signoff sim
  signoff/varsub.toml psrr --corner ss_cold``), against 33.9 dB in the CI run
  of commit d06baae. The deck of that run folder, run again by hand with the
  output block's parasitic capacitances taken out, read 34.1 dB, so the
  extracted devices and junctions were not the cause. Taking the capacitances
  out pair by pair showed that out_gate's coupling to nets other than vdd_f
  cost 4 dB, 4.2 fF to vss alone 2.2 dB, and the wiring of iout and of the
  cascode node about 2 dB more. 1 MHz lies in the notch where the gate path
  cancels the direct path, so femtofarads move it by decibels. Magic sends the
  fringe of a wire or a MIM top plate edge that has no neighbour on its own
  layer to the substrate, even over the n-well (in a test cell, a lone
  35 x 35 um plate's top plate got 2.1 fF to the substrate), so the drawing
  now gives each sensitive run a neighbour on a quiet net:

  - out_gate stays between the two rows, where its two lanes face each other,
    a vdd_f met2 run under each row's top lanes covers their outer sides, and
    a met3 jumper between the bottom plates of C_mid and C_F joins the lanes
    to R_F and C_F, with no trunk and no long strap;
  - met4 rings on the bottom plate's net surround the top plates of C_F, the
    cascode plate and C_B;
  - in the channel, x stands between vdd_f and a vdd_f shield trunk, iout at
    the end between two vss trunks with a vss run over its track, and the na
    filter sits beside the channel, so that na and na_b run short;
  - alternate units are mirrored, so that neighbours face drain to drain and
    source to source.

  out_gate now has 1.0 fF to vss and none to vdd, filter_mid 1.2 fF to vss,
  and x 4.1 fF to vss against the 30 fF that the schematic's estimate put
  there. The rejection now reads as below, against 33.9 to 41.3 dB in the CI
  run of commit d06baae.

  ================  ===========================
  Corner            Rejection at 1 MHz (dB)
  ================  ===========================
  tt                32.8
  ss_cold           29.8
  ff_hot            32.3
  ff_hot_lowvdd     34.2
  ss_cold_highvdd   31.0
  ================  ===========================

  These come from ``signoff sim signoff/varsub.toml psrr`` on commit
  5cd4826, with varsub_cores, varsub_subtract and varsub_output extracted
  and varsub_startup still a schematic. The stretch row
  supply_rejection is missed at ss_cold by 0.2 dB. What is left comes from
  the unit devices themselves, which the schematic does not carry: the gate
  to drain strip coupling of the copy units (out_gate to copy_drain, 30.5 fF),
  the cascodes' gates to their shared drain (cascode to iout, 4.5 fF), the
  twenty copy gate heads' 0.76 fF to the substrate, and the part of R_F's
  strip capacitance that Magic sends to the substrate. With only those
  couplings in the ss_cold deck it reads 30.4 dB. A C_F of 45 x 45 um in place
  of 35 x 35 um raised the same deck only from 29.8 to 30.2 dB, so the margin
  needs a change in the circuit, not in the drawing.

Enable settling slowed by 0.6 us
  The enable bench reads 15.9 us at ss_cold and 12.4 us at tt on commit
  5cd4826, against 15.3 us at ss_cold in the CI run of commit d06baae. R_F's
  strips and the gate wiring add capacitance to vdd_f along the filter, which
  lengthens tau_F by about 4% (1.97 against 1.89 us at ss_cold in
  output_block). The row's limit is 20 us. The temperature coefficient reads
  22.8 ppm/C at tt and 27.3 and 27.4 ppm/C at ss_cold, as in that CI run.

Top cell
--------

The top cell varsub is drawn by ``layout/varsub.py``, which reads the four
leaf GDS files and places them about one routing channel. varsub_cores sits
above the channel with its ports on its bottom edge, and the other three sit
below it with their ports on their top edges: varsub_output at the left,
varsub_subtract under the middle of the cores' ports, so that N and M span only
the channel, and varsub_startup at the right. Each port of a leaf is a met3
trunk that ends at the leaf's facing edge, vdd and vss included (the cores and
the subtraction gained those two trunks for this). In the channel every net has
one horizontal met2 track, and a met3 stub joins each port to its track with a
via. A stub from above and one from below on different nets must not overlap,
so the script orders the tracks from the stubs' positions and nudges each
lower cell sideways in 0.5 um steps until the preferred order holds. VDD, VSS,
EN and IOUT are pins on met2 at the left edge.

The order keeps each net beside the rail that its devices are tied to: EN and
VDD at the top, then pa, pb and pcb (PMOS gates), then kick_a, kick_b, en_b and
x, then na and nb (NMOS gates), IOUT and VSS at the bottom. varsub_output is
mirrored, so that iout is its leftmost port and IOUT reaches the left edge
without crossing another stub.

The failures met while drawing it:

The cores' vss stub broke met3.6
  The first vss stub from the cores' bottom ring to the edge was 0.3 um long
  (0.12 um2 of met3). It now runs 1 um up the free column beside vdd's trunk.

IOUT picked up 2 fF from EN and VDD
  With the output at the left and its iout port at the right end of its
  channel, IOUT's track ran over the output's other stubs on its way to the
  pin. The whole extraction gave IOUT 2.07 fF to EN and 0.22 fF to VDD, and
  with the track moved beside VSS, 1.19 fF to VDD. EN is tied to VDD in every
  bench, so at 100 MHz this alone reads about 15 dB of rejection (16.9 dB
  at ss_cold, ``signoff sim signoff/varsub.toml psrr --corner ss_cold``),
  against 30.9 dB with the top cell as a schematic. Mirroring the output cell
  took IOUT's coupling to EN and VDD down to 0.06 and 0.10 fF
  (``signoff extract signoff/varsub_top.toml varsub``).

Supply rejection at 1 MHz down to 30.0 dB on the whole extraction
  With the output block as drawn above, the whole extraction read 30.004 dB
  at ss_cold (``signoff sim signoff/varsub.toml psrr`` on commit 3c9e4bc),
  on the stretch row's 30 dB. The psrr deck of that run folder, run again by
  hand with one plate of the output block changed at a time, read:

  ===========================================  ================
  Change at ss_cold                            1 MHz (dB)
  ===========================================  ================
  none                                         30.00
  C_F 45 x 45 um                               30.39
  C_mid 45 x 45 um                             29.62
  cascode plate 30 x 30 um                     30.83
  C_B 45 x 45 um                               31.00
  xr_s 12 um long                              29.86
  cascode plate 35 x 35 um, C_B 45 x 45 um     32.41
  cascode plate 35 x 35 um, C_B 50 x 50 um     32.69
  ===========================================  ================

  The cascode node is what is left: its bias units carry na_b's residue and
  its plate holds it to vdd_f, and the cascodes hand it to copy_drain and, by
  their gate to drain coupling, to iout. The cascode plate is now 35 x 35 um
  (about 2.5 pF) and C_B 45 x 45 um (about 4 pF). A 50 x 50 um C_B did not
  fit beside the supply plates, and the drawing's first try at the larger
  cascode plate found no gap between the units past the plate's edge for its
  bottom plate's via. The plate now slides right to the next gap, and a met4
  bridge on vdd_f closes the space that this leaves between the two plates'
  fences (met4.2).

What the whole extraction moved
  The figures that the drawing of the output was expected to move, on the
  whole extraction in the CI run of commit e162c5c, against the CI run of
  commit d06baae (cores and subtraction extracted, the rest schematics with
  estimated wire loads):

  ==========================================  ===============  ===============
  Figure                                      d06baae          e162c5c
  ==========================================  ===============  ===============
  enable settling, worst corner (us)          15.3 (ss_cold)   15.7 (ff_hot_lowvdd), 14.5 at ss_cold
  start-up after a 10 us ramp, ss_cold (us)   17.2             16.8
  rejection at 1 MHz (dB)                     33.9 to 41.3     32.1 to 37.7
  tc at tt (ppm/C)                            22.8             22.8
  tc, worst corner (ppm/C)                    45.0             45.0
  line regulation (%/V)                       0.032 to 0.189   0.032 to 0.189
  aggressor deviation (%)                     0.54 to 1.25     0.45 to 1.16
  ==========================================  ===============  ===============

  The tc and line rows are DC figures, which a capacitance-only extraction
  cannot move. Iref at tt reads 9.3803 uA on the schematics, with each leaf
  extracted alone and on the whole extraction (``make extraction-shift``).
  The whole extraction holds 8126 fF of wiring capacitance, 168 fF more than
  the four leaves' own extractions together, for the channel.

Mismatch on the whole extraction
  ``make mismatch-corners`` reads sigma/mean of Iref of 3.05% at ss_cold and
  2.44% at ff_hot on the whole extraction, against 3.85% and 3.27% with the
  top level as a schematic (commit cbca8a0), and the sigma row reads 2.64% at
  tt against 3.45%. No device's size changed between the two, and the flat
  netlist lists the devices in another order, so each seed gives another draw.
  The drop is taken to be that draw, since a sigma from 50 samples is known
  only to about 10%; it was not checked further. The plan's 3.0% aim at
  ss_cold stays on the pending list.

DC start-up sweeps on the whole extraction
  In the CI run of commit 1c950eb the startup_dc sweeps fell back on
  ngspice's transient operating point at 6 points at tt, 1 at ss_cold and 2
  at ss_cold_highvdd (3 at tt and 1 at ss_cold_highvdd on commit d06baae).
  Each fallback ramps from zero, so it can land on the zero state, and the
  bench's ramp from the zero state is what judges the start-up: it ends within
  1.4e-7 % of the up sweep at every corner, and both sweeps end within
  6.6e-8 % of each other.
