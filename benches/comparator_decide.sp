* imacol comparator decision, offset and kickback at a quarter count

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/bias.sp
.include ../spice/follower.sp
.include ../spice/dac.sp
.include ../spice/comparator.sp
.param vdd=1.62
.param swing=0.5
.param quarter={swing/64}
.option klu

* supply and bias
vdd vdd 0 {vdd}
iref pref 0 10u
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpout ibias pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias ibias 0 nb vdd 0 bias

* held replica bitline and the reference chain
vblr blr_set 0 {vdd - swing}
rblr blr_set blr 1g
cblr blr 0 0.4p
xf blr vfull nb vdd 0 follower

* logic drive, kit inverters from pulse sources
.subckt drive in out vdd vss
xa in vss vss vdd vdd mid sky130_fd_sc_hd__inv_2
xb mid vss vss vdd vdd out sky130_fd_sc_hd__inv_2
.ends drive

* trial-1 code 0111 with h=1 on both DACs, reset released at 2 ns
vrst rst_in 0 pwl(0 0 2n 0 2.05n {vdd})
vone one_in 0 pwl(0 0 3n 0 3.05n {vdd})
xdrst rst_in rst_b vdd 0 drive
xdone one_in one vdd 0 drive
xda top_above vfull rst_b 0 one one one one vdd 0 dac
xdb top_below vfull rst_b 0 one one one one vdd 0 dac

* comparator clock, 45% duty, strobes at 13.5 ns and every 5 ns after
vclk clk_in 0 pulse(0 {vdd} 3.5n 0.05n 0.05n 2.2n 5n)
vcen cen_in 0 pwl(0 0 12n 0 12.05n {vdd})
xdclk clk_in clk_buf vdd 0 drive
xdcen cen_in cen vdd 0 drive
xand clk_buf cen 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__and2_1
cclk cmp_clk 0 10f $ clock wire to the comparator, estimate

* bisection level for the offset
* After each of strobes 3 to 8 the level steps by 4, 2, 1, 0.5, 0.25 and 0.125 mV towards the threshold,
* against the decision just made, so it ends within 0.125 mV of the offset.
vstep step 0 pwl(0 0 25.8n 0 25.85n 4m 26n 4m 26.05n 0
+ 30.8n 0 30.85n 2m 31n 2m 31.05n 0
+ 35.8n 0 35.85n 1m 36n 1m 36.05n 0
+ 40.8n 0 40.85n 0.5m 41n 0.5m 41.05n 0
+ 45.8n 0 45.85n 0.25m 46n 0.25m 46.05n 0
+ 50.8n 0 50.85n 0.125m 51n 0.125m 51.05n 0)
clevel level 0 1p
rlevel level 0 1e15
blevel 0 level i = v(step)*5e-3*(v(dec_one) > v(vdd)/2 ? -1 : 1)

* bitlines a quarter count off the settled top plates, then left floating
* The bench switches track the top plates, so that the offset of the reference chain does not enter.
* bl_below floats from 13.1 ns over strobes 1 and 2, then follows top_above minus the bisection level
* between strobes and floats again 0.4 ns before each strobe.
vquarter first 0 pwl(0 1 20.9n 1 20.95n 0)
bla bl_below_set 0 v = v(top_above) - v(first)*quarter - (1 - v(first))*v(level)
blb bl_above_set 0 v = v(top_below) + quarter
vhold hold 0 pwl(0 {vdd} 13.1n {vdd} 13.15n 0)
vtrack track_a 0 pwl(0 {vdd} 13.1n {vdd} 13.15n 0 21.1n 0 21.15n {vdd} 23.1n {vdd} 23.15n 0
+ 26.1n 0 26.15n {vdd} 28.1n {vdd} 28.15n 0
+ 31.1n 0 31.15n {vdd} 33.1n {vdd} 33.15n 0
+ 36.1n 0 36.15n {vdd} 38.1n {vdd} 38.15n 0
+ 41.1n 0 41.15n {vdd} 43.1n {vdd} 43.15n 0
+ 46.1n 0 46.15n {vdd} 48.1n {vdd} 48.15n 0)
sa bl_below_set bl_below track_a 0 track
sb bl_above_set bl_above hold 0 track
.model track sw vt=0.8 vh=0.01 ron=1k roff=1e15
cbla bl_below 0 0.4p
cblb bl_above 0 0.4p

