* Varsub start-up block

.include ip/varsub.spice

* supply and block
* The supply ramps up in 1 us, so every run starts from a defined zero state.
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vmeter_vdd vdd vdd_block 0
xstartup vdd_block 0 vdd en_b na nb kick_a kick_b varsub_startup

* injector drains held where the cores hold them
* The levels are those of the whole circuit's operating point at tt.
vkick_a kick_a 0 1.157
vkick_b kick_b 0 1.155

* bottom diodes of both cores, each fed by its core's current
* Four core units at 5 uA hold each gate where its running core holds it.
xdiode_na1 na na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode_na2 na na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode_na3 na na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode_na4 na na 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
itest_na vdd na 5u
xdiode_nb1 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode_nb2 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode_nb3 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode_nb4 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
itest_nb vdd nb 5u

.control
set num_threads=1
save vmeter_vdd#branch vkick_a#branch vkick_b#branch

* idle current with both cores running, from the end of a settled transient
* A failed operating point would silently become a transient one, so the supply
* current is averaged over 50 to 60 us of a run from zero, long after kick_n has charged.
tran 50n 60u
meas tran idle avg i(vmeter_vdd) from=50u to=60u
let idle_ua = idle * 1e6
echo "idle_ua = $&idle_ua"

* kick current into both cores with neither core running
alter itest_na dc = 0
alter itest_nb dc = 0
tran 50n 30u
meas tran inject_a avg i(vkick_a) from=20u to=30u
meas tran inject_b avg i(vkick_b) from=20u to=30u
let kick_ua = (inject_a + inject_b) * 1e6
echo "kick_ua = $&kick_ua"
.endc

.end
