Varsub digital aggressor

.include ip/varsub.spice

* Run the bank for 4.7 tau of the slowest corner's output filter
* Through two equal poles the rectified shift comes within 5% of its final value after about
* 4.7 tau, where one pole needs three. tau_f is the slowest corner's tau_F from output_block
* (1.99 us at ff_hot_lowvdd, two-section filter), so tbank reads 9.4 us. make aggressor-long
* overrides tbank by name.
.param tau_f=2.0u
.param tquiet=200n
.param tbank={4.7*tau_f}
.param tstop={tquiet+tbank}
.param window=200n
.param vload=1.0

* Size the bank once for every corner
* Ten buffers at 2.5 pF each give 100 mV peak-to-peak at typical.
.param buffers=10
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
* One instance with m and one load stand for ten buffers, each with its own load, and run
* about three times faster. ngspice passes m only into subcircuits that some X line calls
* with m itself, so the cell's two transistor types are called once here with m=1, tied
* off. Without those two lines the bank runs as one buffer (12 mV of ripple at tt).
xbank clock 0 0 rail rail out sky130_fd_sc_hd__buf_16 m={buffers}
cload out 0 {buffers*cload}
xcarry_n 0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
xcarry_p 0 0 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1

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

* Log the analysis time
* ngspice reports wall time here. The run has one thread, so it bounds the CPU time.
rusage time

set wr_singlescale
set wr_vecnames
wrdata aggressor.dat v(rail) i(vload)
* Quit here, because ngspice -b would otherwise run the .tran a second time.
quit
.endc

.end
