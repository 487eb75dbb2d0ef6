* Varsub supply step

.include ip/varsub.spice
.param vload=1.0

vsup vdd 0 pwl(0 {vdd} 5u {vdd} 5.001u {vdd-0.05} 30u {vdd-0.05} 30.001u {vdd})
xdut vdd 0 vdd iout varsub
vload iout 0 {vload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 50 mV down at 5 us and back at 30 us
tran 10n 55u
let iout = i(vload)
wrdata supply_step.dat iout
.endc

.end
