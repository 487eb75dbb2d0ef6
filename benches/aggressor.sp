Varsub digital aggressor

.include ip/varsub.spice

* Run the bank for three tau_F of the slowest corner's output filter (0.85 us)
.param tquiet=200n
.param tbank=2.6u
.param tstop={tquiet+tbank}
.param window=200n
.param vload=1.0

* Size the bank once for every corner
* Ten buffers at 2.5 pF each give 100 mV peak-to-peak at typical.
.param cload=2.5p

* Feed the shared rail
vsupply supply 0 {vdd}
rsupply supply feed 1
lsupply feed rail 2n
cdecap rail 0 200p

* Clock the bank at 50 MHz
* The first edge at tquiet must match the post script's --quiet-end.
vclock source 0 pulse(0 {vdd} {tquiet} 200p 200p {10n-200p} 20n)
xclock source 0 0 supply supply clock sky130_fd_sc_hd__clkbuf_4

* Switch the buffer bank
xbuffer1 clock 0 0 rail rail out1 sky130_fd_sc_hd__buf_16
xbuffer2 clock 0 0 rail rail out2 sky130_fd_sc_hd__buf_16
xbuffer3 clock 0 0 rail rail out3 sky130_fd_sc_hd__buf_16
xbuffer4 clock 0 0 rail rail out4 sky130_fd_sc_hd__buf_16
xbuffer5 clock 0 0 rail rail out5 sky130_fd_sc_hd__buf_16
xbuffer6 clock 0 0 rail rail out6 sky130_fd_sc_hd__buf_16
xbuffer7 clock 0 0 rail rail out7 sky130_fd_sc_hd__buf_16
xbuffer8 clock 0 0 rail rail out8 sky130_fd_sc_hd__buf_16
xbuffer9 clock 0 0 rail rail out9 sky130_fd_sc_hd__buf_16
xbuffer10 clock 0 0 rail rail out10 sky130_fd_sc_hd__buf_16
cload1 out1 0 {cload}
cload2 out2 0 {cload}
cload3 out3 0 {cload}
cload4 out4 0 {cload}
cload5 out5 0 {cload}
cload6 out6 0 {cload}
cload7 out7 0 {cload}
cload8 out8 0 {cload}
cload9 out9 0 {cload}
cload10 out10 0 {cload}

* Load the reference
xdut rail 0 rail iout varsub
vload iout 0 {vload}

* Hold the step to at most 100 ps over the whole run
* The post script reads the peaks from raw points in the last window. With the bank on
* for 0.3 us, 100 ps against 20 ps moved the deviation by 0.25% (tt) and 0.16%
* (ss_cold_highvdd) of itself and the rail ripple by at most 0.4 mV, and cut the CPU
* time about 3-fold; ngspice's own error control shortens the step at each edge.
.save v(rail) i(vload)

* Solve with KLU and integrate with gear: on the extracted netlists with a 0.4 us bank, KLU
* cut the CPU time by 15% at tt and gear by another 19% at ss_cold_highvdd, and together
* they moved the deviation by 0.05% of itself
.options klu method=gear
.tran 100p {tstop} 0 100p

* Measure the last window
.meas tran rail_pp pp v(rail) from={tstop-window} to={tstop}
.meas tran iout_high max i(vload) from={tstop-window} to={tstop}
.meas tran iout_low min i(vload) from={tstop-window} to={tstop}
.meas tran iout_quiet avg i(vload) from=0 to={tquiet}
.meas tran meas_ripple_mv param='rail_pp*1e3'
.meas tran meas_deviation_pct param='max(iout_high-iout_quiet, iout_quiet-iout_low)/iout_quiet*100'
.meas tran meas_iref_quiet_ua param='iout_quiet*1e6'

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata aggressor.dat v(rail) i(vload)
* Quit here, because ngspice -b would otherwise run the .tran a second time.
quit
.endc

.end
