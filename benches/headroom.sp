* Varsub headroom of each branch

.include ip/varsub.spice
.param vload=1.0

vsup vdd 0 {vdd}
xdut vdd 0 vdd iout varsub
vload iout 0 {vload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* saturation margin of one unit of each group, V_DS - V_DSsat
save @m.xdut.xcores.xa_p1_1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcores.xa_p1_1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcores.xa_m2_1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcores.xa_m2_1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcores.xa_s1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcores.xa_s1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcores.xb_p1_1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcores.xb_p1_1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcores.xb_m2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcores.xb_m2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcores.xb_s1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcores.xb_s1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcores.xa_c1_1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcores.xa_c1_1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcores.xa_k_1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcores.xa_k_1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcores.xa_g_p1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcores.xa_g_p1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcores.xb_c1_1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcores.xb_c1_1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcores.xb_k.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcores.xb_k.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcores.xb_g_p1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcores.xb_g_p1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xsubtract.xn_1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsubtract.xn_1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsubtract.xnc_1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsubtract.xnc_1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xsubtract.xm_1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsubtract.xm_1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xsubtract.xmc_1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsubtract.xmc_1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xoutput.xdiode1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xoutput.xdiode1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xoutput.xcopy1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xoutput.xcopy1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xoutput.xcopy_cascode1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xoutput.xcopy_cascode1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xoutput.xbias_unit1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xoutput.xbias_unit1.msky130_fd_pr__nfet_01v8[vdsat]

* lower the supply from above the range until branches leave saturation
dc vsup 1.7 1.1 -0.005
let core_a_p1 = @m.xdut.xcores.xa_p1_1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcores.xa_p1_1.msky130_fd_pr__pfet_01v8[vdsat]
let core_a_m2 = @m.xdut.xcores.xa_m2_1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcores.xa_m2_1.msky130_fd_pr__nfet_01v8[vdsat]
let core_a_sink = @m.xdut.xcores.xa_s1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcores.xa_s1.msky130_fd_pr__nfet_01v8[vdsat]
let core_b_p1 = @m.xdut.xcores.xb_p1_1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcores.xb_p1_1.msky130_fd_pr__pfet_01v8[vdsat]
let core_b_m2 = @m.xdut.xcores.xb_m2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcores.xb_m2.msky130_fd_pr__nfet_01v8[vdsat]
let core_b_sink = @m.xdut.xcores.xb_s1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcores.xb_s1.msky130_fd_pr__nfet_01v8[vdsat]
let core_a_c1 = @m.xdut.xcores.xa_c1_1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcores.xa_c1_1.msky130_fd_pr__pfet_01v8[vdsat]
let core_a_cascode = @m.xdut.xcores.xa_k_1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcores.xa_k_1.msky130_fd_pr__nfet_01v8[vdsat]
let core_a_bias = @m.xdut.xcores.xa_g_p1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcores.xa_g_p1.msky130_fd_pr__pfet_01v8[vdsat]
let core_b_c1 = @m.xdut.xcores.xb_c1_1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcores.xb_c1_1.msky130_fd_pr__pfet_01v8[vdsat]
let core_b_cascode = @m.xdut.xcores.xb_k.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcores.xb_k.msky130_fd_pr__nfet_01v8[vdsat]
let core_b_bias = @m.xdut.xcores.xb_g_p1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xcores.xb_g_p1.msky130_fd_pr__pfet_01v8[vdsat]
let n_copy = @m.xdut.xsubtract.xn_1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsubtract.xn_1.msky130_fd_pr__nfet_01v8[vdsat]
let n_cascode = @m.xdut.xsubtract.xnc_1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsubtract.xnc_1.msky130_fd_pr__nfet_01v8[vdsat]
let m_copy = @m.xdut.xsubtract.xm_1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xsubtract.xm_1.msky130_fd_pr__pfet_01v8[vdsat]
let m_cascode = @m.xdut.xsubtract.xmc_1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xsubtract.xmc_1.msky130_fd_pr__pfet_01v8[vdsat]
let out_diode = @m.xdut.xoutput.xdiode1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xoutput.xdiode1.msky130_fd_pr__pfet_01v8[vdsat]
let out_copy = @m.xdut.xoutput.xcopy1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xoutput.xcopy1.msky130_fd_pr__pfet_01v8[vdsat]
let out_cascode = @m.xdut.xoutput.xcopy_cascode1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xoutput.xcopy_cascode1.msky130_fd_pr__pfet_01v8[vdsat]
let out_bias = @m.xdut.xoutput.xbias_unit1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xoutput.xbias_unit1.msky130_fd_pr__nfet_01v8[vdsat]
wrdata headroom.dat core_a_p1 core_a_m2 core_a_sink core_b_p1 core_b_m2 core_b_sink core_a_c1 core_a_cascode core_a_bias core_b_c1 core_b_cascode core_b_bias n_copy n_cascode m_copy m_cascode out_diode out_copy out_cascode out_bias
.endc

.end
