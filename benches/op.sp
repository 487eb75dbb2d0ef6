* Varsub operating point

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
op

* output and core currents
let iref_ua = i(vload) * 1e6
let i1_ua = i(vmeter_a) * 1e6
let i2_ua = i(vmeter_b) * 1e6
let idd_ua = -i(vsup) * 1e6
echo "iref_ua = $&iref_ua"
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "idd_op_ua = $&idd_ua"

* drain voltage of each copy beside its core device
let vds_m1_a = v(xdut.na)
let vds_ncopy = v(xdut.xsubtract.ns)
let vsd_p2_b = v(vdd) - v(xdut.xcores.q2b)
let vsd_mcopy = v(vdd) - v(xdut.xsubtract.ps)
echo "vds_m1_a = $&vds_m1_a"
echo "vds_ncopy = $&vds_ncopy"
echo "vsd_p2_b = $&vsd_p2_b"
echo "vsd_mcopy = $&vsd_mcopy"
.endc

.end
