* Varsub line regulation

.include ip/varsub.spice
.param vload=0.6

vsup vdd 0 {vdd}
xdut vdd 0 vdd iout varsub
vload iout 0 {vload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the supply over its allowed range
dc vsup 1.62 1.98 0.005
let iout = i(vload)
wrdata line.dat iout
.endc

.end
