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
series, so I1 falls by about 1600 ppm/K and I2 by about 2900 ppm/K. The
transistors are sized so that N*I1 and M*I2 fall by the same current with
temperature and rise by nearly the same current with supply, and their
difference stays flat.

A wide-swing cascoded subtraction mirror sinks N*I1 from an internal node x
and sources M*I2 into it. A 1:1 wide-swing cascoded PMOS mirror copies the
difference into IOUT. The output mirror runs from a local supply filtered by
an RC of about 5 MHz, and its copy gates sit behind an RC filter of 0.58 to
0.88 us, so fast ripple on the rail reaches the output attenuated. A shared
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
row has two. The Source column says what was simulated: extraction means
varsub_cores and varsub_subtract extracted from their layouts (capacitance
only) with varsub_startup and varsub_output as schematics with junction areas
and estimated wire loads; model means the Verilog-A model. The Status column
is the sign-off tool's own verdict for the row.

.. characteristics: begin
.. characteristics: end

Rows not met
------------

These figures are missed. They stay listed in the project's pending list
with their reasons.

.. pending: begin
.. pending: end

Typical performance
-------------------

The plots are drawn by ``make plots`` (``python3 -m varsub.plots``) from the
records of the run named in each plot's corner.

.. image:: currents_vs_temperature.png

N*I1, M*I2 and Iref against temperature at tt, load at 0.6 V.

.. image:: currents_vs_supply.png

The same currents against the supply at 27 C.

.. image:: supply_rejection.png

Supply rejection, the output ripple over Iref for 1 V of supply ripple, at
each corner, load at 1.0 V.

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
you rely on the model's supply rejection: below 100 kHz the model shows up to
about 4 dB more rejection than the transistors, near 1 MHz the two agree
within about 2 dB, and above about 5 MHz the model shows less rejection than
the transistors, because it has no second pole.

.. model: begin
.. model: end

Layout
------

varsub_cores and varsub_subtract are drawn, with common-centroid mirrors,
interdigitated resistors, dummies and guard rings. varsub_startup and
varsub_output are still schematics, so the characteristics above simulate
them as schematics. Area is reported only.

.. area: begin
.. area: end

.. image:: layout_varsub_cores.png

.. image:: layout_varsub_subtract.png
