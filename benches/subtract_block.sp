* Varsub subtraction block

.include ip/varsub.spice

vsup vdd 0 {vdd}
xsubtract vdd 0 0 pa na pb x varsub_subtract

* top-level wire loads
cw_na na 0 40f
cw_pa pa vdd 30f
cw_pb pb vdd 40f
cw_x x 0 40f

* core A bottom diode, fed by I1
xdiode_na1 na na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode_na2 na na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode_na3 na na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode_na4 na na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
itest_na vdd feed_na 5u
vmeter_na feed_na na 0

* core A PMOS source, fed by I1
* Each PMOS gate is driven by a copy of its core's p1 stage, four units under four
* cascodes, with the gate tied to the cascode drain. A plain diode would hold p1 near
* 1.1 V of V_SD instead of the 0.2 V its cascode leaves, and M would read 2% low at tt.
xsource_pa1 qa pa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_pa2 qa pa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_pa3 qa pa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_pa4 qa pa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pa1 pa pa qa vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pa2 pa pa qa vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pa3 pa pa qa vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pa4 pa pa qa vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
fpa pa 0 vmeter_na 1

* core B PMOS source, fed by I2
xsource_pb1 qb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_pb2 qb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_pb3 qb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_pb4 qb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pb1 pb pb qb vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pb2 pb pb qb vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pb3 pb pb qb vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pb4 pb pb qb vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmeter_pb pb drain_pb 0
itest_pb drain_pb 0 4u

* output diode side
* x is held 1.02 V below vdd, where the output block's diode holds it in the whole
* circuit at tt (1.15 V at ss_cold and 0.91 V at ff_hot).
vhold vdd hold 1.02
vmeter_x hold x 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vmeter_na#branch vmeter_pb#branch vmeter_x#branch

* sweep the die from -40 to 85 C with both copies on
dc temp -40 85 1
let i1 = i(vmeter_na)
let i2 = i(vmeter_pb)
let ix = i(vmeter_x)
wrdata subtract_both.dat i1 i2 ix

* repeat with the M copy off, pb at vdd
* M is taken from the change in x current with I1 held, so every bias in the block
* keeps its operating point whichever input feeds it.
alter itest_pb dc=0
dc temp -40 85 1
let i1 = i(vmeter_na)
let i2 = i(vmeter_pb)
let ix = i(vmeter_x)
wrdata subtract_n.dat i1 i2 ix
.endc

.end
