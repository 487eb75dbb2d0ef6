* Varsub temperature sweep

.include ip/varsub.spice
.param vload=0.6

vsup vdd 0 {vdd}
xdut vdd 0 vdd iout varsub
vload iout 0 {vload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the die from -40 to 85 C
dc temp -40 85 1
let iout = i(vload)
wrdata temp_sweep.dat iout
.endc

.end
