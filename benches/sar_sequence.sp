* imacol SAR sequence: comparator, DAC and register through a conversion

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/bias.sp
.include ../spice/follower.sp
.include ../spice/dac.sp
.include ../spice/comparator.sp
.include ../build/sar.spice
.include sar_probes.sp
.param vdd=1.8
.param duty=0.45
* A full-count swing below the smallest that the column gives at any corner, so a quarter count is small
.param swing=0.25
.param unit={swing/16}
.option klu method=gear

* supply and bias
vdd vdd 0 {vdd}
iref pref 0 10u
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpout ibias pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias ibias 0 nb vdd 0 bias

* held replica bitlines
vblr blr_set 0 {vdd - swing}
rblr_a blr_set blr_a 1g
cblr_a blr_a 0 0.4p
rblr_b blr_set blr_b 1g
cblr_b blr_b 0 0.4p

* logic drive, kit inverters from sources
.subckt drive in out vdd vss
xa in vss vss vdd vdd mid sky130_fd_sc_hd__inv_2
xb mid vss vss vdd vdd out sky130_fd_sc_hd__inv_2
.ends drive

* clock, edge k of the frame at 20 ns + 5 ns k
vclk clk_in 0 pulse(0 {vdd} 0 50p 50p {5n*duty - 50p} 5n)
xdclk clk_in clk vdd 0 drive

* frame controls as the logic sets them, moved 0.1 ns after the clock edge that moves them
* init_b clears the register in cycle 0, dac_rst_b ends at the falling edge after edge 0, dac_arm rises at
* edge 1, and each trial's window runs from the falling edge before its strobe to the one after it.
.param fall={5n*duty + 0.1n}
vinit init_in 0 pwl(0 0 25.1n 0 25.15n {vdd})
vrst rst_in 0 pwl(0 0 {20n + fall} 0 {20.05n + fall} {vdd})
varm arm_in 0 pwl(0 0 25.1n 0 25.15n {vdd})
vsen sen_in 0 pwl(0 0 {30n + fall} 0 {30.05n + fall} {vdd} {55n + fall} {vdd} {55.05n + fall} 0)
vtsel3 tsel3_in 0 pwl(0 0 {30n + fall} 0 {30.05n + fall} {vdd} {35n + fall} {vdd} {35.05n + fall} 0)
vtsel2 tsel2_in 0 pwl(0 0 {35n + fall} 0 {35.05n + fall} {vdd} {40n + fall} {vdd} {40.05n + fall} 0)
vtsel1 tsel1_in 0 pwl(0 0 {40n + fall} 0 {40.05n + fall} {vdd} {45n + fall} {vdd} {45.05n + fall} 0)
vtsel0 tsel0_in 0 pwl(0 0 {45n + fall} 0 {45.05n + fall} {vdd} {50n + fall} {vdd} {50.05n + fall} 0)
vtsel4 tsel4_in 0 pwl(0 0 {50n + fall} 0 {50.05n + fall} {vdd} {55n + fall} {vdd} {55.05n + fall} 0)
xdinit init_in init_b vdd 0 drive
xdrst rst_in dac_rst_b vdd 0 drive
xdarm arm_in dac_arm vdd 0 drive
xdsen sen_in sen vdd 0 drive
xdtsel3 tsel3_in tsel3 vdd 0 drive
xdtsel2 tsel2_in tsel2 vdd 0 drive
xdtsel1 tsel1_in tsel1 vdd 0 drive
xdtsel0 tsel0_in tsel0 vdd 0 drive
xdtsel4 tsel4_in tsel4 vdd 0 drive

* strobes at edges 3 to 7
xstrobe clk sen 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__and2_2
cclk cmp_clk 0 10f $ clock wire to the two comparators, estimate

