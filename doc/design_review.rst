Varsub design review
====================

The plan was reviewed before any design work by working concrete cases through
it at the worst corner. Each finding below gives the failing case, its
severity, the fix that the design took, and the test or run that covers it with
that run's result. A second review of the plan added three more cases, listed
after the first fifteen, and the review of the first release added DR16 to
DR25. The review of the plan for the fourth to sixth releases added DR26 to
DR31, and the review of the fourth release DR32 to DR35, listed last.

Results are from the local run of ``signoff run signoff/varsub.toml`` on
commit 2d7c326 (2026-12-25, five corners), which simulates varsub_cores and
varsub_subtract from their extracted layouts and varsub_startup and
varsub_output from their schematics, unless another run is named. The drawn
cells' own checks are from the local runs of ``signoff run
signoff/varsub_cores.toml`` and ``signoff run signoff/varsub_subtract.toml``
on the same commit. The headroom and margin figures are from ``signoff sim
signoff/varsub.toml headroom --corner ss_cold`` and ``signoff sim
signoff/varsub.toml margins --corner ss_cold --schematic``, which no row
reads. DR26 to DR28 take their results from the CI run of commit 82cb5e1
(``.ci/run`` on a clean clone with an empty HOME and only the system
directories on PATH, 2026-12-25), where every configuration ended SIGNOFF
PASS. Where the fourth release changed the result of an earlier entry, that
entry ends with the figure from the same CI run.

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
     - The margins bench at ss_cold prints V_DS - V_DSsat of each group:
       at least 141 mV on every cascode and copy, and 50 to 60 mV on p1, p2
       and the M copy, whose V_SD their cascodes set. The design notes hold
       the hand estimate and the headroom bench's minimum supply of each
       branch (at most 1.424 V).
   * - DR2
     - With R_A of generic poly core A falls faster than core B, the wrong way
       round.
     - Serious
     - R_A is res_high_po. R_B has a res_generic_po segment, so its tc1 is
       the larger (see the third case of the second review for why R_B is
       mostly res_high_po).
     - temp_sweep prints each core's fall beside tc_ppm, and ``make plots``
       draws N*I1, M*I2 and Iref against temperature. The tc row is met at
       every corner, 112 to 139 ppm/C.
   * - DR3
     - The Iref spread over the corners reaches 7.5 and 13 uA.
     - Serious
     - Iref is centred between the two crossing corners, and both resistors
       are 2 um wide.
     - The iref row is met at every corner, 7.71 to 12.15 uA.
   * - DR4
     - A sizing that cancels at tt gives about 400 ppm/C at ff_hot_lowvdd.
     - Serious
     - The cores were sized against all five corners at once.
     - The tc row is met at every corner, worst 139 ppm/C at
       ss_cold_highvdd. tc_typical reads 128 ppm/C. Fourth release: 23.5 to
       49.1 ppm/C over the corners, 24.3 ppm/C at tt, after the curvature
       match (DR27).
   * - DR5
     - The output gate starts a full V_SG from its final value, so settling
       takes about 8 tau_F, 22 us at ss_cold with the plan's tau_F.
     - Serious
     - tau_F is 0.55 to 0.85 us over the corners, with the output gate
       capacitance included.
     - startup_fast is met at every corner, worst 4.8 us at ss_cold.
       startup_slow settles during the ramp (0 us). The enable_settle row
       reads at most 7.4 us. Fourth release: the two-section filter puts
       tau_F at 1.26 to 1.99 us, startup_fast reads at most 6.49 us and
       enable_settle at most 15.5 us (ss_cold).
   * - DR6
     - The bank's current pulse slews the rail at 1.2e8 to 3.1e8 V/s, and
       the output cascode's capacitance to the rail alone takes 4 to 14%.
     - Serious
     - The output mirror, its wells, C_F and its cascode bias run from vdd_f,
       filtered by 1.5 kohm of res_high_po and 20 pF of MIM. The aggressor
       bench reads raw points at steps of at most 100 ps over the whole run.
     - The aggressor_deviation row is met at every corner, 0.27 to 0.68%.
       The ripple is 99.6 mV at tt, and the steepest rail slew is 5.0e7 to
       1.3e8 V/s over the corners. ``make aggressor-long`` (five tau_F,
       run on the extracted netlists of commit 1699e61, record in
       doc/aggressor_long.txt) gives 0.27 to 0.68%, the same as three tau_F,
       so the rectified shift has settled. Fourth release: 0.18 to 0.49%,
       and 0.18 to 0.49% over seven tau_F of the new filter (DR28).
   * - DR7
     - Five tau_F of a 2 us filter at 10 ps steps is 10 to 30 CPU-minutes a
       corner.
     - Serious
     - The bank runs for 2.6 us, three tau_F at the slowest corner
       (0.85 us at ff_hot_lowvdd), at steps of at most 100 ps. The five
       tau_F record is ``make aggressor-long``, kept in
       doc/aggressor_long.txt.
     - Each run is one ngspice thread, so its wall time bounds its CPU
       time. ``signoff sim signoff/varsub.toml aggressor`` on the tree of
       the commit that set the 100 ps step took 386 to 407 s a corner,
       five in parallel, under 10 CPU-minutes each, with KLU and gear
       integration (see the design notes). Fourth release: see DR28.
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
     - The startup_dc row is met at every corner, at most 3.6e-8 %
       (``signoff sim`` at the five corners, commit 818ce86). Under signoff's
       HSPICE compatibility every point of a dc sweep is a fresh
       operating-point search. With 200 iterations a gmin or source step, no
       point of either sweep falls back on the transient search (design
       notes, "Transient fallback in the DC start-up sweeps").
   * - DR10
     - A static detector keeps drawing current once running, and the disable
       clamps hold na and nb low, which is the inject condition.
     - Minor
     - The detector's two series pull-downs, gated by na and nb, hold node s
       near 10 mV once both cores run. With EN low, s is held low, so the
       injectors stay off.
     - The supply_current row reads 59.8 uA at tt. The project row
       disabled_current reads at most 0.0095 uA at every corner.
   * - DR11
     - EN toggling with the supply up is never simulated.
     - Minor
     - The enable bench turns EN off at 10 us and on at 30 us.
     - The project row enable_settle is met at every corner, 4.5 to 7.4 us.
   * - DR12
     - An off PMOS on the filtered gate leaks through R_F at ff and 85 C.
     - Minor
     - The disable pull-up is on the diode side of R_F.
     - The iref row at ff_hot reads 10.97 uA, and at ff_hot_lowvdd 7.71 uA.
   * - DR13
     - The copies run at other drain voltages than their core devices.
     - Minor
     - The error is budgeted, not matched. The N copy's cascode holds its
       drain near 0.24 V against 0.57 V on m1.
     - op prints each copy's V_DS beside its core's. The line bench prints
       the drift of each copy's difference to its core device over the
       supply range: 2.3 to 2.8 mV for the N copy and at most 0.03 mV for
       the M copy (see DR21).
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
       core A, 14 pF in core B), with a zero resistor in series (12 kohm and
       8 kohm) since the cascodes went in (DR16).
     - The loop_stability row is met at every corner, 3.5 to 5.7%.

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
     - Both rows are met, 7.71 uA at ff_hot_lowvdd and 12.26 uA at
       ss_cold_highvdd.
   * - 2
     - An overshoot taken against the settled change of a gate inside the
       loop reads thousands of percent, and one taken as I1's peak over its
       final value passes a barely stable loop.
     - The loop bench's overshoot is the largest excursion past the settled
       value on the side opposite the first peak, over that first peak, read
       on each core's mirror gate.
     - pytest: test_overshoot_damped_cosine and
       test_overshoot_analytic_values pass. The loop_stability row reads 3.5
       to 5.7%.
   * - 3
     - R_A and R_B are different poly materials, but every corner moves them
       together, which hides the subtraction's worst error.
     - R_B is mostly res_high_po with one res_generic_po segment in series.
       The op_materials bench sets the two sheet resistances at opposite
       limits, taken from the kit's high and low resistor corners, with
       typical transistors.
     - Project rows iref_materials_high_low and iref_materials_low_high are
       met, 8.14 and 11.76 uA.

