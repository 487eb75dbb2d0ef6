* Varsub start-up, 10 us supply ramp

.include ip/varsub.spice
.param vload=1.0

vsup vdd 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
xdut vdd 0 vdd iout varsub
vload iout 0 {vload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point at the full supply, for the final-value check
op
let iop = i(vload)
wrdata startup_fast_op.dat iop

* ramp from zero and run 40 us past the ramp's end
tran 20n 51u
let iout = i(vload)
wrdata startup_fast.dat iout

* supply, start-up request and both diode gates, for reading the release
let supply = v(vdd)
let kick_n = v(xdut.xstartup.kick_n)
let na = v(xdut.na)
let nb = v(xdut.nb)
let kick_a = v(xdut.kick_a)
let kick_b = v(xdut.kick_b)
let gate_a = v(xdut.xcores.ga)
let gate_b = v(xdut.xcores.gb)
wrdata startup_fast_nodes.dat supply kick_n na nb kick_a kick_b gate_a gate_b iout
.endc

.end
