* Varsub self-biased cores

.subckt varsub_cores vdd vss en en_b kick_a kick_b pa na pb nb pcb

* core A bottom diode, copied N times by the subtraction
xa_m1_1 na na vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 10 in all at 5 uA keeps the stack in weak inversion
xa_m1_2 na na vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of the N copy, 40 um2 each for matching
xa_m1_3 na na vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_m1_4 na na vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* core A top diode, source tied to its isolated p-well
xa_m5_1 kick_a kick_a na na sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same density as m1; no body effect saves 0.1 V at ss and -40 C
xa_m5_2 kick_a kick_a na na sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_m5_3 kick_a kick_a na na sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_m5_4 kick_a kick_a na na sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* core A resistor driver, twice m1's width at half its length
xa_m2_1 ea kick_a ra vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ width twice m1's halves core A's slope; L = 2 flattens it by another 15%, which weighs the N copy's curvature less
xa_m2_2 ea kick_a ra vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_m2_3 ea kick_a ra vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_m2_4 ea kick_a ra vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_m2_5 ea kick_a ra vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_m2_6 ea kick_a ra vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_m2_7 ea kick_a ra vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_m2_8 ea kick_a ra vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* R_A, high-resistance poly, 2 um wide against the poly width shift
xa_r1 ra ra1 vss sky130_fd_pr__res_high_po w=2 l=91.03 $ seven 91.03 um segments, about 103 kohm; with R_B, centres Iref and sets the slope match
xa_r2 ra1 ra2 vss sky130_fd_pr__res_high_po w=2 l=91.03
xa_r3 ra2 ra3 vss sky130_fd_pr__res_high_po w=2 l=91.03
xa_r4 ra3 ra4 vss sky130_fd_pr__res_high_po w=2 l=91.03
xa_r5 ra4 ra5 vss sky130_fd_pr__res_high_po w=2 l=91.03
xa_r6 ra5 ra6 vss sky130_fd_pr__res_high_po w=2 l=91.03
xa_r7 ra6 vss vss sky130_fd_pr__res_high_po w=2 l=91.03

* core A PMOS sources
xa_p1_1 q1a pa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 8 units of W/L 2.5 at 0.62 uA each: weak inversion leaves p1 over 100 mV above V_dsat at ss_cold and 1.57 V
xa_p1_2 q1a pa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_p1_3 q1a pa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_p1_4 q1a pa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_p1_5 q1a pa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_p1_6 q1a pa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_p1_7 q1a pa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_p1_8 q1a pa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_p2_1 q2a pa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1 with p1, so m2 carries I1 too
xa_p2_2 q2a pa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_p2_3 q2a pa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_p2_4 q2a pa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_p2_5 q2a pa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_p2_6 q2a pa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_p2_7 q2a pa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_p2_8 q2a pa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* core A PMOS cascodes
xa_c1_1 kick_a pca q1a vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 10 at L = 1 for its output resistance; its gate sits below pa by the shift resistor's drop, which p1's V_SD gains
xa_c1_2 kick_a pca q1a vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_c1_3 kick_a pca q1a vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_c1_4 kick_a pca q1a vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_c1_5 kick_a pca q1a vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_c1_6 kick_a pca q1a vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_c1_7 kick_a pca q1a vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_c1_8 kick_a pca q1a vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_c2_1 da pca q2a vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as c1, so p1 and p2 see the same V_SD
xa_c2_2 da pca q2a vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_c2_3 da pca q2a vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_c2_4 da pca q2a vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_c2_5 da pca q2a vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_c2_6 da pca q2a vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_c2_7 da pca q2a vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_c2_8 da pca q2a vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* core A level shift from m2's drain to the mirror gate
xa_f vdd da pa pa sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short and wide for gm; own p-well on pa, so pa follows da with no body effect
xa_s1 pca na vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower sink, 4 units of m1 for 5 uA
xa_s2 pca na vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_s3 pca na vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_s4 pca na vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_rs pa pca vss sky130_fd_pr__res_high_po w=0.35 l=29 $ about 30 kohm: the sink current drops 0.14 V across it, which the cascode gates on pca take from c1 and give to p1
xa_rz1 da za1 vss sky130_fd_pr__res_high_po w=2 l=73.8 $ 24 kohm zero in two strips against the mirror gate pole; 12 kohm left 13 to 17% overshoot once p1 and p2 doubled
xa_rz2 za1 za vss sky130_fd_pr__res_high_po w=2 l=73.8
xa_cc za vdd sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF dominant pole at da, twice the mirror gate load

