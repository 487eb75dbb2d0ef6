* Varsub DC start-up

.include ip/varsub.spice
.param vload=1.0

vsup vdd 0 {vdd}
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

* allow 200 iterations a gmin or source step
* signoff runs ngspice in HSPICE compatibility, where a dc sweep solves every point
* with a full operating-point search. With the default 50, the gmin and source
* stepping failed at a few points of the up sweep (85 mV at tt), which then fell
* back on a transient operating point. 200 leaves none to it at the five corners.
option itl2=200

* up from 0 V and down from 2.0 V, both ending at the corner supply
dc vsup 0 $vend 0.005
let iout = i(vload)
wrdata startup_dc_up.dat iout
dc vsup 2.0 $vend -0.005
let iout = i(vload)
wrdata startup_dc_down.dat iout
.endc

.end
