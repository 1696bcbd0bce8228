* imacol follower loop gain with the DAC load

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/bias.sp
.include ../spice/follower.sp
.include ../spice/dac.sp
.param vdd=1.62
.param swing=0.5

* supply and bias
vdd vdd 0 {vdd}
iref pref 0 10u
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpout ibias pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias ibias 0 nb vdd 0 bias

* replica bitline level with the test signal
vblr blr 0 dc {vdd - swing} ac 1

* smallest load: every bottom plate on vdd
xfs blr vfull_small nb vdd 0 follower
xds top_small vfull_small 0 0 0 0 0 0 vdd 0 dac

* largest load: all 31 units on vfull, top plate held at vdd
xfl blr vfull_large nb vdd 0 follower
xdl top_large vfull_large 0 vdd vdd vdd vdd vdd vdd 0 dac

.control
set num_threads=1
ac dec 40 10k 100g

* The inverting input is tied to the output inside the cell, so take the loop gain from the closed loop,
* T = H/(1 - H), which is exact for unity feedback.
let loop_small = v(vfull_small)/(v(blr) - v(vfull_small))
let loop_large = v(vfull_large)/(v(blr) - v(vfull_large))
let gain_small = mag(loop_small)
let gain_large = mag(loop_large)
let phase_small = 180*cph(loop_small)/pi
let phase_large = 180*cph(loop_large)/pi
meas ac unity_small_hz when gain_small=1 fall=last
meas ac unity_large_hz when gain_large=1 fall=last
meas ac phase_at_unity_small find phase_small at=unity_small_hz
meas ac phase_at_unity_large find phase_large at=unity_large_hz
meas ac dc_gain_small find gain_small at=10k
let phase_margin_small_deg = 180 + phase_at_unity_small
let phase_margin_large_deg = 180 + phase_at_unity_large
let phase_margin_deg = (phase_margin_small_deg + phase_margin_large_deg - abs(phase_margin_small_deg - phase_margin_large_deg))/2
echo "phase_margin_small_deg = $&phase_margin_small_deg"
echo "phase_margin_large_deg = $&phase_margin_large_deg"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
