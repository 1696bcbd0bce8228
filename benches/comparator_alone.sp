* imacol comparator alone, quarter-count decisions against held top-plate and bitline loads

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/comparator.sp
.param vdd=1.8
.param swing=0.5
.param quarter={swing/64}
.param level={vdd - 0.3}

* supply and one nb unit from a 2.5 uA reference
vdd vdd 0 {vdd}
iref vdd nb 2.5u
xnd nb nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* logic drive, kit inverters from pulse sources
.subckt drive in out vdd vss
xa in vss vss vdd vdd mid sky130_fd_sc_hd__inv_2
xb mid vss vss vdd vdd out sky130_fd_sc_hd__inv_2
.ends drive

* comparator clock, 45% duty, strobes at 8.5 ns and 13.5 ns
vclk clk_in 0 pulse(0 {vdd} 3.5n 0.05n 0.05n 2.2n 5n)
vcen cen_in 0 pwl(0 0 7n 0 7.05n {vdd})
xdclk clk_in clk_buf vdd 0 drive
xdcen cen_in cen vdd 0 drive
xand clk_buf cen 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__and2_1
cclk cmp_clk 0 10f $ clock wire to the comparator, estimate

* top plates and bitlines set a quarter count apart, then left floating from 8 ns
vtop top_set 0 {level}
vbelow below_set 0 {level - quarter}
vabove above_set 0 {level + quarter}
vhold hold 0 pwl(0 {vdd} 8n {vdd} 8.05n 0)
sta top_set top_a hold 0 track
stb top_set top_b hold 0 track
sla below_set bl_below hold 0 track
slb above_set bl_above hold 0 track
.model track sw vt=0.8 vh=0.01 ron=1k roff=1e15
ctopa top_a 0 160f
ctopb top_b 0 160f
cbla bl_below 0 0.4p
cblb bl_above 0 0.4p

* top above bl decides 1, top below bl decides 0, each latch starting at the other value
xca top_a bl_below cmp_clk dec_one rdy_one nb vdd 0 comparator
xcb top_b bl_above cmp_clk dec_zero rdy_zero nb vdd 0 comparator
.ic v(dec_one)=0 v(xcb.dec_b)=0

.control
set num_threads=1
save v(vdd) v(cmp_clk) v(dec_one) v(dec_zero) v(rdy_one) v(rdy_zero)
tran 5p 16.4n
let half = v(vdd)[0]/2

* decisions of strobes 1 and 2, held while clk is low
meas tran one_1 find v(dec_one) at=11.2n
meas tran zero_1 find v(dec_zero) at=11.2n
meas tran one_2 find v(dec_one) at=16.2n
meas tran zero_2 find v(dec_zero) at=16.2n
let wrong_decisions = (one_1 lt half) + (zero_1 gt half) + (one_2 lt half) + (zero_2 gt half)

* strobe 1 to latched dec
meas tran t_strobe when v(cmp_clk)=$&half rise=1 from=8n
meas tran t_dec_one when v(dec_one)=$&half rise=1 from=8.3n
meas tran t_dec_zero when v(dec_zero)=$&half fall=1 from=8.3n
let decide_one = (t_dec_one - t_strobe)*1e9
let decide_zero = (t_dec_zero - t_strobe)*1e9
let decide_ns = (decide_one + decide_zero + abs(decide_one - decide_zero))/2

echo "wrong_decisions = $&wrong_decisions"
echo "decide_ns = $&decide_ns"
.endc

.end
