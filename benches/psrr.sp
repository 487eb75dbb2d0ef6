* Varsub supply rejection

.include ip/varsub.spice
.param vload=1.0

vsup vdd 0 dc {vdd} ac 1
xdut vdd 0 vdd iout varsub
vload iout 0 {vload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let iref = i(vload)

* output current for 1 V on the supply, 1 kHz to 100 MHz
ac dec 10 1e3 1e8
let rejection = -20 * log10(mag(i(vload)) / op1.iref)
wrdata psrr.dat rejection
meas ac rejection_db find rejection at=1e6
meas ac rejection_1khz_db find rejection at=1e3
meas ac rejection_10khz_db find rejection at=1e4
meas ac rejection_100khz_db find rejection at=1e5
meas ac rejection_10mhz_db find rejection at=1e7
meas ac rejection_100mhz_db find rejection at=1e8

* mirror gates against the supply at 1 MHz, percent of the ripple
let gate_a = mag(v(xdut.pa) - v(vdd)) * 100
let gate_b = mag(v(xdut.pb) - v(vdd)) * 100
meas ac gate_a_pct find gate_a at=1e6
meas ac gate_b_pct find gate_b at=1e6
let iref_ua = op1.iref * 1e6
echo "iref_ua = $&iref_ua"
.endc

.end