Review of the first release
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - DR16
     - Line regulation was 2.61 %/V at ss_cold (limit 2). Each core moved
       2.6 and 4.7 %/V, and the subtraction cancelled them through the
       channel-length modulation of core B's 0.6/0.5 um m2.
     - Serious
     - Each core's slope was lowered at its cause: p1 and p2 are cascoded by
       10/0.35 um units on the mirror gate, each follower sits in its own
       p-well, core B's m2 is 1.2/1 um, and the M copy has the same
       cascodes as p2.
     - The line_regulation row is met at every corner, 0.02 to 1.15 %/V.
       The line bench prints core A at 1.00 to 1.47 %/V and core B at 2.50
       to 2.82 %/V, so the plan's 1 %/V for each core is not reached; the
       design notes give what is left (m2's drain). Fourth release: the
       row reads 0.12 to 1.45 %/V, and core B moves 4.38 to 5.30 %/V with
       its short m2 (DR27), still listed in signoff/pending.
   * - DR17
     - Supply rejection at 1 MHz was 4.2 dB at ss_cold: the followers'
       bodies on vss let the mirror gates lag vdd by 0.36 and 0.11 V for
       each volt.
     - Serious
     - The followers' bodies are on their sources. The filter stays as
       built (DR24).
     - The supply_rejection stretch row is missed: 15.4 to 16.8 dB on the
       extracted netlists (19.4 to 21.2 dB on the schematics, ``signoff sim
       signoff/varsub.toml psrr`` at each corner before the cells were
       drawn). The psrr bench prints 1 kHz to 100 MHz: 37.6 to 59.6 dB at
       1 kHz, 18.5 to 23.3 dB at 100 MHz. Listed in signoff/pending.
       Fourth release: met at 35.9 to 41.8 dB (DR26), and taken off
       signoff/pending.
   * - DR18
     - half_m_copy patched only varsub_subtract's netlist, which signoff no
       longer simulates once the cell is drawn.
     - Serious
     - The patch now changes the netlist and the layout script together,
       and the fault's build command rebuilds the GDS.
     - The faults check of the run: half_m_copy is caught by the
       iref_typical row, which reads 14.07 uA at tt against 7.5 to 12.5.
   * - DR19
     - A constant N in the model is 2.5 to 4% wrong at the temperature
       ends.
     - Serious
     - subtract_block sweeps varsub_subtract over -40 to 85 C and prints N
       and M with linear fits in temperature for the model of the third
       release.
     - subtract_block at the five corners (design notes, "Block benches at
       the corners"): N 3.83 to 3.92 with a slope of 6.9e-4 per K, fit error
       0.17%. The model_temperature row is not built yet and is listed in
       signoff/pending.
   * - DR20
     - Iref over temperature had 1% of margin at the crossing corners, and
       extraction lengthens each res_high_po by its heads.
     - Serious
     - Each resistor is drawn so that the length that Magic extracts equals
       the schematic's, and Iref was centred again after the repairs.
     - The iref row is met at 7.71 to 12.15 uA, and
       iref_over_temperature_min and _max at 7.71 and 12.26 uA, on the
       extracted netlists. ``make extraction-shift`` (op at tt, record in
       doc/extraction_shift.txt): 9.58655 uA on both, a shift of 0%.
   * - DR21
     - A 50 mV allowance on each copy's drain voltage is 3.7 %/V.
     - Minor
     - The budget is 4 mV of drift for the N copy and 20 mV for the M copy
       over 1.62 to 1.98 V.
     - The line bench prints drift_n_mv at 2.26 to 2.80 mV and drift_m_mv at
       0.018 to 0.024 mV, inside both budgets at every corner.
   * - DR22
     - A mirror gate within 0.5% of the ripple still gives about 27 dB.
     - Minor
     - The aim is 0.2% at 1 MHz.
     - Not reached: the psrr bench prints gate_a_pct and gate_b_pct at 1.1
       to 3.6% on the extracted netlists (0.57 to 2.1% on the schematics).
       The design notes give the cause at m2's drain.
   * - DR23
     - A missing contact is no layout fault.
     - Minor
     - The layout fault ncopy_drain_via leaves out the via from one N-copy
       unit's drain to ns, which changes connectivity.
     - The faults check of ``signoff run signoff/varsub_subtract.toml``:
       caught by LVS, which finds one N-copy unit with its drain on a net of
       its own. That run ends SIGNOFF PASS.
   * - DR24
     - A longer output filter would push the aggressor run past its CPU
       budget.
     - Minor
     - tau_F stays as built.
     - The aggressor run took 541 to 595 s a corner in the run (one thread
       each, wall time bounding CPU time), and 522 to 545 s in the CI run on
       commit 089eb14, under the 10-minute budget. On a slower machine the
       same 20 ps step took about 16 minutes at tt alone; with the step at
       most 100 ps the five corners took 386 to 407 s (see DR7), and 484 to
       503 s in the CI run on commit e7014b6. Fourth release: the second
       filter section went in with the faster bench of DR28.
   * - DR25
     - At ss_cold the start-up released, the output rose to about 8 uA and
       fell back to zero before it settled.
     - Minor
     - The release is slowed (a 0.42/10 um inverter pull-up and 1 pF on
       kick_n), so the injectors hand over while the core loops take hold.
     - startup_fast at ss_cold saves kick_n, na and nb: na peaks at 0.70 V
       0.2 us after the ramp and settles at 0.64 V, nb rises without a
       dip, and the output rises once and settles 4.81 us after the ramp.
       The startup_fast row is met at every corner, at most 4.81 us.


Review of the plan for the fourth to sixth releases
---------------------------------------------------

DR29 is covered by the sixth release. DR30 and DR31 belong to a later
release and are listed with the fix that the plan takes; they have no covering
run yet.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - DR26
     - A capacitor from da and db straight to vdd makes the rejection
       worse (19.4 to 17.5 dB at ss_cold, loop overshoot up to 15%), and
       matching core B's high-frequency ripple to core A's cannot hold
       across the corners.
     - Serious
     - Both levers were dropped. psrr_paths, run before any change, put the
       ripple at x (57 to 87% of Iref per volt at 1 MHz) and the single
       output pole at 13 to 14 dB. The levers taken act outside the core
       loops: each copy's gates behind 92 kohm and their own gate
       capacitance, a second 123 kohm and 2.5 pF section in the output gate
       filter, and na filtered by 246 kohm and 2.5 pF into the output's
       cascode bias units, which had carried na's ripple into the cascode
       node.
     - psrr_paths at every corner before (commit 9359aed) and after
       (commit 9ca2f52), with each lab attempt, in the design notes
       ("Supply rejection"). The supply_rejection row is met at every
       corner, 35.9 to 41.8 dB at 1 MHz (worst ss_cold_highvdd). Between
       100 kHz and 100 MHz the rejection is 22 to 26 dB except near 1 MHz,
       where the gate path cancels part of the direct path at the output;
       the datasheet says so beside its curve.
   * - DR27
     - Cancelling both the slope and the curvature leaves a pure cubic,
       56 to 66 ppm/C.
     - Serious
     - Core B's m2 became a 1.5/0.25 um device and core A's m2 units run
       at L = 2 um, which takes the quadratic term from -1.08 to -1.23% to
       -0.22 to -0.32% of Iref. The rest of the bend is the N copy's own, so
       the linear term was set near minus the cubic term. The cores block
       bench prints each core's fitted slope and curvature and
       N*I1'' - M*I2'', and temp_sweep prints the linear, quadratic and
       cubic terms.
     - The project rows tc_all_corners (50 ppm/C) and tc_typical_matched
       (25 ppm/C at tt) are met: 23.5 to 49.1 ppm/C over the corners
       (worst ss_cold_highvdd), 24.3 ppm/C at tt. Iref over temperature
       spans 7.92 to 11.96 uA. The costs (sigma 3.38% at tt, core B's
       supply slope) are in the design notes ("Curvature").
   * - DR28
     - A second output pole would run the aggressor past its CPU budget,
       and three tau of the slower pole reads the rectified shift at about
       80% of its final value.
     - Serious
     - The bank is one buf_16 instance with m=10, with two calls of the
       kit's transistors that carry the multiplier into the cell, and runs
       for 4.7 tau_f with tau_f = 2.0 us, the slowest corner's tau_F
       (9.4 us). ``make aggressor-long`` runs it for seven (14 us).
     - The aggressor rows are met: deviation 0.18 to 0.49%, ripple
       99.85 mV at tt. Each corner's ngspice analysis took 185 to 198 s in
       the CI run, five corners beside the other benches, and the whole CI
       took 463 s. Each corner's deck from that run, run again by hand
       under /usr/bin/time with the five corners side by side, used 177 to
       184 CPU-seconds (user and system) and read the same deviation. ``make aggressor-long`` on commit c7d487c reads the same
       deviations within 0.1% of themselves, so the shift has settled.
   * - DR29
     - No row judges the wiring between the drawn blocks.
     - Serious
     - The sixth release draws the whole macro. The main configuration
       lists the top cell with its layout, so every row runs on the whole
       extraction, and the top level's estimated wire loads are gone. The
       leaf configurations still judge each leaf alone, and
       signoff/varsub_top.toml judges the top cell's DRC, LVS and Iref at tt.
     - Every row of the main configuration is met at every corner on the
       whole extraction in the CI run of commit e162c5c. The supply rejection
       at 1 MHz reads 32.1 to 37.7 dB (worst ss_cold_highvdd), after the
       output's cascode plate and C_B were widened, and the aggressor
       deviation 0.45 to 1.16%. The top wiring moved the rejection at
       100 MHz until IOUT's track stopped crossing the output's stubs (design
       notes, "Top cell"). Iref at tt moves by less than 0.001% between the
       schematics, each leaf extracted alone and the whole extraction
       (``make extraction-shift``, doc/extraction_shift.txt).
   * - DR30
     - A 20 uA setting changes the filter of the 10 uA setting.
     - Minor
     - Planned for the release with the programmable range: 10 uA is the top setting, and the
       copy is split into finer units with the same total gate area.
     - Planned: the output block's tau_F at each code.
   * - DR31
     - The example settings need a decoder, which is logic.
     - Minor
     - Planned for the release with the programmable range: three pins, each switching one
       binary-weighted group of copy units through its own inverter.
     - Planned: the range rows at every code.

Review of the fourth release
----------------------------

DR32 to DR35 came from reading the fourth release (the CI run of commit
451775e) against the plan's section "Fifth release: supply cancellation". Their
results are from the CI run of commit 8953bc2 (``.ci/run`` on a clean clone
with an empty HOME and only the system directories on PATH, 2026-12-25),
except where another run is named. The headroom figures are from ``signoff
sim signoff/varsub.toml headroom --schematic`` at ss_cold and ff_hot_lowvdd on
commit 127a3a9 (at 1.57 V), which no row reads.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - DR32
     - An m2 cascode alone leaves na and nb moving 0.4 to 0.9 %/V, because
       c1 takes the whole supply change while p1 sits 49 mV above V_DSsat,
       and the line row would read up to 2.01 %/V at ss_cold_highvdd.
     - Serious
     - The cascodes and the kick branch went in together. p1 and p2 are
       twice as wide, and c1 and c2 (10/1 um) have their gates 0.14 V below
       the mirror gate through a 30 kohm strip in the follower's sink path.
       The cores are judged by slope_a and slope_b. Core B's cascode was
       then shortened to 0.23 um, so its residual slope cancels what the N
       copy and the output add (fourth attempt in the design notes).
     - The project rows core_a_supply_slope and core_b_supply_slope
       (0.3 %/V) are met at every corner: core A 0.060 to 0.080 %/V, core B
       0.162 to 0.283 %/V (worst ff_hot_lowvdd). line_regulation reads 0.032
       to 0.189 %/V over the corners and both loads (worst ss_cold_highvdd
       at 1.0 V), under the specification's 2 %/V and the project row
       line_regulation_aim (0.2 %/V). The four attempts and their figures at
       every corner are in the design notes ("Supply cancellation").
   * - DR33
     - No gate bias of the plan fits the m2 cascode at ss_cold.
     - Serious
     - Each cascode sits in an isolated p-well tied to its source. Its gate
       comes from a bias branch of one PMOS unit on the core's own mirror
       gate into two core diode units, the upper one with body effect,
       which puts the gate about 0.13 V above kick_a. A follower from vdd,
       gated by kick_a, in a p-well of its own, lifts the gate while the
       start-up injects, because the bias branch conducts only once the
       core runs.
     - The headroom bench at 1.57 V shows both ends of the window: at
       ss_cold m2 keeps 184 mV (core A) and 241 mV (core B) and the
       cascodes 209 and 282 mV; at ff_hot_lowvdd m2 keeps 138 and 215 mV
       and the cascodes 434 and 510 mV. startup_fast is met at every corner
       (at most 17.2 us at ss_cold), and the start-up benches save kick_a,
       kick_b and both cascode gates. Before the follower, the cores stayed
       at zero (design notes, "Cascode gate held the cores at zero").
   * - DR34
     - The N copy has no room for a regulated cascode.
     - Minor
     - No regulated cascode. The N cascode is 10/3 um within the headroom
       left at x, and its bias is two core B units under cascodes on pcb.
     - The headroom bench at ss_cold and 1.57 V: the N copy keeps 147 mV
       and its cascode 128 mV. ns moves within 1 mV over the supply range
       (psrr_paths' DC section prints each path's slope).
   * - DR35
     - The curvature match does not survive the cascode.
     - Serious
     - Re-centred twice with the final on-chip bias, by R_B's generic poly
       segment (93.4 um to 40 um after the N cascode's bias moved to core B,
       then to 20 um after the trim of core B's cascode).
     - tc_all_corners and tc_typical_matched are met on the extraction:
       22.8 ppm/C at tt (row 25) and at most 45.0 ppm/C at every corner
       (row 50, worst ss_cold_highvdd). Iref over temperature spans 7.75 to
       11.74 uA.
