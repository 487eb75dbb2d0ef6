Varsub 10 uA current reference
==============================

Varsub is a 10 uA bias current reference for SKY130 chips whose analog blocks
share the 1.8 V rail with standard-cell logic. It needs no trimming, and its
output current moves little with temperature, with the supply and with the
switching noise of logic on the same rail. You connect it to the rail, drive
EN high, and take the output current from IOUT into a load held between 0.2
and 1.0 V, such as the diode of an NMOS mirror.

How it works
------------

Varsub takes the currents of two self-biased beta-multiplier cores and
subtracts them, Iref = N*I1 - M*I2 with N = 4 and M = 2. The two cores use
resistors with different temperature coefficients. Core A's resistor is
res_high_po, and core B's is res_high_po with a res_generic_po segment in
series, so I1 falls by about 1400 ppm/K and I2 by about 2450 ppm/K. The
transistors are sized so that N*I1 and M*I2 fall by the same current with
temperature, bend alike over the range, and rise by nearly the same current
with supply, and their difference stays flat. Each core's resistor driver is
cascoded from a bias branch of its own, and its PMOS sources are held by
cascodes biased below their gates, so each core's current moves less than
0.3 %/V with the supply before the subtraction.

A wide-swing cascoded subtraction mirror sinks N*I1 from an internal node x
and sources M*I2 into it. A 1:1 wide-swing cascoded PMOS mirror copies the
difference into IOUT. The output mirror runs from a local supply filtered by
an RC of about 5 MHz, and its copy gates sit behind a two-section RC filter
(tau_F of 1.3 to 2.0 us from its -3 dB point). The subtraction's copies take
their gates through resistors of their own, and the output's cascode bias
takes a filtered copy of core A's gate, so fast ripple on the rail reaches
the output attenuated. A shared
start-up circuit injects current into both cores until both run, and then
turns itself off.

::

   VDD ──┬────────────────┬────────────────────┬─────────────────────┐
         │                │                    │                     │
   EN ─► start-up ──────► core A (I1, R_A)     subtraction mirror    output mirror
         senses both  ◄── core B (I2, R_B)     sinks N*I1 from x     1:1, cascoded,
         cores            gates ─────────────► sources M*I2 into x   gates filtered
                                                   x ───────────────► (R_F, C_F) ──► IOUT

Pins
----

=====  =========  =================================================================
Pin    Type       Function
=====  =========  =================================================================
VDD    supply     1.62 to 1.98 V, may be shared with standard-cell logic
VSS    supply     ground
EN     input      high (VDD) enables; low (VSS) turns every bias and the output off
IOUT   output     Iref, sourced into a load between 0.2 and 1.0 V
=====  =========  =================================================================

EN is a CMOS gate input with no pull resistor. Drive it to a rail.

The start-up figures hold with EN at VDD through the supply ramp. If EN is
held low during power-up and raised after the ramp, the output settles later
and misses the start-up row's 20 us at ss_cold.

The enable figures are measured after EN has been low for 20 us with the
reference running, and the supply current with EN low is read in the last 5 us
of those 20 us. After a longer time with EN low the output settles later once
EN rises, and after a power-up with EN low it misses the enable row's 20 us at
ss_cold.

Operating conditions
--------------------

=========================  ===========  ===========  ======
Condition                  Min          Max          Unit
=========================  ===========  ===========  ======
Supply voltage, VDD        1.62         1.98         V
Junction temperature       -40          85           C
Load voltage at IOUT       0.2          1.0          V
Supply ramp to full VDD    10 us        1 ms
=========================  ===========  ===========  ======

The electrical characteristics below hold at five corners, which combine
process, supply, temperature and the resistor and capacitor corners of the
PDK:

=================  =======  ======  =====  ==========  ==========
Corner             Process  VDD     Temp   Resistors   Capacitors
=================  =======  ======  =====  ==========  ==========
tt                 tt       1.80 V  27 C   typical     typical
ss_cold            ss       1.62 V  -40 C  high        high
ff_hot             ff       1.98 V  85 C   low         low
ff_hot_lowvdd      ff       1.62 V  85 C   high        high
ss_cold_highvdd    ss       1.98 V  -40 C  low         low
=================  =======  ======  =====  ==========  ==========

Electrical characteristics
--------------------------