* core A cascode of m2, each in an isolated p-well tied to its source
xa_k_1 da ga ea ea sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds m2's drain near 0.78 V at ss_cold, so the supply no longer reaches m2 through da
xa_k_2 da ga ea ea sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_k_3 da ga ea ea sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_k_4 da ga ea ea sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* core A cascode gate bias
xa_g_p1 ga pa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one PMOS unit on pa, so the bias comes up with the core and tracks the process
xa_g_p2 ga pa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_g_d1 ga ga ha vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two core diode units, the upper one with body effect, set the gate about 0.13 V above kick_a at any corner
xa_g_d2 ha ha vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_g_start vdd kick_a ga ga sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts the gate from kick_a while the start-up injects, because the bias branch conducts only once pa is low; off once the core runs, with ga 0.11 V or more above kick_a

* core B bottom diode, copied by the start-up only
xb_m1_1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same units as core A
xb_m1_2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_m1_3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_m1_4 nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* core B top diode, source tied to its isolated p-well
xb_m5_1 kick_b kick_b nb nb sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same density as m1
xb_m5_2 kick_b kick_b nb nb sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_m5_3 kick_b kick_b nb nb sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_m5_4 kick_b kick_b nb nb sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* core B resistor driver, short channel
xb_m2 eb kick_b rb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ W/L 6 at L = 0.25 bends I2 down at both ends of the range, against the N copy's curvature

* R_B, high-resistance poly with generic poly in series for a larger tc1
xb_r1 rb rb1 vss sky130_fd_pr__res_high_po w=2 l=85.62 $ five 85.62 um segments, the same material as R_A so the two track
xb_r2 rb1 rb2 vss sky130_fd_pr__res_high_po w=2 l=85.62
xb_r3 rb2 rb3 vss sky130_fd_pr__res_high_po w=2 l=85.62
xb_r4 rb3 rb4 vss sky130_fd_pr__res_high_po w=2 l=85.62
xb_r5 rb4 rb5 vss sky130_fd_pr__res_high_po w=2 l=85.62
xb_r6 rb5 vss sky130_fd_pr__res_generic_po w=2 l=20 $ 0.5 kohm, about 0.7% of R_B; sets the linear term of Iref against temperature, re-centred once the m2 cascodes and the N cascode bias were in

* core B PMOS sources
xb_p1_1 q1b pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same units as core A; the M copy is 16 of these
xb_p1_2 q1b pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_p1_3 q1b pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_p1_4 q1b pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_p1_5 q1b pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_p1_6 q1b pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_p1_7 q1b pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_p1_8 q1b pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_p2_1 q2b pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1 with p1
xb_p2_2 q2b pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_p2_3 q2b pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_p2_4 q2b pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_p2_5 q2b pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_p2_6 q2b pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_p2_7 q2b pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_p2_8 q2b pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* core B PMOS cascodes
xb_c1_1 kick_b pcb q1b vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as core A; the M copy's cascodes are 16 of these
xb_c1_2 kick_b pcb q1b vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_c1_3 kick_b pcb q1b vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_c1_4 kick_b pcb q1b vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_c1_5 kick_b pcb q1b vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_c1_6 kick_b pcb q1b vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_c1_7 kick_b pcb q1b vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_c1_8 kick_b pcb q1b vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_c2_1 db pcb q2b vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_c2_2 db pcb q2b vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_c2_3 db pcb q2b vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_c2_4 db pcb q2b vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_c2_5 db pcb q2b vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_c2_6 db pcb q2b vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_c2_7 db pcb q2b vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_c2_8 db pcb q2b vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* core B level shift
xb_f vdd db pb pb sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as core A, in its own p-well on pb
xb_s1 pcb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower sink, 5 uA
xb_s2 pcb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_s3 pcb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_s4 pcb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_rs pb pcb vss sky130_fd_pr__res_high_po w=0.35 l=29 $ as core A; pcb also sets the M copy's cascodes
xb_rz1 db zb1 vss sky130_fd_pr__res_high_po w=2 l=49.2 $ 16 kohm zero in two strips, as core A
xb_rz2 zb1 zb vss sky130_fd_pr__res_high_po w=2 l=49.2
xb_cc zb vdd sky130_fd_pr__cap_mim_m3_1 w=85 l=85 $ 14 pF, pb also carries the M copy's gates; 7 pF rang at 19% overshoot

* core B cascode of m2, each in an isolated p-well tied to its source
xb_k db gb eb eb sky130_fd_pr__nfet_01v8 w=10 l=0.23 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short, so core B's m2 branch keeps about 0.1 %/V of supply slope, which the M copy subtracts from what the N copy and the output add; 0.20 um read 0.35 %/V on core B at ff_hot

* core B cascode gate bias
xb_g_p1 gb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ own unit on pb, so each cascode comes up with its own core
xb_g_p2 gb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_g_d1 gb gb hb vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two core diode units, the upper one with body effect, set the gate about 0.13 V above kick_b at any corner
xb_g_d2 hb hb vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_g_start vdd kick_b gb gb sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as core A

* clamps while disabled
xa_offp pa en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only holds the gate at vdd
xb_offp pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa_offn na en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only holds the diode gate at vss
xb_offn nb en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends varsub_cores
