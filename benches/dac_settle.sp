* imacol DAC settling after the worst trial-2 step

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/bias.sp
.include ../spice/follower.sp
.include ../spice/dac.sp
.include ../spice/comparator.sp
.param vdd=1.62
.param swing=0.65
.option klu

* supply and bias
vdd vdd 0 {vdd}
iref pref 0 10u
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpout ibias pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias ibias 0 nb vdd 0 bias

* held replica bitline at the largest swing
* The 1 Gohm path sets the held level and is far too slow to recharge the bitline within a frame.
vblr blr_set 0 {vdd - swing}
rblr blr_set blr 1g
cblr blr 0 0.4p

* held main bitline at the same level as the comparator's other input
vbl bl_set 0 {vdd - 0.5*swing}
rbl bl_set bl 1g
cbl bl 0 0.4p

* logic drive, kit inverters from pulse sources
.subckt drive in out vdd vss
xa in vss vss vdd vdd mid sky130_fd_sc_hd__inv_2
xb mid vss vss vdd vdd out sky130_fd_sc_hd__inv_2
.ends drive

* reset released at 5 ns, trial-1 code 0111 with h=1 at 7.5 ns, trial-2 code at 20 ns
vrst rst_in 0 pwl(0 0 5n 0 5.05n {vdd})
vone one_in 0 pwl(0 0 7.5n 0 7.55n {vdd})
vup up_in 0 pwl(0 0 20n 0 20.05n {vdd})
vtwo two_in 0 pwl(0 0 7.5n 0 7.55n {vdd} 20n {vdd} 20.05n 0)
xdrst rst_in rst_b vdd 0 drive
xdone one_in one vdd 0 drive
xdup up_in up vdd 0 drive
xdtwo two_in two vdd 0 drive

* comparator clock, 45% duty, strobes 1.5 ns before and 3.5 ns after the step
vclk clk_in 0 pulse(0 {vdd} 3.5n 0.05n 0.05n 2.2n 5n)
vcen cen_in 0 pwl(0 0 10n 0 10.05n {vdd})
xdclk clk_in clk_buf vdd 0 drive
xdcen cen_in cen vdd 0 drive
xand clk_buf cen 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__and2_1

* step up: 0111 to 1011
xfu blr vfull_up nb vdd 0 follower
xdu top_up vfull_up rst_b up two one one one vdd 0 dac
xcu top_up bl cmp_clk dec_up rdy_up nb vdd 0 comparator

* step down: 0111 to 0011
xfd blr vfull_down nb vdd 0 follower
xdd top_down vfull_down rst_b 0 two one one one vdd 0 dac
xcd top_down bl cmp_clk dec_down rdy_down nb vdd 0 comparator

.control
set num_threads=1
save v(top_up) v(top_down) v(vfull_up) v(vfull_down) v(blr)
tran 5p 60n
meas tran top_up_strobe find v(top_up) at=23.5n
meas tran top_up_final find v(top_up) at=58.5n
meas tran top_down_strobe find v(top_down) at=23.5n
meas tran top_down_final find v(top_down) at=58.5n
meas tran vfull_up_strobe find v(vfull_up) at=23.5n
meas tran vfull_down_strobe find v(vfull_down) at=23.5n
meas tran blr_strobe find v(blr) at=23.5n
let error_up = abs(top_up_strobe - top_up_final)*1000
let error_down = abs(top_down_strobe - top_down_final)*1000
let settle_error_mv = (error_up + error_down + abs(error_up - error_down))/2
let vfull_error_up_mv = (vfull_up_strobe - blr_strobe)*1000
let vfull_error_down_mv = (vfull_down_strobe - blr_strobe)*1000
echo "settle_error_up_mv = $&error_up"
echo "settle_error_down_mv = $&error_down"
echo "settle_error_mv = $&settle_error_mv"
echo "vfull_error_up_mv = $&vfull_error_up_mv"
echo "vfull_error_down_mv = $&vfull_error_down_mv"
.endc

.end
