* bitline level and swing, both ranges

.option method=gear
.param start=10n step=35n frame=25n
.param late={start + 17 * step}

* supplies
vdut vdd 0 {vdd}
vss vss 0 0

* bias reference: a host mirror with a finite output resistance
iref gref 0 10u
xref gref gref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout ibias gref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Steps 0 to 16, 35 ns each, convert count k in the 16-row range. Steps 1 to 8 add one active row of
* rows 0 to 7, which hold 1, and steps 9 to 16 write one of rows 8 to 15 to 1, so rows that hold 0 are
* active in every step. Two frames in the 8-row range at count 8 follow.
* Step edges in ns: 0 precharge, 5 to 12.5 write, 12.5 precharge, 20 pulse and trial-1 code, 25 pulse
* ends, 30 strobe. 8-row frame: 0 precharge, 5 pulse and code, 15 pulse ends, 20 strobe.
* Sources in series add windows, and each pulse train stops after its count.

* precharge, through the logic's o21ai_0 and nor2_1
vpre0 pre_on pre1 pulse({vdd} 0 {start + 5n} 50p 50p 1u 2u 1)
vpre1 pre1 pre2 pulse(0 {vdd} {start + step} 50p 50p 4.95n {step} 16)
vpre2 pre2 pre3 pulse(0 {vdd} {start + 12.5n} 50p 50p 7.45n {step} 17)
vpre3 pre3 0 pulse(0 {vdd} {late} 50p 50p 4.95n {frame} 2)
xpre pre_on vss vdd vss vss vdd vdd pre_b sky130_fd_sc_hd__o21ai_0
vpreb preb_on 0 pulse({vdd} 0 {start + 5n} 50p 50p 7.45n {step} 17)
xpreb preb_on vss vss vss vdd vdd preb_b sky130_fd_sc_hd__nor2_1

* read pulses, through the logic's and3b_2 and and4b_2
vlo0 lo_src lo1 pulse(0 {vdd} {start + 20n} 50p 50p 4.95n {step} 17)
vlo1 lo1 0 pulse(0 {vdd} {late + 5n} 50p 50p 9.95n {frame} 2)
xlo vss lo_src vdd vss vss vdd vdd read_lo sky130_fd_sc_hd__and3b_2
vhi hi_src 0 pulse(0 {vdd} {start + 20n} 50p 50p 4.95n {step} 17)
xhi vss hi_src vdd vdd vss vss vdd vdd read_hi sky130_fd_sc_hd__and4b_2

* write enable and data, main only
vwen wen_src 0 pulse(0 {vdd} {start + 9 * step + 5n} 50p 50p 7.45n {step} 8)
xwen vss wen_src vdd vss vss vdd vdd wen sky130_fd_sc_hd__and3b_1
xwd vdd vss vss vdd vdd wd sky130_fd_sc_hd__buf_1
xwenr vdd vdd vdd vss vss vdd vdd wenr sky130_fd_sc_hd__and3b_1
xwroff vss vdd vss vss vdd vdd wr_off sky130_fd_sc_hd__and2_1

* DAC trial-1 codes, low while the binary bits take vfull; b3 stays at vdd
vcode0 code_off code1 pulse({vdd} 0 {start + 20n} 50p 50p 12.45n {step} 17)
vcode1 code1 0 pulse(0 {-vdd} {late + 5n} 50p 50p 17.45n {frame} 2)
vhalf half_off 0 pulse({vdd} 0 {start + 20n} 50p 50p 12.45n {step} 17)
xb3 vdd vss vss vss vdd vdd dac_b3 sky130_fd_sc_hd__nor2_1
xb2 code_off vss vss vss vdd vdd dac_b2 sky130_fd_sc_hd__nor2_1
xb1 code_off vss vss vss vdd vdd dac_b1 sky130_fd_sc_hd__nor2_1
xb0 code_off vss vss vss vdd vdd dac_b0 sky130_fd_sc_hd__nor2_1
xbh half_off vss vss vss vdd vdd dac_h sky130_fd_sc_hd__nor2_1

