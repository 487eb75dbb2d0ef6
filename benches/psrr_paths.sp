* Varsub supply paths

.include ip/varsub.spice
.param vload=1.0

vsup vdd 0 dc {vdd} ac 1

* Wire the four blocks as the top level does, with meters at the subtraction
* The subtraction's vss pin carries the N copy and its 1.25 uA cascode bias branch,
* and its vdd pin the M copy and the same bias branch. vx carries the current that
* the subtraction draws out of the output block's diode.
xcores vdd 0 vdd en_b kick_a kick_b pa na pb nb pcb varsub_cores
xstartup vdd 0 vdd en_b na nb kick_a kick_b varsub_startup
xsubtract sub_vdd sub_vss en_b pa na pb sub_x pcb varsub_subtract
xoutput vdd 0 vdd en_b na x iout varsub_output
vsub_vdd vdd sub_vdd 0
vsub_vss sub_vss 0 0
vx x sub_x 0
vload iout 0 {vload}

* top-level wire loads
cw_na na 0 40f
cw_pa pa vdd 30f
cw_pb pb vdd 40f
cw_x sub_x 0 40f
cw_en_b en_b 0 20f

* Meter a branch by a replica of its unit
* The replica's gate and drain follow the branch's own through ideal buffers, so it
* loads no net in either analysis. units is the number of units in the branch.
.subckt nunit_meter gate drain units=1
egate unit_gate 0 gate 0 1
ehold held 0 drain 0 1
vmeter held unit_drain 0
xunit unit_drain unit_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m={units}
.save i(vmeter)
.ends nunit_meter

.subckt punit_meter gate drain supply units=1
egate unit_gate 0 gate 0 1
ehold held 0 drain 0 1
vmeter unit_drain held 0
xunit unit_drain unit_gate supply supply sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m={units}
.save i(vmeter)
.ends punit_meter

* Paths of the supply sweep, one a line
* The post script prints slope_NAME_pct_per_v and current_NAME_ua for each xpath_NAME
* here and each path_NAME vector of the sweep, so a new branch needs only its line.
xpath_na na na nunit_meter units=4 $ core A's m1, whose current the N copy mirrors
xpath_nb nb nb nunit_meter units=4 $ core B's m1, in series with p1
xpath_m2_a pa xcores.q2a vdd punit_meter units=8 $ core A's p2, the branch through m2 and R_A
xpath_m2_b pb xcores.q2b vdd punit_meter units=8
xpath_sink_a na xcores.pca nunit_meter units=4 $ level-shift follower sinks
xpath_sink_b nb pcb nunit_meter units=4
xpath_subtract_bias pb xsubtract.qbn vdd punit_meter units=2 $ the N copy cascode's bias, on the subtraction's pins
xpath_cascode_bias_a pa xcores.ga vdd punit_meter units=2 $ the m2 cascodes' gate bias
xpath_cascode_bias_b pb xcores.gb vdd punit_meter units=2
xpath_output_bias xoutput.na_b xoutput.cascode nunit_meter units=2 $ the output cascodes' bias

* Save only what the analyses read
* The meters save their own currents, and ngspice then keeps nothing that is not
* named, so a new probe needs its node here.
.save i(vload) i(vx) i(vsub_vss) i(vsub_vdd)
.save v(vdd) v(x) v(pa) v(pb) v(na) v(nb) v(xoutput.vdd_f) v(xoutput.out_gate) v(xoutput.cascode)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let iref = i(vload)
let ix_dc = i(vx)
let in_dc = i(vsub_vss)
let im_dc = i(vsub_vdd)
let iref_ua = iref * 1e6
let n_ua = in_dc * 1e6
let m_ua = im_dc * 1e6
echo "iref_ua = $&iref_ua"
echo "n_pin_ua = $&n_ua"
echo "m_pin_ua = $&m_ua"

* sweep the supply for the slope of each path
* The copies share the subtraction's pins with its cascode bias, so the bias replica's
* current is taken off each pin.
dc vsup 1.62 1.98 0.005
let path_n_copy = i(vsub_vss) - i(v.xpath_subtract_bias.vmeter)
let path_m_copy = i(vsub_vdd) - i(v.xpath_subtract_bias.vmeter)
let path_x = i(vx)
let path_output = i(vload)
wrdata psrr_paths_dc.dat all

* ripple for 1 V on the supply
ac dec 10 1e3 1e7
let x_pct = mag(i(vx)) / abs(op1.iref) * 100
let x_deg = cph(i(vx)) * 180 / pi
let out_pct = mag(i(vload)) / abs(op1.iref) * 100
let out_deg = cph(i(vload)) * 180 / pi
let n_pct = mag(i(vsub_vss)) / abs(op1.in_dc) * 100
let n_deg = cph(i(vsub_vss)) * 180 / pi
let m_pct = mag(i(vsub_vdd)) / abs(op1.im_dc) * 100
let m_deg = cph(i(vsub_vdd)) * 180 / pi
let pa_mv = mag(v(pa) - v(vdd)) * 1e3
let pb_mv = mag(v(pb) - v(vdd)) * 1e3
let na_mv = mag(v(na)) * 1e3
let nb_mv = mag(v(nb)) * 1e3
let vddf_pct = mag(v(xoutput.vdd_f)) * 100
let xf_mv = mag(v(x) - v(xoutput.vdd_f)) * 1e3
let gate_mv = mag(v(xoutput.out_gate) - v(xoutput.vdd_f)) * 1e3
let cascode_mv = mag(v(xoutput.cascode) - v(xoutput.vdd_f)) * 1e3

* print at 1 kHz, 100 kHz, 1 MHz and 10 MHz, points 0, 20, 30 and 40 of the sweep
let point = vector(4)
let point[1] = 20
let point[2] = 30
let point[3] = 40
let k = 0
foreach label 1khz 100khz 1mhz 10mhz
  let j = point[k]
  foreach name x_pct x_deg out_pct out_deg n_pct n_deg m_pct m_deg pa_mv pb_mv na_mv nb_mv vddf_pct xf_mv gate_mv cascode_mv
    let value = {$name}[j]
    echo "{$name}_$label = $&value"
  end
  let k = k + 1
end
.endc

.end
