* Varsub enable toggle

.include ip/varsub.spice
.param vload=1.0

vsup vdd 0 {vdd}
ven en 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 10.01u 0 30u 0 30.01u {vdd})
xdut vdd 0 en iout varsub
vload iout 0 {vload}

* Integrate with gear. With the trapezoidal rule the load current rang step by step
* around its true value (10.90 and 11.03 uA at ff_hot) for the whole run after enable.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* enabled operating point
op
let iop = i(vload)
wrdata enable_op.dat iop

* off at 10 us, on at 30 us
tran 20n 70u
meas tran idd_off avg i(vsup) from=25u to=30u
let idd_off_ua = -idd_off * 1e6
echo "idd_off_ua = $&idd_off_ua"
let iout = i(vload)
wrdata enable.dat iout

* nodes of the start-up and the m2 cascode gates
let kick_a = v(xdut.kick_a)
let kick_b = v(xdut.kick_b)
let gate_a = v(xdut.xcores.ga)
let gate_b = v(xdut.xcores.gb)
wrdata enable_nodes.dat kick_a kick_b gate_a gate_b iout
.endc

.end
