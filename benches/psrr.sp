* Varsub supply rejection

.include ip/varsub.spice
.param vload=1.0

vsup vdd 0 dc {vdd} ac 1
xdut vdd 0 vdd iout varsub
vload iout 0 {vload}

.control
set num_threads=1
op
let iref = i(vload)

* output current for 1 V on the supply at 1 MHz
ac lin 1 1e6 1e6
let rejection_db = -20 * log10(mag(i(vload)) / op1.iref)
let iref_ua = op1.iref * 1e6
echo "rejection_db = $&rejection_db"
echo "iref_ua = $&iref_ua"
.endc

.end