Each row of the table is one row of the specification or of the project's
own sign-off configuration. Min and Max are taken over the five corners and,
where the row names them, both load voltages (0.2 and 1.0 V) or the whole
temperature range. Typ is the tt value, once for each load voltage where the
row has two. The Source column says what was simulated. Every row ran on
the extraction of the whole macro (capacitance only), with the real wiring
between the blocks, except the leaf blocks' own rows, which ran on each
block's extraction alone. Every row except the sigma row, which draws the
PDK's device mismatch, is for nominal devices, without mismatch. Model means
the Verilog-A model. The Status column is the sign-off tool's own verdict for
the row. It reads "on the schematic" for the two aggressor rows, because
their bench's buffer bank is made of the PDK's standard cells, which are
simulated from their SPICE netlists.

.. characteristics: begin

Figures from the CI run of commit e162c5c (.ci/run on a clean clone, 2026-12-26) (varsub SIGNOFF PASS, varsub_cores SIGNOFF PASS, varsub_subtract SIGNOFF PASS, varsub_startup SIGNOFF PASS, varsub_output SIGNOFF PASS, varsub_top SIGNOFF PASS). Generated by ``python3 -m varsub.datasheet`` from that run's values; do not edit by hand.

.. list-table::
   :header-rows: 1
   :widths: 34 8 12 8 6 14 14 14

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
     - Status
   * - Output current at typical, load at 0.2 V and 1.0 V
     - 9.38
     - 9.382 / 9.38
     - 9.382
     - uA
     - min 7.5, max 12.5
     - extraction of the whole varsub
     - met
   * - Output current, load at 0.2 V and 1.0 V
     - 7.79
     - 9.382 / 9.38
     - 11.71
     - uA
     - min 7.5, max 12.5
     - extraction of the whole varsub
     - met
   * - Temperature coefficient, box method over -40 to 85 C
     - 22.8
     - 22.8 / 22.84
     - 44.96
     - ppm/C
     - max 400
     - extraction of the whole varsub
     - met
   * - Temperature coefficient at typical, box method over -40 to 85 C
     - 22.8
     - 22.8 / 22.84
     - 22.84
     - ppm/C
     - max 200 (stretch)
     - extraction of the whole varsub
     - met (stretch)
   * - Line regulation, box method over 1.62 to 1.98 V
     - 0.03156
     - 0.07664 / 0.08872
     - 0.1892
     - %/V
     - max 2
     - extraction of the whole varsub
     - met
   * - Supply rejection at 1 MHz
     - 32.08
     - 34.92
     - 37.66
     - dB
     - min 30 (stretch)
     - extraction of the whole varsub
     - met (stretch)
   * - Peak output deviation under the buffer bank, load at 1.0 V
     - 0.4503
     - 0.9752
     - 1.16
     - %
     - max 5
     - extraction of the whole varsub
     - met on the schematic
   * - Rail ripple at the reference under the buffer bank
     - 99.69
     - 99.69
     - 99.69
     - mV
     - min 90, max 110
     - extraction of the whole varsub
     - met on the schematic
   * - Settling to 1% after the end of a 10 us supply ramp
     - 5.856
     - 11.64
     - 16.77
     - us
     - max 20
     - extraction of the whole varsub
     - met
   * - Settling to 1% after the end of a 1 ms supply ramp
     - 0
     - 0
     - 0
     - us
     - max 20
     - extraction of the whole varsub
     - met
   * - Up and down DC supply sweeps, difference at the corner supply
     - 6.396e-09
     - 6.396e-09
     - 6.547e-08
     - %
     - max 0.1
     - extraction of the whole varsub
     - met
   * - Output current at the end of the up DC supply sweep
     - 7.79
     - 9.38
     - 11.71
     - uA
     - min 7.5
     - extraction of the whole varsub
     - met
   * - Overshoot after a 1% current step into each core's mirror gate, the larger of the two cores
     - 0.0927
     - 0.705
     - 2.848
     - %
     - max 20
     - extraction of the whole varsub
     - met
   * - Settling to 1% after a 50 mV supply step with 1 ns edges
     - 0
     - 0
     - 0
     - us
     - max 20
     - extraction of the whole varsub
     - met
   * - Sigma of the output current over its mean, 50 fixed-seed samples
     - 0.02644
     - 0.02644
     - 0.02644
     - 
     - max 0.05
     - extraction of the whole varsub
     - met
   * - Supply current, output included, from a settled transient
     - 63.94
     - 63.94
     - 63.94
     - uA
     - max 120
     - extraction of the whole varsub
     - met
   * - Verilog-A model against the transistors, output current over -40 to 85 C
     - 0.4108
     - 0.4108
     - 1.215
     - %
     - max 2
     - model against extraction of the whole varsub
     - met
   * - Lowest output current over -40 to 85 C, load at 0.2 V and 1.0 V
     - 7.752
     - 9.357 / 9.356
     - 11.67
     - uA
     - min 7.5
     - extraction of the whole varsub
     - met
   * - Highest output current over -40 to 85 C, load at 0.2 V and 1.0 V
     - 7.79
     - 9.384 / 9.382
     - 11.74
     - uA
     - max 12.5
     - extraction of the whole varsub
     - met
   * - Temperature coefficient, box method over -40 to 85 C, with the cores' curvatures matched
     - 22.8
     - 22.8 / 22.84
     - 44.96
     - ppm/C
     - max 50
     - extraction of the whole varsub
     - met
   * - Temperature coefficient at typical, box method over -40 to 85 C, with the cores' curvatures matched
     - 22.8
     - 22.8 / 22.84
     - 22.84
     - ppm/C
     - max 25
     - extraction of the whole varsub
     - met
   * - Supply slope of core A's current as the N copy mirrors it (na replica), box method over 1.62 to 1.98 V
     - 0.05963
     - 0.05963 / 0.05963
     - 0.07988
     - %/V
     - max 0.3
     - extraction of the whole varsub
     - met
   * - Supply slope of core B's current (nb replica), box method over 1.62 to 1.98 V
     - 0.1625
     - 0.2042 / 0.2042
     - 0.283
     - %/V
     - max 0.3
     - extraction of the whole varsub
     - met
   * - Line regulation, box method over 1.62 to 1.98 V, with the cores' supply slopes cancelled
     - 0.03156
     - 0.07664 / 0.08872
     - 0.1892
     - %/V
     - max 0.2
     - extraction of the whole varsub
     - met
   * - Output current with high-resistance poly at its high limit and generic poly at its low limit
     - 8.096
     - 8.096
     - 8.096
     - uA
     - min 7.5, max 12.5
     - extraction of the whole varsub
     - met
   * - Output current with high-resistance poly at its low limit and generic poly at its high limit
     - 11.26
     - 11.26
     - 11.26
     - uA
     - min 7.5, max 12.5
     - extraction of the whole varsub
     - met
   * - Output within 1% of its operating point after EN rises with the supply up, load at 1.0 V
     - 10.49
     - 12.78
     - 15.67
     - us
     - max 20
     - extraction of the whole varsub
     - met
   * - Supply current with EN low, leakage only
     - 0.005396
     - 0.007658
     - 0.01015
     - uA
     - max 1
     - extraction of the whole varsub
     - met
   * - Output current of the Verilog-A model, fitted at typical from the block benches, at 27 C and 1.8 V
     - 9.365
     - 9.365
     - 9.365
     - uA
     - min 7.5, max 12.5
     - model
     - met
   * - Core A's current I1 at the corner's temperature and supply, block alone with the start-up
     - 3.758
     - 4.916
     - 6.608
     - uA
     - min 3, max 7.5
     - extraction of varsub_cores
     - met
   * - Current that the N copy sinks from x over core A's current I1, at the corner's temperature, block alone
     - 3.831
     - 3.872
     - 3.891
     - 
     - min 3.7, max 4.1
     - extraction of varsub_subtract
     - met
   * - Supply current of the start-up with both cores running and EN high, from a settled transient, block alone
     - 0.1044
     - 0.1804
     - 0.2787
     - uA
     - max 1
     - extraction of varsub_startup
     - met
   * - Output current over the current drawn from x, at the corner's temperature, block alone
     - 1
     - 1
     - 1
     - 
     - min 0.97, max 1.03
     - extraction of varsub_output
     - met
   * - Output current at typical on the extraction of the whole macro, load at 0.2 V and 1.0 V
     - 9.38
     - 9.382 / 9.38
     - 9.382
     - uA
     - min 7.5, max 12.5
     - extraction of varsub
     - met

