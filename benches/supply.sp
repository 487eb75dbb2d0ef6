* Varsub supply current

.include ip/varsub.spice
.param vload=0.6

vsup vdd 0 {vdd}
xdut vdd 0 vdd iout varsub
vload iout 0 {vload}

.control
set num_threads=1

* settle, then average the supply current
tran 20n 30u
meas tran idd avg i(vsup) from=20u to=30u
meas tran iout avg i(vload) from=20u to=30u
let idd_ua = -idd * 1e6
let iout_ua = iout * 1e6
echo "idd_ua = $&idd_ua"
echo "iout_ua = $&iout_ua"
.endc

.end