* two conversions side by side
* Chain a sees bl 7.5 counts above the trial-1 threshold, then a quarter count below the trial-2 one, so it
* decides 0, 1, 0, 0, 0 and ends at code 4. Chain b sees the mirror image and ends at code 11.
* Each bitline follows its top plate through a bench switch, which opens 0.4 ns before strobes 1 and 2 and
* stays open from strobe 2 to the end, so the comparator reads a floating bl as in the column.
vfirst first 0 pwl(0 1 37.4n 1 37.45n 0)
bset_a bl_set_a 0 v = v(top_a) + unit*(7.5*v(first) - 0.25*(1 - v(first)))
bset_b bl_set_b 0 v = v(top_b) - unit*(7.5*v(first) - 0.25*(1 - v(first)))
vtrack track 0 pwl(0 {vdd} 34.6n {vdd} 34.65n 0 37.4n 0 37.45n {vdd} 39.6n {vdd} 39.65n 0)
s_a bl_set_a bl_a track 0 follow
s_b bl_set_b bl_b track 0 follow
.model follow sw vt=0.8 vh=0.01 ron=100 roff=1e15
cbl_a bl_a 0 0.4p $ bitline with its capacitor
cbl_b bl_b 0 0.4p

xfollow_a blr_a vfull_a nb vdd 0 follower
xfollow_b blr_b vfull_b nb vdd 0 follower
xdac_a top_a vfull_a dac_rst_b b3_a b2_a b1_a b0_a h_a vdd 0 dac
xdac_b top_b vfull_b dac_rst_b b3_b b2_b b1_b b0_b h_b vdd 0 dac
xcomp_a top_a bl_a cmp_clk dec_a rdy_a nb vdd 0 comparator
xcomp_b top_b bl_b cmp_clk dec_b rdy_b nb vdd 0 comparator
* Start each decision latch against its first decision, so that dec moves at the first strobe.
.ic v(dec_a)={vdd} v(dec_b)=0
xsar_a vdd 0 top_bit_a rdy_a dec_a init_b tsel0 tsel1 tsel2 tsel3 tsel4 dac_arm vdd q0_a q1_a q2_a q3_a b3_a b2_a b1_a b0_a h_a sar
xsar_b vdd 0 top_bit_b rdy_b dec_b init_b tsel0 tsel1 tsel2 tsel3 tsel4 dac_arm vdd q0_b q1_b q2_b q3_b b3_b b2_b b1_b b0_b h_b sar

* bridges of the probe taps
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(cmp_clk) v(dec_a) v(dec_b) v(d_a_0) v(d_b_0) v(q0_a) v(q1_a) v(q2_a) v(q3_a) v(top_bit_a) v(q0_b) v(q1_b) v(q2_b) v(q3_b) v(top_bit_b) v(top_a) v(bl_a) v(top_b) v(bl_b) v(rdy_a) v(rdy_b) v(pclk_a) v(pclk_b) v(p_a_0) v(p_a_1) v(p_a_2) v(p_a_3) v(p_a_4) v(p_a_5) v(p_a_6) v(p_a_7) v(p_a_8) v(p_a_9) v(p_a_10) v(p_a_11) v(p_a_12) v(p_a_13) v(p_a_14) v(p_a_15) v(p_b_0) v(p_b_1) v(p_b_2) v(p_b_3) v(p_b_4) v(p_b_5) v(p_b_6) v(p_b_7) v(p_b_8) v(p_b_9) v(p_b_10) v(p_b_11) v(p_b_12) v(p_b_13) v(p_b_14) v(p_b_15)
* Run to just before the edge after the last strobe, where the count register takes the last trial.
tran 25p 60.2n
wrdata sar.dat v(vdd) v(cmp_clk) v(dec_a) v(dec_b) v(d_a_0) v(d_b_0) v(q0_a) v(q1_a) v(q2_a) v(q3_a) v(top_bit_a) v(q0_b) v(q1_b) v(q2_b) v(q3_b) v(top_bit_b) v(p_a_0) v(p_a_1) v(p_a_2) v(p_a_3) v(p_a_4) v(p_a_5) v(p_a_6) v(p_a_7) v(p_a_8) v(p_a_9) v(p_a_10) v(p_a_11) v(p_a_12) v(p_a_13) v(p_a_14) v(p_a_15) v(p_b_0) v(p_b_1) v(p_b_2) v(p_b_3) v(p_b_4) v(p_b_5) v(p_b_6) v(p_b_7) v(p_b_8) v(p_b_9) v(p_b_10) v(p_b_11) v(p_b_12) v(p_b_13) v(p_b_14) v(p_b_15)
rusage totcputime
.endc

.end
