* Varsub subtraction block

.include ip/varsub.spice

vsup vdd 0 {vdd}
vmeter_vdd vdd vdd_block 0
xsubtract vdd_block 0 en_b pa na pb x pcb varsub_subtract

* en_b low, raised to vdd for the disabled run
een_b en_b 0 vdd 0 0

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
* Each feed falls with temperature as its core's current does, so that the N cascode's
* bias, which core B's pb sets, follows the die as in the whole circuit.
btest_na vdd feed_na i = 4.9u * (1 - 1.44e-3 * (temper - 27))
vmeter_na feed_na na 0
rhold_na na 0 1t

* Each PMOS gate is driven by a copy of its core's p1 branch: eight units under eight
* cascodes, whose drain feeds a copy of the core's m5-on-m1 diode stack, as in the
* core. The drain therefore stands still while vdd moves, as p1's does, and the M
* copy's supply slope against p1 is the one of the whole circuit; a diode-connected
* copy would follow vdd and read no supply slope of M at all. Two current-controlled
* sources close the loop, so the gate settles where the copy carries the feed
* current. 1 Gohm to vdd gives each gate a DC path. The runs that turn a copy off
* lower that resistor to 1 ohm, as the cores' disable switch holds the gate at vdd,
* and leave every test source at its operating value, so nothing read there rests
* on a source being zero. Each copy's current is metered at its sources, so the
* drain junctions' leakage to the n-well is not counted as channel current.
* core A PMOS source, fed by I1
xsource_pa1 qa pa srca vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_pa2 qa pa srca vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_pa3 qa pa srca vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_pa4 qa pa srca vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_pa5 qa pa srca vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_pa6 qa pa srca vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_pa7 qa pa srca vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_pa8 qa pa srca vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pa1 ka pca qa vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pa2 ka pca qa vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pa3 ka pca qa vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pa4 ka pca qa vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pa5 ka pca qa vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pa6 ka pca qa vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pa7 ka pca qa vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pa8 ka pca qa vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmeter_pa vdd srca 0
xstack_m5a1 ka ka sa sa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstack_m5a2 ka ka sa sa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstack_m5a3 ka ka sa sa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstack_m5a4 ka ka sa sa sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstack_m1a1 sa sa 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstack_m1a2 sa sa 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstack_m1a3 sa sa 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstack_m1a4 sa sa 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
fref_pa 0 pa vmeter_pa 1
fset_pa pa 0 vmeter_na 1
rhold_pa pa vdd 1g

* core B PMOS source, fed by I2 from bfeed_pb
xsource_pb1 qb pb srcb vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_pb2 qb pb srcb vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_pb3 qb pb srcb vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_pb4 qb pb srcb vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_pb5 qb pb srcb vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_pb6 qb pb srcb vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_pb7 qb pb srcb vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_pb8 qb pb srcb vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pb1 kb pcb qb vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pb2 kb pcb qb vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pb3 kb pcb qb vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pb4 kb pcb qb vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pb5 kb pcb qb vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pb6 kb pcb qb vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pb7 kb pcb qb vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_pb8 kb pcb qb vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmeter_pb vdd srcb 0
xstack_m5b1 kb kb sb sb sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstack_m5b2 kb kb sb sb sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstack_m5b3 kb kb sb sb sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstack_m5b4 kb kb sb sb sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstack_m1b1 sb sb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstack_m1b2 sb sb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstack_m1b3 sb sb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstack_m1b4 sb sb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
fref_pb 0 pb vmeter_pb 1
fset_pb pb 0 vmeter_feed_pb 1
rhold_pb pb vdd 1g
bfeed_pb vdd feed_pb i = 4.8u * (1 - 2.6e-3 * (temper - 27))
vmeter_feed_pb feed_pb 0 0
fbias_vcn 0 xsubtract.vcn vmeter_feed_pb 0

* cascode gates below each PMOS gate by the shift resistor's drop
* A buffer feeds the resistor, so its current does not enter the gate loops above; the
* drop is the core's, with the follower sink carrying the core's current.
ebuf_pa buf_pa 0 pa 0 1
xshift_a buf_pa pca 0 sky130_fd_pr__res_high_po w=0.35 l=29
fsink_a pca 0 vmeter_na 1
ebuf_pb buf_pb 0 pb 0 1
xshift_b buf_pb pcb 0 sky130_fd_pr__res_high_po w=0.35 l=29
fsink_b pcb 0 vmeter_feed_pb 1

* output diode side
* x is held 1.02 V below vdd, where the output block's diode holds it in the whole
* circuit at tt (1.15 V at ss_cold and 0.91 V at ff_hot).
vhold vdd hold 1.02
vmeter_x hold x 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vmeter_na#branch vmeter_pb#branch vmeter_x#branch vmeter_vdd#branch

* sweep the die from -40 to 85 C with both copies on
dc temp -40 85 1
let i1 = i(vmeter_na)
let i2 = i(vmeter_pb)
let ix = i(vmeter_x)
wrdata subtract_both.dat i1 i2 ix

* sweep the supply over its range at the corner temperature
dc vsup 1.62 1.98 0.01
let i1 = i(vmeter_na)
let i2 = i(vmeter_pb)
let ix = i(vmeter_x)
wrdata subtract_both_supply.dat i1 i2 ix

* repeat with the M copy off, pb at vdd
* M is taken from the change in x current with I1 held, so every bias in the block
* keeps its operating point whichever input feeds it. The N cascode's bias units sit
* on pb as well, so fbias_vcn takes over their current (two of core B's eight units).
alter rhold_pb 1
alter fbias_vcn gain=0.25
dc temp -40 85 1
let i1 = i(vmeter_na)
let i2 = i(vmeter_pb)
let ix = i(vmeter_x)
wrdata subtract_n.dat i1 i2 ix

dc vsup 1.62 1.98 0.01
let i1 = i(vmeter_na)
let i2 = i(vmeter_pb)
let ix = i(vmeter_x)
wrdata subtract_n_supply.dat i1 i2 ix

* disable the whole block, x still held
* The M copy has no switch of its own. Its gates (behind their filter) are on pb and its
* cascodes' on pcb, so it is off only with pb at vdd, and its leakage into x cannot be read apart from the
* rest of the block. The block's supply current with na at 0, pa and pb at vdd and
* en_b high bounds it, because the only other path from that pin is the cascode
* bias unit's leakage to vcn.
alter fbias_vcn gain=0
alter rhold_pa 1
alter rhold_na 1
alter een_b gain=1
dc temp -40 85 1
let ileak = i(vmeter_vdd)
wrdata subtract_off.dat ileak

dc vsup 1.62 1.98 0.01
let ileak = i(vmeter_vdd)
wrdata subtract_off_supply.dat ileak
.endc

.end
