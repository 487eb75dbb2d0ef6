* Varsub start-up, 1 ms supply ramp

.include ip/varsub.spice
.param vload=1.0

vsup vdd 0 dc {vdd} pwl(0 0 1u 0 1001u {vdd})
xdut vdd 0 vdd iout varsub
vload iout 0 {vload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point at the full supply, for the final-value check
op
let iop = i(vload)
wrdata startup_slow_op.dat iop

* ramp from zero and run 40 us past the ramp's end
tran 100n 1041u
let iout = i(vload)
wrdata startup_slow.dat iout

* nodes of the start-up and the m2 cascode gates
let kick_a = v(xdut.kick_a)
let kick_b = v(xdut.kick_b)
let gate_a = v(xdut.xcores.ga)
let gate_b = v(xdut.xcores.gb)
wrdata startup_slow_nodes.dat kick_a kick_b gate_a gate_b iout
.endc

.end
