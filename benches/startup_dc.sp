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

* up from 0 V and down from 2.0 V, both ending at the corner supply
dc vsup 0 $vend 0.005
let iout = i(vload)
wrdata startup_dc_up.dat iout
dc vsup 2.0 $vend -0.005
let iout = i(vload)
wrdata startup_dc_down.dat iout
.endc

.end
