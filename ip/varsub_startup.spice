* Varsub start-up and enable inverter

.subckt varsub_startup vdd vss en en_b na nb kick_a kick_b

* enable inverter
xinv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only clamp gates
xinv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet width for a mid-rail trip point

* weak pull-up on the kick node
xup1 up1 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ three 20 um devices in series keep the current near 0.25 uA at 1.98 V
xup2 up2 en_b up1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xup3 s en_b up2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull-down once both cores run
xdn_a s na dn vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ series, so s stays high while either core is off
xdn_b dn nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same L as the core diodes, so the same V_T; W/L 5 sinks several times the pull-up at any corner

* hold off while disabled
xoff s en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only has to beat the 0.25 uA pull-up

* invert the kick request
xreq_p kick_n s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, so kick_n rises over about 2 us and the injectors hand over to the core loops gradually
xc_kick kick_n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, holds kick_n low through the supply ramp and slows the release
xreq_n kick_n s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* injectors into the diode stack of each core
xkick_a kick_a kick_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tens of uA while kicking, lifts both diodes and the follower sink
xkick_b kick_b kick_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends varsub_startup