* DAC top-plate reset, from half a cycle after each strobe to half a cycle after the next frame's edge 0
vrst0 rst_on rst1 pulse({vdd} 0 {start + 17.5n} 50p 50p 1u 2u 1)
vrst1 rst1 rst2 pulse(0 {vdd} {start + 32.5n} 50p 50p 19.95n {step} 16)
vrst2 rst2 rst3 pulse(0 {vdd} {late - 2.5n} 50p 50p 4.95n {frame} 1)
vrst3 rst3 0 pulse(0 {vdd} {late + 22.5n} 50p 50p 4.95n {frame} 2)
xrst rst_on vss vss vss vdd vdd dac_rst_b sky130_fd_sc_hd__nor2_1

* comparator strobe, through the logic's and2_2
vstrobe0 strobe_src strobe1 pulse(0 {vdd} {start + 30n} 50p 50p 2.45n {step} 17)
vstrobe1 strobe1 0 pulse(0 {vdd} {late + 20n} 50p 50p 2.45n {frame} 2)
xstrobe strobe_src vdd vss vss vdd vdd cmp_clk sky130_fd_sc_hd__and2_2

* power-down held low
vpd pd_src 0 {vdd}
xpd pd_src vss vss vdd vdd pd sky130_fd_sc_hd__inv_2

* activity: rows 0 to 7 join one step at a time, rows 8 to 15 are always active
vact0 act0 0 pulse(0 {vdd} {start + 1 * step} 50p 50p 1u 2u 1)
vact1 act1 0 pulse(0 {vdd} {start + 2 * step} 50p 50p 1u 2u 1)
vact2 act2 0 pulse(0 {vdd} {start + 3 * step} 50p 50p 1u 2u 1)
vact3 act3 0 pulse(0 {vdd} {start + 4 * step} 50p 50p 1u 2u 1)
vact4 act4 0 pulse(0 {vdd} {start + 5 * step} 50p 50p 1u 2u 1)
vact5 act5 0 pulse(0 {vdd} {start + 6 * step} 50p 50p 1u 2u 1)
vact6 act6 0 pulse(0 {vdd} {start + 7 * step} 50p 50p 1u 2u 1)
vact7 act7 0 pulse(0 {vdd} {start + 8 * step} 50p 50p 1u 2u 1)

