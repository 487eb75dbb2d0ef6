* Varsub curves for the datasheet

.include ip/varsub.spice
.param vload=0.6

vsup vdd 0 {vdd}
xdut vdd 0 vdd iout varsub
vload iout 0 {vload}

* replica of the N copy, drain held at the copy's own drain
xrep_n1 dn xdut.na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_n2 dn xdut.na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_n3 dn xdut.na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_n4 dn xdut.na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_n5 dn xdut.na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_n6 dn xdut.na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_n7 dn xdut.na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_n8 dn xdut.na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_n9 dn xdut.na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_n10 dn xdut.na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_n11 dn xdut.na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_n12 dn xdut.na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_n13 dn xdut.na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_n14 dn xdut.na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_n15 dn xdut.na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_n16 dn xdut.na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
en en 0 xdut.xsubtract.ns 0 1
vmeter_n en dn 0

* replica of the M copy, drain held at the copy's own drain
xrep_m1 dm xdut.pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_m2 dm xdut.pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_m3 dm xdut.pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_m4 dm xdut.pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_m5 dm xdut.pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_m6 dm xdut.pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_m7 dm xdut.pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep_m8 dm xdut.pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
em em 0 xdut.xsubtract.ps 0 1
vmeter_m dm em 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* against temperature
dc temp -40 85 1
let n_i1 = i(vmeter_n)
let m_i2 = i(vmeter_m)
let iref = i(vload)
wrdata plots_temp.dat n_i1 m_i2 iref

* against supply
dc vsup 1.62 1.98 0.005
let n_i1 = i(vmeter_n)
let m_i2 = i(vmeter_m)
let iref = i(vload)
wrdata plots_supply.dat n_i1 m_i2 iref
let supply_points = length(iref)
echo "supply_points = $&supply_points"
.endc

.end