.. characteristics: end

Rows not met
------------

Every row of the specification and every project row is met at every
corner, the line regulation aim of 0.2 %/V and the two cores' own supply
slopes of 0.3 %/V included. One aim of the design plan that the
specification does not bound is missed, and stays on the project's pending
list with its reason.

- Mismatch at ss_cold (plan aim, 3.0%): sigma/mean of the output current is
  3.05% at ss_cold and 2.44% at ff_hot in 50 fixed-seed samples on the whole
  extraction (``make mismatch-corners`` on the tree of commit bdd03d1). The
  sigma row (5%) is judged at tt.

Typical performance
-------------------

The plots are drawn by ``make plots`` (``python3 -m varsub.plots``) from the
records of the CI run of commit e162c5c, named at each plot's foot, on the
whole extraction. The two current plots come from the
plots bench, which no row uses and which ``make plots`` runs at tt on the
same clone after the CI run.

.. image:: currents_vs_temperature.png

N*I1, M*I2 and Iref against temperature at tt, load at 0.6 V.

.. image:: currents_vs_supply.png

The same currents against the supply at tt, each as its change from its own value at 1.8 V, so that the cancellation of the two cores' supply slopes can be seen.

.. image:: supply_rejection.png

Supply rejection, the output ripple over Iref for 1 V of supply ripple, at
each corner, load at 1.0 V. Below about 10 kHz the rejection is the line
regulation, which the cancelled supply slopes lift to 49 to 64 dB at 1 kHz.
At the decades from 100 kHz to 100 MHz it is 19 to 28 dB, except near 1 MHz,
where it rises to 32 to 38 dB: there the ripple that passes the two-section
gate filter cancels part of the ripple that reaches IOUT directly through the
output cascodes' drain capacitance (figures from the CI run named in the table
below). Do not count on the notch away from 1 MHz. If your load needs more
than about 19 dB above 10 MHz, filter VDD ahead of Varsub.

