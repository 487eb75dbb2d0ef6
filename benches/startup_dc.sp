* Varsub DC start-up

.include ip/varsub.spice
.param vload=1.0

vsup vdd 0 dc {vdd} pwl(0 0 1 {vdd})
vtarget target 0 {vdd}
xdut vdd 0 vdd iout varsub
vload iout 0 {vload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* corner supply
op
let vend = v(target)
set vend = "$&vend"

* tight tolerance for the sweeps, below the 0.1% that is judged
option reltol=1e-5

* signoff runs ngspice in HSPICE compatibility, where every point of a dc sweep is
* a new operating-point search, not a step from the point before. Neither sweep
* carries a state from its start, so neither shows that the circuit leaves its
* zero state, and the step size does not help convergence. Below about 0.3 V the
* load at 1.0 V forward-biases the output devices' drain junctions into the
* filtered rail, and there the search can fail at scattered points, most often at
* tt and the cold corners, and end in the transient fallback, which signoff notes.
* No solver setting that was tried (iteration limits, gmin and source steps, KLU,
* reltol 1e-6) converged at every such point of the five corners. 1000 iterations
* for the direct search and for each gmin or source step, in place of 100 and 50,
* leave the fewest.
option itl1=1000 itl2=1000

* up from 0 V and down from 2.0 V, both ending at the corner supply
dc vsup 0 $vend 0.005
let iout = i(vload)
wrdata startup_dc_up.dat iout
dc vsup 2.0 $vend -0.005
let iout = i(vload)
wrdata startup_dc_down.dat iout

* ramp up from the zero state
* Every node starts discharged (uic), and the supply rises to the corner supply
* over 1 s and holds for 0.1 s. Each time step continues from the last, and at
* this rate the capacitors draw less than 0.1 nA in all. The post script fails the
* bench unless the current at the end is within 1% of the up sweep's. Gear,
* because trapezoidal steps of 1 ms ring by about 0.4% at ss_cold.
option method=gear
tran 1m 1.1 uic
let iout = i(vload)
let supply = v(vdd)
wrdata startup_dc_ramp.dat supply iout
.endc

.end