* row gates, main then replica, rows 8 to 15 on their own pulse net
xrd0 read_lo act0 vss vss vdd vdd rd0 sky130_fd_sc_hd__and2_1
xrd1 read_lo act1 vss vss vdd vdd rd1 sky130_fd_sc_hd__and2_1
xrd2 read_lo act2 vss vss vdd vdd rd2 sky130_fd_sc_hd__and2_1
xrd3 read_lo act3 vss vss vdd vdd rd3 sky130_fd_sc_hd__and2_1
xrd4 read_lo act4 vss vss vdd vdd rd4 sky130_fd_sc_hd__and2_1
xrd5 read_lo act5 vss vss vdd vdd rd5 sky130_fd_sc_hd__and2_1
xrd6 read_lo act6 vss vss vdd vdd rd6 sky130_fd_sc_hd__and2_1
xrd7 read_lo act7 vss vss vdd vdd rd7 sky130_fd_sc_hd__and2_1
xrd8 read_hi vdd vss vss vdd vdd rd8 sky130_fd_sc_hd__and2_1
xrd9 read_hi vdd vss vss vdd vdd rd9 sky130_fd_sc_hd__and2_1
xrd10 read_hi vdd vss vss vdd vdd rd10 sky130_fd_sc_hd__and2_1
xrd11 read_hi vdd vss vss vdd vdd rd11 sky130_fd_sc_hd__and2_1
xrd12 read_hi vdd vss vss vdd vdd rd12 sky130_fd_sc_hd__and2_1
xrd13 read_hi vdd vss vss vdd vdd rd13 sky130_fd_sc_hd__and2_1
xrd14 read_hi vdd vss vss vdd vdd rd14 sky130_fd_sc_hd__and2_1
xrd15 read_hi vdd vss vss vdd vdd rd15 sky130_fd_sc_hd__and2_1
xrdr0 read_lo vdd vss vss vdd vdd rdr0 sky130_fd_sc_hd__and2_1
xrdr1 read_lo vdd vss vss vdd vdd rdr1 sky130_fd_sc_hd__and2_1
xrdr2 read_lo vdd vss vss vdd vdd rdr2 sky130_fd_sc_hd__and2_1
xrdr3 read_lo vdd vss vss vdd vdd rdr3 sky130_fd_sc_hd__and2_1
xrdr4 read_lo vdd vss vss vdd vdd rdr4 sky130_fd_sc_hd__and2_1
xrdr5 read_lo vdd vss vss vdd vdd rdr5 sky130_fd_sc_hd__and2_1
xrdr6 read_lo vdd vss vss vdd vdd rdr6 sky130_fd_sc_hd__and2_1
xrdr7 read_lo vdd vss vss vdd vdd rdr7 sky130_fd_sc_hd__and2_1
xrdr8 read_hi vdd vss vss vdd vdd rdr8 sky130_fd_sc_hd__and2_1
xrdr9 read_hi vdd vss vss vdd vdd rdr9 sky130_fd_sc_hd__and2_1
xrdr10 read_hi vdd vss vss vdd vdd rdr10 sky130_fd_sc_hd__and2_1
xrdr11 read_hi vdd vss vss vdd vdd rdr11 sky130_fd_sc_hd__and2_1
xrdr12 read_hi vdd vss vss vdd vdd rdr12 sky130_fd_sc_hd__and2_1
xrdr13 read_hi vdd vss vss vdd vdd rdr13 sky130_fd_sc_hd__and2_1
xrdr14 read_hi vdd vss vss vdd vdd rdr14 sky130_fd_sc_hd__and2_1
xrdr15 read_hi vdd vss vss vdd vdd rdr15 sky130_fd_sc_hd__and2_1

* write gates: steps 9 to 16 write rows 8 to 15
xwr0 vss vdd vss vss vdd vdd wr0 sky130_fd_sc_hd__and2_1
xwr1 vss vdd vss vss vdd vdd wr1 sky130_fd_sc_hd__and2_1
xwr2 vss vdd vss vss vdd vdd wr2 sky130_fd_sc_hd__and2_1
xwr3 vss vdd vss vss vdd vdd wr3 sky130_fd_sc_hd__and2_1
xwr4 vss vdd vss vss vdd vdd wr4 sky130_fd_sc_hd__and2_1
xwr5 vss vdd vss vss vdd vdd wr5 sky130_fd_sc_hd__and2_1
xwr6 vss vdd vss vss vdd vdd wr6 sky130_fd_sc_hd__and2_1
xwr7 vss vdd vss vss vdd vdd wr7 sky130_fd_sc_hd__and2_1
vwr8 wr_src8 0 pulse(0 {vdd} {start + 9 * step + 5n} 50p 50p 4.95n 1u 1)
xwr8 wr_src8 vdd vss vss vdd vdd wr8 sky130_fd_sc_hd__and2_1
vwr9 wr_src9 0 pulse(0 {vdd} {start + 10 * step + 5n} 50p 50p 4.95n 1u 1)
xwr9 wr_src9 vdd vss vss vdd vdd wr9 sky130_fd_sc_hd__and2_1
vwr10 wr_src10 0 pulse(0 {vdd} {start + 11 * step + 5n} 50p 50p 4.95n 1u 1)
xwr10 wr_src10 vdd vss vss vdd vdd wr10 sky130_fd_sc_hd__and2_1
vwr11 wr_src11 0 pulse(0 {vdd} {start + 12 * step + 5n} 50p 50p 4.95n 1u 1)
xwr11 wr_src11 vdd vss vss vdd vdd wr11 sky130_fd_sc_hd__and2_1
vwr12 wr_src12 0 pulse(0 {vdd} {start + 13 * step + 5n} 50p 50p 4.95n 1u 1)
xwr12 wr_src12 vdd vss vss vdd vdd wr12 sky130_fd_sc_hd__and2_1
vwr13 wr_src13 0 pulse(0 {vdd} {start + 14 * step + 5n} 50p 50p 4.95n 1u 1)
xwr13 wr_src13 vdd vss vss vdd vdd wr13 sky130_fd_sc_hd__and2_1
vwr14 wr_src14 0 pulse(0 {vdd} {start + 15 * step + 5n} 50p 50p 4.95n 1u 1)
xwr14 wr_src14 vdd vss vss vdd vdd wr14 sky130_fd_sc_hd__and2_1
vwr15 wr_src15 0 pulse(0 {vdd} {start + 16 * step + 5n} 50p 50p 4.95n 1u 1)
xwr15 wr_src15 vdd vss vss vdd vdd wr15 sky130_fd_sc_hd__and2_1

