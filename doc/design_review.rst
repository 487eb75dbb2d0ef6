Varsub design review
====================

The plan was reviewed before any design work by working concrete cases through
it at the worst corner. Each finding below gives the failing case, its
severity, the fix that the design took, and the test or run that covers it with
that run's result. A second review of the plan added three more cases, listed
after the first fifteen.

Results are from the CI run of 2026-12-25 (``signoff run
signoff/varsub.toml`` on the schematics, five corners) unless another run is
named. The headroom figures are from ``signoff sim signoff/varsub.toml
headroom --corner ss_cold``, which no row reads.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - DR1
     - A PMOS diode stacked over m2's drain or over the m1 and m5 stack needs
       1.7 to 1.9 V at ss and -40 C, against 1.57 V.
     - Serious
     - m2's drain drives the mirror gate through an NMOS source follower, and
       every branch has a PMOS source on top. m5 sits in its own p-well.
     - op at ss_cold prints every saturation margin: the least is 153 mV
       (N copy). The design notes hold the hand estimate and the headroom
       bench's minimum supply of each branch (at most 1.414 V).
   * - DR2
     - With R_A of generic poly core A falls faster than core B, the wrong way
       round.
     - Serious
     - R_A is res_high_po. R_B has a res_generic_po segment, so its tc1 is
       the larger (see the third case of the second review for why R_B is
       mostly res_high_po).
     - temp_sweep prints each core's fall beside tc_ppm, and ``make plots``
       draws N*I1, M*I2 and Iref against temperature. The tc row is met at
       every corner, 74 to 101 ppm/C.
   * - DR3
     - The Iref spread over the corners reaches 7.5 and 13 uA.
     - Serious
     - Iref is centred between the two crossing corners, and both resistors
       are 2 um wide.
     - The iref row is met at every corner, 7.67 to 12.32 uA.
   * - DR4
     - A sizing that cancels at tt gives about 400 ppm/C at ff_hot_lowvdd.
     - Serious
     - The cores were sized against all five corners at once.
     - The tc row is met at every corner, worst 101 ppm/C at ff_hot_lowvdd.
       tc_typical reads 84 ppm/C.
   * - DR5
     - The output gate starts a full V_SG from its final value, so settling
       takes about 8 tau_F, 22 us at ss_cold with the plan's tau_F.
     - Serious
     - tau_F is 0.55 to 0.85 us over the corners, with the output gate
       capacitance included.
     - startup_fast is met at every corner, worst 8.8 us at ss_cold.
       startup_slow settles during the ramp (0 us). The enable_settle row
       reads at most 8.8 us.
   * - DR6
     - The bank's current pulse slews the rail at 1.2e8 to 3.1e8 V/s, and
       the output cascode's capacitance to the rail alone takes 4 to 14%.
     - Serious
     - The output mirror, its wells, C_F and its cascode bias run from vdd_f,
       filtered by 1.5 kohm of res_high_po and 20 pF of MIM. The aggressor
       bench reads raw points at 20 ps over the whole run.
     - The aggressor_deviation row is met at every corner, 0.10 to 0.35%.
       The ripple is 100.1 mV at tt, and the steepest rail slew is 5.0e7 to
       1.3e8 V/s over the corners. ``make aggressor-long`` (five tau_F)
       gives 0.11 to 0.35%, so the rectified shift has settled.
   * - DR7
     - Five tau_F of a 2 us filter at 10 ps steps is 10 to 30 CPU-minutes a
       corner.
     - Serious
     - The bank runs for 2.6 us, three tau_F at the slowest corner
       (0.85 us at ff_hot_lowvdd), at a uniform 20 ps step. The five tau_F
       record is ``make aggressor-long``, kept in doc/aggressor_long.txt.
     - Each run is one ngspice thread, so its wall time bounds its CPU
       time. In the CI run the five runs took 425 to 528 s (ss_cold_highvdd
       the longest), under 10 CPU-minutes each.
   * - DR8
     - A settling time taken against the record's own end passes an output
       stuck at zero.
     - Minor
     - Settling is taken against op's current, and no settle_us is printed
       when the final value is more than 1% off it.
     - pytest: test_settle_flat_zero_record_prints_no_settle and
       test_settle_final_off_operating_point_prints_no_settle pass.
   * - DR9
     - The startup_dc limit equals ngspice's default reltol.
     - Minor
     - The two supply sweeps run at reltol 1e-5.
     - The startup_dc row is met at every corner, at most 5.5e-8 %. signoff
       notes that the deck's first operating point converged only through
       ngspice's transient fallback; the sweeps themselves converge.
   * - DR10
     - A static detector keeps drawing current once running, and the disable
       clamps hold na and nb low, which is the inject condition.
     - Minor
     - The detector's two series pull-downs, gated by na and nb, hold node s
       near 10 mV once both cores run. With EN low, s is held low, so the
       injectors stay off.
     - The supply_current row reads 56.5 uA at tt. The project row
       disabled_current reads at most 0.009 uA at every corner.
   * - DR11
     - EN toggling with the supply up is never simulated.
     - Minor
     - The enable bench turns EN off at 10 us and on at 30 us.
     - The project row enable_settle is met at every corner, 4.8 to 8.8 us.
   * - DR12
     - An off PMOS on the filtered gate leaks through R_F at ff and 85 C.
     - Minor
     - The disable pull-up is on the diode side of R_F.
     - The iref row at ff_hot reads 10.88 uA, and at ff_hot_lowvdd 7.67 uA.
   * - DR13
     - The copies run at other drain voltages than their core devices.
     - Minor
     - The error is budgeted, not matched. The N copy's cascode holds its
       drain near 0.24 V against 0.57 V on m1.
     - op prints each copy's V_DS beside its core's. The M copy's V_SD rises
       with supply while core B's p2 falls, which adds about 1%/V to the line
       regulation (see the design notes).
   * - DR14
     - The device table's current density was misstated.
     - Minor
     - Corrected in the plan.
     - Nothing to run.
   * - DR15
     - The level shift of DR1 closes a local loop with two poles, which can
       ring or oscillate.
     - Serious
     - A MIM capacitor from m2's drain to vdd compensates each loop (4 pF in
       core A, 14 pF in core B).
     - The loop_stability row is met at every corner, 8.2 to 12.5%.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Fix
     - Covered by, and result
   * - 1
     - Iref is judged only at each corner's own temperature, so a chip can
       leave 7.5 to 12.5 uA at the other end of the range while every row
       passes.
     - Project rows iref_over_temperature_min and _max read the lowest and
       highest Iref of temp_sweep at every corner and both loads. Iref was
       recentred between those extremes.
     - Both rows are met, 7.57 uA at ff_hot_lowvdd and 12.43 uA at
       ss_cold_highvdd.
   * - 2
     - An overshoot taken against the settled change of a gate inside the
       loop reads thousands of percent, and one taken as I1's peak over its
       final value passes a barely stable loop.
     - The loop bench's overshoot is the largest excursion past the settled
       value on the side opposite the first peak, over that first peak, read
       on each core's mirror gate.
     - pytest: test_overshoot_damped_cosine and
       test_overshoot_analytic_values pass. The loop_stability row reads 8.2
       to 12.5%.
   * - 3
     - R_A and R_B are different poly materials, but every corner moves them
       together, which hides the subtraction's worst error.
     - R_B is mostly res_high_po with one res_generic_po segment in series.
       The op_materials bench sets the two sheet resistances at opposite
       limits, taken from the kit's high and low resistor corners, with
       typical transistors.
     - Project rows iref_materials_high_low and iref_materials_low_high are
       met, 8.17 and 11.69 uA.