You can read the rejection at each decade and the TC at every corner below.
The TC column is the box figure over -40 to 85 C at each corner's process
and supply. The curvature of the two cores is matched, so with nominal
devices the TC is at most 25 ppm/C at tt and at most 50 ppm/C at every
corner (project rows). The flat TC is the small difference of two much larger
slopes, so under device mismatch most parts exceed 25 ppm/C at tt and many
exceed 50 ppm/C.

.. corners: begin

Figures from the CI run of commit e162c5c (.ci/run on a clean clone, 2026-12-26) (varsub SIGNOFF PASS). The supply rejection is interpolated in log frequency from each corner's psrr sweep, and TC is the row "Temperature coefficient, box method over -40 to 85 C". Generated by ``python3 -m varsub.datasheet`` from that run's records; do not edit by hand.

.. list-table::
   :header-rows: 1
   :widths: 16 9 9 9 9 9 9 15 15

   * - Corner
     - 1 kHz (dB)
     - 10 kHz (dB)
     - 100 kHz (dB)
     - 1 MHz (dB)
     - 10 MHz (dB)
     - 100 MHz (dB)
     - TC, load at 0.2 V (ppm/C)
     - TC, load at 1.0 V (ppm/C)
   * - tt
     - 59.2
     - 42.9
     - 26.6
     - 34.9
     - 19.2
     - 21.3
     - 22.8
     - 22.8
   * - ss_cold
     - 48.8
     - 40.1
     - 25.2
     - 32.5
     - 19.0
     - 22.4
     - 27.3
     - 27.4
   * - ff_hot
     - 63.8
     - 44.2
     - 27.2
     - 33.1
     - 19.5
     - 20.7
     - 25.2
     - 25.2
   * - ff_hot_lowvdd
     - 57.6
     - 41.0
     - 26.3
     - 37.7
     - 19.3
     - 20.7
     - 40.0
     - 40.0
   * - ss_cold_highvdd
     - 58.9
     - 44.9
     - 27.5
     - 32.1
     - 19.4
     - 20.7
     - 44.9
     - 45.0

.. corners: end

.. image:: startup.png

Start-up after a 10 us supply ramp at tt, load at 1.0 V. While VDD is below
the load voltage, the load drives current back into IOUT through the output
transistor's drain junction (the negative current at the start). If your load
is held up by another supply during power-up, limit that current.

.. image:: aggressor.png

The output under a bank of switching buffers on the shared rail behind a
package RLC, tt, load at 1.0 V.

.. image:: model_temperature.png

Iref of the Verilog-A model and of the transistors against temperature at tt.

Behavioural model
-----------------

model/varsub_model.va is a Verilog-A model of Varsub with the same pins
(VDD, VSS, EN, IOUT) that you can simulate in place of the transistors. It
computes

  Iref = gain(T, V) * (N(T, V) * I1(T, V) - M(T, V) * I2(T, V))

where I1 and I2 are quadratic in temperature and linear in supply, and N, M
and the output gain are linear in both. Supply ripple also reaches the output
through an equivalent capacitance c_x from the supply into x, and the result
passes a first-order low-pass of tau_F, the output filter's time constant.
With EN low the output and the supply current are off. The output current
falls off as the load voltage approaches VDD (v_knee, 0.1 V). The supply
current is a constant, idd, taken from the transistors at the corner.