* wordline drivers, main then replica
xdrv0 rd0 wr0 wl0 vwl vdd vss wl_driver
xdrv1 rd1 wr1 wl1 vwl vdd vss wl_driver
xdrv2 rd2 wr2 wl2 vwl vdd vss wl_driver
xdrv3 rd3 wr3 wl3 vwl vdd vss wl_driver
xdrv4 rd4 wr4 wl4 vwl vdd vss wl_driver
xdrv5 rd5 wr5 wl5 vwl vdd vss wl_driver
xdrv6 rd6 wr6 wl6 vwl vdd vss wl_driver
xdrv7 rd7 wr7 wl7 vwl vdd vss wl_driver
xdrv8 rd8 wr8 wl8 vwl vdd vss wl_driver
xdrv9 rd9 wr9 wl9 vwl vdd vss wl_driver
xdrv10 rd10 wr10 wl10 vwl vdd vss wl_driver
xdrv11 rd11 wr11 wl11 vwl vdd vss wl_driver
xdrv12 rd12 wr12 wl12 vwl vdd vss wl_driver
xdrv13 rd13 wr13 wl13 vwl vdd vss wl_driver
xdrv14 rd14 wr14 wl14 vwl vdd vss wl_driver
xdrv15 rd15 wr15 wl15 vwl vdd vss wl_driver
xdrvr0 rdr0 wr_off wlr0 vwl vdd vss wl_driver
xdrvr1 rdr1 wr_off wlr1 vwl vdd vss wl_driver
xdrvr2 rdr2 wr_off wlr2 vwl vdd vss wl_driver
xdrvr3 rdr3 wr_off wlr3 vwl vdd vss wl_driver
xdrvr4 rdr4 wr_off wlr4 vwl vdd vss wl_driver
xdrvr5 rdr5 wr_off wlr5 vwl vdd vss wl_driver
xdrvr6 rdr6 wr_off wlr6 vwl vdd vss wl_driver
xdrvr7 rdr7 wr_off wlr7 vwl vdd vss wl_driver
xdrvr8 rdr8 wr_off wlr8 vwl vdd vss wl_driver
xdrvr9 rdr9 wr_off wlr9 vwl vdd vss wl_driver
xdrvr10 rdr10 wr_off wlr10 vwl vdd vss wl_driver
xdrvr11 rdr11 wr_off wlr11 vwl vdd vss wl_driver
xdrvr12 rdr12 wr_off wlr12 vwl vdd vss wl_driver
xdrvr13 rdr13 wr_off wlr13 vwl vdd vss wl_driver
xdrvr14 rdr14 wr_off wlr14 vwl vdd vss wl_driver
xdrvr15 rdr15 wr_off wlr15 vwl vdd vss wl_driver


* bias and wordline rail
xbias ibias pd nb vdd vss bias
xrail vwl nb pd vdd vss wl_bias

* main and replica columns
xmain bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b preb_b vdd vss column
xrep blr blbr wlr0 wlr1 wlr2 wlr3 wlr4 wlr5 wlr6 wlr7 wlr8 wlr9 wlr10 wlr11 wlr12 wlr13 wlr14 wlr15 pre_b preb_b vdd vss column
xwrite bl blb wen wd vdd vss write_driver
xwriter blr blbr wenr vdd vdd vss write_driver

