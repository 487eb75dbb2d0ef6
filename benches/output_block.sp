* Varsub output block

.include ip/varsub.spice
.param vload=0.6

* supply, block and load
* The load defaults to 0.6 V, the middle of the 0.2 to 1.0 V range iout must drive.
vsup vdd 0 {vdd}
xoutput vdd 0 vdd en_b na x iout varsub_output
vload iout 0 {vload}

* enable asserted
* en is tied to vdd and en_b is held at 0 V, where the cores' inverter drives it.
ven_b en_b 0 0

* top-level wire loads
cw_na na 0 40f
cw_x x 0 40f

* core A bottom diode, fed by I1
* Four core units at 5 uA hold na where core A holds it, so the two bias units in the
* output block mirror about 2.5 uA into the cascode bias.
xdiode_na1 na na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode_na2 na na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode_na3 na na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode_na4 na na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
itest_na vdd na 5u

* input current drawn from x
* 9.6 uA is the whole circuit's output current at tt, so the diode side runs at its
* own operating point. The unit AC current makes iout read directly as the gain.
vmeter_x x drain_x 0
itest_x drain_x 0 dc 9.6u ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vmeter_x#branch vload#branch

* sweep the die from -40 to 85 C
dc temp -40 85 1
let ix = i(vmeter_x)
let iout = i(vload)
wrdata output_temp.dat ix iout

* sweep the supply over its range at the corner temperature
dc vsup 1.62 1.98 0.01
let ix = i(vmeter_x)
let iout = i(vload)
wrdata output_supply.dat ix iout

* gain from x to iout at the corner temperature
ac dec 20 1e3 1e8
let gain_mag = mag(i(vload) / i(vmeter_x))
wrdata output_ac.dat gain_mag
.endc

.end
