* Varsub temperature sweep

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

* sweep the die from -40 to 85 C
dc temp -40 85 1
let iout = i(vload)
wrdata temp_sweep.dat iout

* fall of each core's current over the sweep
let i1 = i(vmeter_a)
let i2 = i(vmeter_b)
meas dc i1_cold find i1 at=-40
meas dc i1_hot find i1 at=85
meas dc i2_cold find i2 at=-40
meas dc i2_hot find i2 at=85
let i1_fall_ppm = (i1_cold - i1_hot) / mean(i1) / 125 * 1e6
let i2_fall_ppm = (i2_cold - i2_hot) / mean(i2) / 125 * 1e6
echo "i1_fall_ppm = $&i1_fall_ppm"
echo "i2_fall_ppm = $&i2_fall_ppm"
.endc

.end