* reference path and comparator, with the top level's dummy and wire loads
xfollow blr vfull nb vdd vss follower
xdac top vfull dac_rst_b dac_b3 dac_b2 dac_b1 dac_b0 dac_h vdd vss dac
xcomp top bl cmp_clk dec rdy nb vdd vss comparator
xdummyc vss blr vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78
cvfull vfull vss 15f
cclock cmp_clk vss 8f
xdecload dec vss vss vdd vdd dec_load sky130_fd_sc_hd__inv_1
xrdyload rdy vss vss vdd vdd rdy_load sky130_fd_sc_hd__inv_1

* weights: main rows 0 to 7 and every replica row hold 1 (q low), main rows 8 to 15 hold 0
.ic v(xmain.xc0.q)=0 v(xmain.xc1.q)=0 v(xmain.xc2.q)=0 v(xmain.xc3.q)=0 v(xmain.xc4.q)=0 v(xmain.xc5.q)=0
+ v(xmain.xc6.q)=0 v(xmain.xc7.q)=0 v(xmain.xc8.q)={vdd} v(xmain.xc9.q)={vdd} v(xmain.xc10.q)={vdd} v(xmain.xc11.q)={vdd}
+ v(xmain.xc12.q)={vdd} v(xmain.xc13.q)={vdd} v(xmain.xc14.q)={vdd} v(xmain.xc15.q)={vdd}
.ic v(xmain.xc0.qb)={vdd} v(xmain.xc1.qb)={vdd} v(xmain.xc2.qb)={vdd} v(xmain.xc3.qb)={vdd} v(xmain.xc4.qb)={vdd} v(xmain.xc5.qb)={vdd}
+ v(xmain.xc6.qb)={vdd} v(xmain.xc7.qb)={vdd} v(xmain.xc8.qb)=0 v(xmain.xc9.qb)=0 v(xmain.xc10.qb)=0 v(xmain.xc11.qb)=0
+ v(xmain.xc12.qb)=0 v(xmain.xc13.qb)=0 v(xmain.xc14.qb)=0 v(xmain.xc15.qb)=0
.ic v(xrep.xc0.q)=0 v(xrep.xc1.q)=0 v(xrep.xc2.q)=0 v(xrep.xc3.q)=0 v(xrep.xc4.q)=0 v(xrep.xc5.q)=0
+ v(xrep.xc6.q)=0 v(xrep.xc7.q)=0 v(xrep.xc8.q)=0 v(xrep.xc9.q)=0 v(xrep.xc10.q)=0 v(xrep.xc11.q)=0
+ v(xrep.xc12.q)=0 v(xrep.xc13.q)=0 v(xrep.xc14.q)=0 v(xrep.xc15.q)=0
.ic v(xrep.xc0.qb)={vdd} v(xrep.xc1.qb)={vdd} v(xrep.xc2.qb)={vdd} v(xrep.xc3.qb)={vdd} v(xrep.xc4.qb)={vdd} v(xrep.xc5.qb)={vdd}
+ v(xrep.xc6.qb)={vdd} v(xrep.xc7.qb)={vdd} v(xrep.xc8.qb)={vdd} v(xrep.xc9.qb)={vdd} v(xrep.xc10.qb)={vdd} v(xrep.xc11.qb)={vdd}
+ v(xrep.xc12.qb)={vdd} v(xrep.xc13.qb)={vdd} v(xrep.xc14.qb)={vdd} v(xrep.xc15.qb)={vdd}

.control
set wr_vecnames
set wr_singlescale
save v(bl) v(blr) v(vfull) v(vwl) v(cmp_clk) v(read_hi) v(read_lo)
tran 0.1n 655n 0 0.2n
wrdata level.dat v(bl) v(blr) v(vfull) v(vwl) v(cmp_clk) v(read_hi) v(read_lo)
rusage totcputime
.endc

.end
