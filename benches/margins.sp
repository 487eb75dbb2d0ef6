* Varsub saturation margins

.include ip/varsub.spice
.param vload=1.0

vsup vdd 0 {vdd}
xdut vdd 0 vdd iout varsub
vload iout 0 {vload}

.control
set num_threads=1
op

* saturation margin V_DS - V_DSsat of one unit of each group, in mV
* Device reads exist only in the schematic, so run this with --schematic.
let margin_m2_a_mv = (@m.xdut.xcores.xa_m2_1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcores.xa_m2_1.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
echo "margin_m2_a_mv = $&margin_m2_a_mv"
let margin_p1_a_mv = (@m.xdut.xcores.xa_p1_1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcores.xa_p1_1.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
echo "margin_p1_a_mv = $&margin_p1_a_mv"
let margin_p2_a_mv = (@m.xdut.xcores.xa_p2_1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcores.xa_p2_1.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
echo "margin_p2_a_mv = $&margin_p2_a_mv"
let margin_shift_a_mv = (@m.xdut.xcores.xa_f.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcores.xa_f.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
echo "margin_shift_a_mv = $&margin_shift_a_mv"
let margin_sink_a_mv = (@m.xdut.xcores.xa_s1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcores.xa_s1.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
echo "margin_sink_a_mv = $&margin_sink_a_mv"
let margin_m2_b_mv = (@m.xdut.xcores.xb_m2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcores.xb_m2.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
echo "margin_m2_b_mv = $&margin_m2_b_mv"
let margin_p1_b_mv = (@m.xdut.xcores.xb_p1_1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcores.xb_p1_1.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
echo "margin_p1_b_mv = $&margin_p1_b_mv"
let margin_p2_b_mv = (@m.xdut.xcores.xb_p2_1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcores.xb_p2_1.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
echo "margin_p2_b_mv = $&margin_p2_b_mv"
let margin_shift_b_mv = (@m.xdut.xcores.xb_f.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcores.xb_f.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
echo "margin_shift_b_mv = $&margin_shift_b_mv"
let margin_sink_b_mv = (@m.xdut.xcores.xb_s1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcores.xb_s1.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
echo "margin_sink_b_mv = $&margin_sink_b_mv"
let margin_ncopy_mv = (@m.xdut.xsubtract.xn_1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsubtract.xn_1.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
echo "margin_ncopy_mv = $&margin_ncopy_mv"
let margin_ncopy_cascode_mv = (@m.xdut.xsubtract.xnc_1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsubtract.xnc_1.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
echo "margin_ncopy_cascode_mv = $&margin_ncopy_cascode_mv"
let margin_mcopy_mv = (@m.xdut.xsubtract.xm_1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xsubtract.xm_1.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
echo "margin_mcopy_mv = $&margin_mcopy_mv"
let margin_mcopy_cascode_mv = (@m.xdut.xsubtract.xmc_1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xsubtract.xmc_1.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
echo "margin_mcopy_cascode_mv = $&margin_mcopy_cascode_mv"
let margin_cascode_p1_a_mv = (@m.xdut.xcores.xa_c1_1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcores.xa_c1_1.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
echo "margin_cascode_p1_a_mv = $&margin_cascode_p1_a_mv"
let margin_cascode_p1_b_mv = (@m.xdut.xcores.xb_c1_1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcores.xb_c1_1.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
echo "margin_cascode_p1_b_mv = $&margin_cascode_p1_b_mv"
.endc

.end
