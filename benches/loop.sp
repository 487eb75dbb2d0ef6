* Varsub core loop step

.include ip/varsub.spice
.param vload=1.0
.param istep=50n

vsup vdd 0 {vdd}
xdut vdd 0 vdd iout varsub
vload iout 0 {vload}

* 1% of a core's 5 uA into each mirror gate at 2 us
istep_a 0 xdut.pa pwl(0 0 2u 0 2.001u {istep})
istep_b 0 xdut.pb pwl(0 0 2u 0 2.001u {istep})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 12u 0 2n
let va = v(xdut.pa)
let vb = v(xdut.pb)
wrdata loop.dat va vb
.endc

.end