Compile it with OpenVAF and load it through ngspice's OSDI loader::

   make model        # openvaf model/varsub_model.va -o build/model/varsub_model.osdi

   * in .spiceinit
   osdi build/model/varsub_model.osdi

   * in the netlist
   .include varsub_model.params
   nref vdd 0 en iout varsub_model

Every parameter is a model parameter, so it goes on the ``.model`` card. The
model bench (``signoff sim signoff/varsub.toml model --corner CORNER``) fits
the card for a corner from the block benches and writes it to
varsub_model.params in its run folder. The parameters are:

============  ==============================================================
Parameter     Meaning
============  ==============================================================
i1_a0..a2     core A's current about 27 C (A, A/C, A/C2)
i1_supply     core A's relative supply slope (1/V)
i2_a0..a2     core B's current about 27 C
i2_supply     core B's relative supply slope (1/V)
n0, n1        effective N at 27 C and its slope (1/C)
n_supply      effective N's supply slope (1/V)
m0, m1        effective M at 27 C and its slope (1/C)
m_supply      effective M's supply slope (1/V)
gain0, gain1  output mirror gain at 27 C and its slope (1/C)
gain_supply   output mirror gain's supply slope (1/V)
c_x           supply-to-x coupling (F)
tau_f         output filter time constant (s)
vdd_ref       supply about which the supply slopes are taken (V)
idd           supply current with EN high, output current excluded (A)
============  ==============================================================

The model matches the transistors on Iref over -40 to 85 C within 2% at
every corner (the model_temperature row). It has no start-up behaviour, no
mismatch, and no rectification of fast ripple, so it will not show the
aggressor deviation. Its ripple transfer is first-order. ``make
model-spectrum`` compares it with the transistors from 10 Hz to 100 MHz at
every corner and keeps the record in doc/model_spectrum.txt. Read it before
you rely on the model's supply rejection. From 10 kHz to 100 kHz the model
reads 3.5 to 4.6 dB more rejection than the transistors at every corner. Near
1 MHz the transistors show 32 to 40 dB where the model shows 27 to 28 dB, because the model has neither the
second filter section nor the output's direct path, whose partial
cancellation makes the transistors' notch there. From 10 MHz to 100 MHz the
transistors show 20 to 24 dB against the model's 27 to 28 dB. At 1 kHz at
ss_cold the model shows 8.6 dB more rejection than the transistors (record of
the whole extraction on the tree of commit bdd03d1).
The model's error against
the transistors over temperature and its own output current at typical are
rows of the electrical characteristics table above.

Layout
------

The whole macro is drawn, 334.31 x 316.42 um (105782 um2 of bounding box,
69% of it covered by the four blocks). varsub_cores sits at the top. A
routing channel of met2 tracks runs under it, and varsub_output, varsub_subtract
and varsub_startup sit below the channel, left to right. The subtraction sits
against the cores, so that the N and M ratios span only the channel. Inside the
blocks the mirrors are common-centroid arrays with dummies, the resistors are
interdigitated, and every block has guard rings. The macro uses li and met1 to
met4, with MIM capacitors between met3 and met4, and has no keep-out of its
own beyond its bounding box.

The pins are on met2 at the left edge. Their heights are measured from the
macro's bottom edge, and each pin reaches 2 um into the macro.

========  ====================  ===========
Pin       Height (um)           Width (um)
========  ====================  ===========
EN        170.15 to 170.45      0.30
VDD       168.85 to 169.85      1.00
IOUT      162.85 to 163.15      0.30
VSS       161.55 to 162.55      1.00
========  ====================  ===========

===============  ===================  ===========
Cell             Size (um)            Area (um2)
===============  ===================  ===========
varsub_cores     236.72 x 144.47      34201
varsub_subtract  105.60 x 87.69       9259.5
varsub_startup   45.91 x 43.66        2004.2
varsub_output    172.30 x 160.04      27576
varsub (top)     334.31 x 316.42      105782
===============  ===================  ===========

The areas are those that signoff reported (``CELL.area_um2``) in the CI run of
commit e162c5c, and the sizes are the bounding boxes that the layout scripts
wrote in that run.

.. image:: layout_varsub.png

.. image:: layout_varsub_cores.png

.. image:: layout_varsub_subtract.png

.. image:: layout_varsub_startup.png

.. image:: layout_varsub_output.png
