* imacol follower offset over the replica bitline window

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/bias.sp
.include ../spice/follower.sp
.include ../spice/dac.sp
.param vdd=1.62

* supply and bias
vdd vdd 0 {vdd}
iref pref 0 10u
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpout ibias pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias ibias 0 nb vdd 0 bias

* follower on the DAC, every bit on vfull and the top plate in reset
vblr blr 0 {vdd - 0.5}
xf blr vfull nb vdd 0 follower
xd top vfull 0 vdd vdd vdd vdd vdd vdd 0 dac

.control
set num_threads=1
op
let low = v(vdd) - 0.65
let high = v(vdd) - 0.35
set window_low_v = "$&low"
set window_high_v = "$&high"
dc vblr $window_low_v $window_high_v 0.005
let offset = (v(vfull) - v(blr))*1000
let offset_abs = abs(offset)
meas dc offset_max_mv max offset_abs

* Take the offset in counts of the 16-row range at each point of the sweep, as if the full-count level sat
* there, because the bench has no column to set the corner's own swing. An 8-row count is twice as large.
let swing_mv = (v(vdd) - v(blr))*1000
let offset_count = offset_abs*16/swing_mv
meas dc offset_max_count max offset_count

let last = length(offset) - 1
let offset_low_mv = offset[0]
let offset_high_mv = offset[last]
echo "offset_low_mv = $&offset_low_mv"
echo "offset_high_mv = $&offset_high_mv"
echo "window_low_v = $window_low_v"
echo "window_high_v = $window_high_v"
.endc

.end
