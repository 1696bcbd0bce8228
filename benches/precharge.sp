* column precharge from a written bitline

* supplies, the driver's apart so that the column's own charge can be measured
vdut vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0

* precharge enable through the logic's inverter, falling at 2 ns
vpre pre_src 0 pulse(0 {vdd} 2n 50p 50p 20n 40n)
xpre pre_src vss vss vdrv vdrv pre_b sky130_fd_sc_hd__inv_4

* column with every wordline off, bl written to 0 V before the edge and blb left high
xcol bl blb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pre_b pre_b vdd vss column
.ic v(bl)=0 v(blb)={vdd}
.ic v(xcol.xc0.q)=0 v(xcol.xc0.qb)={vdd} v(xcol.xc1.q)=0 v(xcol.xc1.qb)={vdd} v(xcol.xc2.q)=0 v(xcol.xc2.qb)={vdd}
+ v(xcol.xc3.q)=0 v(xcol.xc3.qb)={vdd} v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vdd} v(xcol.xc5.q)=0 v(xcol.xc5.qb)={vdd}
+ v(xcol.xc6.q)=0 v(xcol.xc6.qb)={vdd} v(xcol.xc7.q)=0 v(xcol.xc7.qb)={vdd} v(xcol.xc8.q)=0 v(xcol.xc8.qb)={vdd}
+ v(xcol.xc9.q)=0 v(xcol.xc9.qb)={vdd} v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd} v(xcol.xc11.q)=0 v(xcol.xc11.qb)={vdd}
+ v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd} v(xcol.xc13.q)=0 v(xcol.xc13.qb)={vdd} v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd}
+ v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdd}

* settling time, and the bitline's capacitance as the charge it took over the swing
.tran 5p 12n
.meas tran precharge_s trig v(pre_b) val={vdd / 2} fall=1 targ v(bl) val={vdd - 0.01} rise=1
.meas tran precharge_ns param='precharge_s * 1e9'
.meas tran bl_charge integ i(vdut) from=1.5n to=12n
.meas tran bl_swing find v(bl) at=12n
.meas tran bl_cap_ff param='-bl_charge / bl_swing * 1e15'

.end
