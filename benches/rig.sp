* imacol whole-column rig

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bitcell.sp
.include ../spice/column.sp
.include ../spice/write_driver.sp
.include ../spice/wl_driver.sp
.include ../spice/wl_bias.sp
.include ../spice/bias.sp
.include ../spice/follower.sp
.include ../spice/dac.sp
.include ../spice/comparator.sp
.option klu method=gear
.param duty=0.5

* column supply, and the host's own supply for its gates
vdut vdd 0 {vdd}
vhost vddh 0 {vdd}

* bias reference: a host mirror with a finite output resistance
iref gref 0 10u
xref gref gref vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout ibias_host gref vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vibias ibias_host ibias 0

* clock through a kit buffer chain
vclock clocksrc 0 pulse(0 {vdd} 2.5n 50p 50p {5n * duty - 50p} 5n)
xclock1 clocksrc 0 0 vddh vddh clockx sky130_fd_sc_hd__inv_2
xclock2 clockx 0 0 vddh vddh clk sky130_fd_sc_hd__inv_4

* host inputs through kit inverters
xrst_n rst_n_src 0 0 vddh vddh rst_n sky130_fd_sc_hd__inv_2
xen en_src 0 0 vddh vddh en sky130_fd_sc_hd__inv_2
xrange16 range16_src 0 0 vddh vddh range16 sky130_fd_sc_hd__inv_2
xact0 act0_src 0 0 vddh vddh act0 sky130_fd_sc_hd__inv_2
xact1 act1_src 0 0 vddh vddh act1 sky130_fd_sc_hd__inv_2
xact2 act2_src 0 0 vddh vddh act2 sky130_fd_sc_hd__inv_2
xact3 act3_src 0 0 vddh vddh act3 sky130_fd_sc_hd__inv_2
xact4 act4_src 0 0 vddh vddh act4 sky130_fd_sc_hd__inv_2
xact5 act5_src 0 0 vddh vddh act5 sky130_fd_sc_hd__inv_2
xact6 act6_src 0 0 vddh vddh act6 sky130_fd_sc_hd__inv_2
xact7 act7_src 0 0 vddh vddh act7 sky130_fd_sc_hd__inv_2
xact8 act8_src 0 0 vddh vddh act8 sky130_fd_sc_hd__inv_2
xact9 act9_src 0 0 vddh vddh act9 sky130_fd_sc_hd__inv_2
xact10 act10_src 0 0 vddh vddh act10 sky130_fd_sc_hd__inv_2
xact11 act11_src 0 0 vddh vddh act11 sky130_fd_sc_hd__inv_2
xact12 act12_src 0 0 vddh vddh act12 sky130_fd_sc_hd__inv_2
xact13 act13_src 0 0 vddh vddh act13 sky130_fd_sc_hd__inv_2
xact14 act14_src 0 0 vddh vddh act14 sky130_fd_sc_hd__inv_2
xact15 act15_src 0 0 vddh vddh act15 sky130_fd_sc_hd__inv_2
xwe we_src 0 0 vddh vddh we sky130_fd_sc_hd__inv_2
xwaddr0 waddr0_src 0 0 vddh vddh waddr0 sky130_fd_sc_hd__inv_2
xwaddr1 waddr1_src 0 0 vddh vddh waddr1 sky130_fd_sc_hd__inv_2
xwaddr2 waddr2_src 0 0 vddh vddh waddr2 sky130_fd_sc_hd__inv_2
xwaddr3 waddr3_src 0 0 vddh vddh waddr3 sky130_fd_sc_hd__inv_2
xwdata wdata_src 0 0 vddh vddh wdata sky130_fd_sc_hd__inv_2

* the column
xdut vdd 0 clk rst_n en range16 act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ we waddr0 waddr1 waddr2 waddr3 wdata ibias count0 count1 count2 count3 count4 valid fsync imacol

* host loads on the outputs
xload0 count0 0 0 vddh vddh load0 sky130_fd_sc_hd__inv_1
xload1 count1 0 0 vddh vddh load1 sky130_fd_sc_hd__inv_1
xload2 count2 0 0 vddh vddh load2 sky130_fd_sc_hd__inv_1
xload3 count3 0 0 vddh vddh load3 sky130_fd_sc_hd__inv_1
xload4 count4 0 0 vddh vddh load4 sky130_fd_sc_hd__inv_1
xloadv valid 0 0 vddh vddh loadv sky130_fd_sc_hd__inv_1
xloadf fsync 0 0 vddh vddh loadf sky130_fd_sc_hd__inv_1