* top above bl decides 1, top below bl decides 0, each latch starting at the other value
xca top_above bl_below cmp_clk dec_one rdy_one nb vdd 0 comparator
xcb top_below bl_above cmp_clk dec_zero rdy_zero nb vdd 0 comparator
.ic v(dec_one)=0 v(xcb.dec_b)=0

.control
set num_threads=1
save v(vdd) v(cmp_clk) v(dec_one) v(dec_zero) v(rdy_one) v(rdy_zero) v(top_above) v(bl_below) v(top_below) v(bl_above) v(level)
tran 5p 51.2n
let half = v(vdd)[0]/2

* strobe 1 to latched dec
meas tran t_strobe when v(cmp_clk)=$&half rise=1 from=13n
meas tran t_dec_one when v(dec_one)=$&half rise=1 from=13.3n
meas tran t_dec_zero when v(dec_zero)=$&half fall=1 from=13.3n
let decide_one = (t_dec_one - t_strobe)*1e9
let decide_zero = (t_dec_zero - t_strobe)*1e9
let decide_ns = (decide_one + decide_zero + abs(decide_one - decide_zero))/2

* ready after dec, both directions
meas tran t_rdy_one when v(rdy_one)=$&half rise=1 from=13.3n
meas tran t_rdy_zero when v(rdy_zero)=$&half rise=1 from=13.3n
let gap_one = (t_rdy_one - t_dec_one)*1e12
let gap_zero = (t_rdy_zero - t_dec_zero)*1e12
let rdy_after_dec_ps = (gap_one + gap_zero - abs(gap_one - gap_zero))/2

* decisions of strobes 1 and 2, held while clk is low
meas tran one_1 find v(dec_one) at=16.2n
meas tran zero_1 find v(dec_zero) at=16.2n
meas tran one_2 find v(dec_one) at=21.2n
meas tran zero_2 find v(dec_zero) at=21.2n
let wrong_decisions = (one_1 lt half) + (zero_1 gt half) + (one_2 lt half) + (zero_2 gt half)

* net step on the floating inputs over one strobe cycle
meas tran top_one_0 find v(top_above) at=13.3n
meas tran top_one_1 find v(top_above) at=18.3n
meas tran bl_one_0 find v(bl_below) at=13.3n
meas tran bl_one_1 find v(bl_below) at=18.3n
meas tran top_zero_0 find v(top_below) at=13.3n
meas tran top_zero_1 find v(top_below) at=18.3n
meas tran bl_zero_0 find v(bl_above) at=13.3n
meas tran bl_zero_1 find v(bl_above) at=18.3n
let kick_top_one = (top_one_1 - top_one_0)*1000
let kick_top_zero = (top_zero_1 - top_zero_0)*1000
let kick_bl_one = (bl_one_1 - bl_one_0)*1000
let kick_bl_zero = (bl_zero_1 - bl_zero_0)*1000
let kick_top_mv = kick_top_one + (kick_top_zero - kick_top_one)*(abs(kick_top_zero) gt abs(kick_top_one))
let kick_bl_mv = kick_bl_one + (kick_bl_zero - kick_bl_one)*(abs(kick_bl_zero) gt abs(kick_bl_one))

* input difference at the threshold, kickback and injection included
meas tran level_end find v(level) at=51.1n
let offset_mv = level_end*1000

echo "wrong_decisions = $&wrong_decisions"
echo "offset_mv = $&offset_mv"
echo "decide_ns = $&decide_ns"
echo "rdy_after_dec_ps = $&rdy_after_dec_ps"
echo "kick_top_mv = $&kick_top_mv"
echo "kick_bl_mv = $&kick_bl_mv"
.endc

.end
