* Varsub current subtraction

.subckt varsub_subtract vdd vss en_b pa na pb x pcb

* N copy of core A, N = 4
xn_1 ns na_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 16 units of core A's m1 for 4 x I1; separate instances for matching
xn_2 ns na_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_3 ns na_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_4 ns na_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_5 ns na_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_6 ns na_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_7 ns na_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_8 ns na_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_9 ns na_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_10 ns na_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_11 ns na_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_12 ns na_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_13 ns na_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_14 ns na_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_15 ns na_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn_16 ns na_f vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* N copy cascode
xnc_1 x vcn ns vss sky130_fd_pr__nfet_01v8 w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ L = 3 holds ns within 1 mV over the supply range and keeps 30 mV of x's headroom at ss_cold and 1.57 V
xnc_2 x vcn ns vss sky130_fd_pr__nfet_01v8 w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnc_3 x vcn ns vss sky130_fd_pr__nfet_01v8 w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnc_4 x vcn ns vss sky130_fd_pr__nfet_01v8 w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58

* M copy of core B, M = 2
xm_1 ps pb_f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 16 units of core B's PMOS for 2 x I2; separate instances for matching
xm_2 ps pb_f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_3 ps pb_f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_4 ps pb_f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_5 ps pb_f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_6 ps pb_f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_7 ps pb_f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_8 ps pb_f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_9 ps pb_f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_10 ps pb_f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_11 ps pb_f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_12 ps pb_f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_13 ps pb_f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_14 ps pb_f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_15 ps pb_f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_16 ps pb_f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* M copy cascode
xmc_1 x pcb ps vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sixteen core B cascode units at the same density, gate on pcb, so ps sits at core B's p1 and p2 drains
xmc_2 x pcb ps vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc_3 x pcb ps vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc_4 x pcb ps vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc_5 x pcb ps vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc_6 x pcb ps vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc_7 x pcb ps vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc_8 x pcb ps vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc_9 x pcb ps vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc_10 x pcb ps vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc_11 x pcb ps vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc_12 x pcb ps vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc_13 x pcb ps vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc_14 x pcb ps vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc_15 x pcb ps vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc_16 x pcb ps vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Filter the copy gates
* Only the copies' own gates sit behind the resistors, outside the core loops. The cascode
* gates sit on pcb, unfiltered, so ps still follows core B's drains.
xr_n1 na filter_n1 vss sky130_fd_pr__res_high_po w=0.35 l=22.5 $ four 22.5 um strips, about 92 kohm, with 3.8 pF of N copy gates puts the pole near 450 kHz
xr_n2 filter_n1 filter_n2 vss sky130_fd_pr__res_high_po w=0.35 l=22.5
xr_n3 filter_n2 filter_n3 vss sky130_fd_pr__res_high_po w=0.35 l=22.5
xr_n4 filter_n3 na_f vss sky130_fd_pr__res_high_po w=0.35 l=22.5
xr_m1 pb filter_m1 vss sky130_fd_pr__res_high_po w=0.35 l=22.5 $ same strips on the M side; their few fF to the substrate are nothing beside 4 pF of M copy gates on vdd
xr_m2 filter_m1 filter_m2 vss sky130_fd_pr__res_high_po w=0.35 l=22.5
xr_m3 filter_m2 filter_m3 vss sky130_fd_pr__res_high_po w=0.35 l=22.5
xr_m4 filter_m3 pb_f vss sky130_fd_pr__res_high_po w=0.35 l=22.5

* NMOS cascode bias
xbn_p1 qbn pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one core B unit of two instances, 1.25 uA
xbn_p2 qbn pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbn_c1 vcn pcb qbn vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ core B cascode units, so the bias current and vcn stay put as the supply moves
xbn_c2 vcn pcb qbn vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbn_d vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long diode, one cascode V_GS plus about 0.2 V
xbn_off vcn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only holds the cascode gate at vss while disabled

.ends varsub_subtract
