* Varsub output mirror

.subckt varsub_output vdd vss en en_b na x iout

* Filter the local supply
xr_s vdd vdd_f vss sky130_fd_pr__res_high_po w=2 l=8 $ 1.5 kohm with C_S puts the pole near 5 MHz, 2 um wide against the poly width shift
xc_s1 vdd_f vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ four 50x50 plates, 20 pF in all
xc_s2 vdd_f vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc_s3 vdd_f vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc_s4 vdd_f vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Mirror Iref from x
xdiode1 diode_drain x vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 800 um2 a side holds the mirror sigma to 0.7% at ss_cold, and W/L 200 keeps x up
xdiode2 diode_drain x vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode3 diode_drain x vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode4 diode_drain x vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode5 diode_drain x vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode6 diode_drain x vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode7 diode_drain x vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode8 diode_drain x vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode9 diode_drain x vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode10 diode_drain x vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode11 diode_drain x vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode12 diode_drain x vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode13 diode_drain x vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode14 diode_drain x vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode15 diode_drain x vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode16 diode_drain x vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode17 diode_drain x vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode18 diode_drain x vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode19 diode_drain x vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode20 diode_drain x vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode_cascode1 x cascode diode_drain vdd_f sky130_fd_pr__pfet_01v8 w=40 l=1 ad=5.8 as=11.6 pd=40.29 ps=80.58 $ matches the copy cascode
xdiode_cascode2 x cascode diode_drain vdd_f sky130_fd_pr__pfet_01v8 w=40 l=1 ad=5.8 as=11.6 pd=40.29 ps=80.58

* Copy into iout
xcopy1 copy_drain out_gate vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same units as the diode side
xcopy2 copy_drain out_gate vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy3 copy_drain out_gate vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy4 copy_drain out_gate vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy5 copy_drain out_gate vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy6 copy_drain out_gate vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy7 copy_drain out_gate vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy8 copy_drain out_gate vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy9 copy_drain out_gate vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy10 copy_drain out_gate vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy11 copy_drain out_gate vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy12 copy_drain out_gate vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy13 copy_drain out_gate vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy14 copy_drain out_gate vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy15 copy_drain out_gate vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy16 copy_drain out_gate vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy17 copy_drain out_gate vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy18 copy_drain out_gate vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy19 copy_drain out_gate vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy20 copy_drain out_gate vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy_cascode1 iout cascode copy_drain vdd_f sky130_fd_pr__pfet_01v8 w=40 l=1 ad=5.8 as=11.6 pd=40.29 ps=80.58 $ L = 1, because at 0.35 um the drain's swing moved copy_drain and the copy added 0.1 %/V; twice the width keeps the cascode bias units 135 mV above V_dsat at ss_cold, and one shared drain strip a side holds the iout junction to 11.6 um2
xcopy_cascode2 iout cascode copy_drain vdd_f sky130_fd_pr__pfet_01v8 w=40 l=1 ad=5.8 as=11.6 pd=40.29 ps=80.58

* Filter the copy gates in two sections
* Tie the R_F bodies to vdd_f (an nwell under the resistor), not vss. With the bodies on
* vss, out_gate moves twice as far against vdd_f at 1 MHz (0.8 mV per volt of ripple).
xr_f1 x filter1 vdd_f sky130_fd_pr__res_high_po w=0.35 l=30 $ 4 x 30 um at 0.35 um, about 123 kohm
xr_f2 filter1 filter2 vdd_f sky130_fd_pr__res_high_po w=0.35 l=30
xr_f3 filter2 filter3 vdd_f sky130_fd_pr__res_high_po w=0.35 l=30
xr_f4 filter3 filter_mid vdd_f sky130_fd_pr__res_high_po w=0.35 l=30
xc_mid filter_mid vdd_f sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF between the sections; a 185 kohm second section gained under 1 dB at 1 MHz and slowed the enable settling by 3 us
xr_f5 filter_mid filter5 vdd_f sky130_fd_pr__res_high_po w=0.35 l=30 $ second section of the same four strips
xr_f6 filter5 filter6 vdd_f sky130_fd_pr__res_high_po w=0.35 l=30
xr_f7 filter6 filter7 vdd_f sky130_fd_pr__res_high_po w=0.35 l=30
xr_f8 filter7 out_gate vdd_f sky130_fd_pr__res_high_po w=0.35 l=30
xc_f out_gate vdd_f sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF plus 2.9 pF of copy gates

* Bias the cascodes from a filtered na
* Unfiltered, the bias units carry na's ripple into the cascode node, which then moves
* 60 mV per volt of ripple against vdd_f at 1 MHz and reaches iout through copy_drain.
xr_b1 na bias_filter1 vss sky130_fd_pr__res_high_po w=0.35 l=30 $ 8 x 30 um, about 246 kohm, with C_B and the unit gates the pole near 200 kHz
xr_b2 bias_filter1 bias_filter2 vss sky130_fd_pr__res_high_po w=0.35 l=30
xr_b3 bias_filter2 bias_filter3 vss sky130_fd_pr__res_high_po w=0.35 l=30
xr_b4 bias_filter3 bias_filter4 vss sky130_fd_pr__res_high_po w=0.35 l=30
xr_b5 bias_filter4 bias_filter5 vss sky130_fd_pr__res_high_po w=0.35 l=30
xr_b6 bias_filter5 bias_filter6 vss sky130_fd_pr__res_high_po w=0.35 l=30
xr_b7 bias_filter6 bias_filter7 vss sky130_fd_pr__res_high_po w=0.35 l=30
xr_b8 bias_filter7 na_b vss sky130_fd_pr__res_high_po w=0.35 l=30
xc_b na_b vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF to vss, so na_b stays quiet against the units' sources; at 2.5 pF the extracted block missed 30 dB at 1 MHz at ss_cold

xbias_top bias_mid cascode vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ triode half of the self-cascode, leaves the mirror units and the bias units each over 110 mV above V_dsat at ss_cold and 1.57 V
xbias_cascode bias_drain cascode bias_mid vdd_f sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ a quarter of the copy cascodes at a quarter of their current
xbias_switch bias_drain en cascode vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sits in the diode drain, so its drop does not reach the cascode bias
xbias_unit1 cascode na_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two core units, 2.5 uA of bias
xbias_unit2 cascode na_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc_cascode cascode vdd_f sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF holds the cascode node to vdd_f at 1 MHz, and 2.5 uA still brings it down within about 1 us at power-up

* Hold the output off while en is low
* The gate pull-up sits on the x side of R_F, so its off leakage never reaches out_gate.
* The cascode gates are pulled to vss rather than to vdd_f. The cascodes then conduct as
* soon as en rises, and x cannot collapse while the bias charges the cascode node.
xoff_gate x en vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.5 leaks only fA into x at ff_hot
xoff_cascode cascode en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same length as the gate pull-up

.ends varsub_output
