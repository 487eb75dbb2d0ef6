* Varsub line regulation

.include ip/varsub.spice
.param vload=0.6

vsup vdd 0 {vdd}
xdut vdd 0 vdd iout varsub
vload iout 0 {vload}

* replicas of each core's bottom diode, drain held at the diode's own voltage
xrep_a1 da xdut.na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_a2 da xdut.na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_a3 da xdut.na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_a4 da xdut.na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
ea ea 0 xdut.na 0 1
vmeter_a ea da 0
xrep_b1 db xdut.nb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_b2 db xdut.nb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_b3 db xdut.nb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_b4 db xdut.nb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
eb eb 0 xdut.nb 0 1
vmeter_b eb db 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the supply over its allowed range
dc vsup 1.62 1.98 0.005
let iout = i(vload)
let i1 = i(vmeter_a)
let i2 = i(vmeter_b)

* drain gap of the N copy to m1 and of the M copy to core B's p2
let ncopy_gap = v(xdut.na) - v(xdut.xsubtract.ns)
let mcopy_gap = v(xdut.xcores.q2b) - v(xdut.xsubtract.ps)
wrdata line.dat iout i1 i2 ncopy_gap mcopy_gap
.endc

.end
