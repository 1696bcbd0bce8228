* wordline rail wake from power-down

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias current from a bench mirror
iref ref 0 10u
xref ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrc ibias ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* power-down falls at 100 ns through an inverter chain
vpd pd_in 0 pulse({vdd} 0 100n 100p 100p 1u 2u)
xpd1 pd_in vss vss vdd vdd pd_a sky130_fd_sc_hd__inv_2
xpd2 pd_a vss vss vdd vdd pd sky130_fd_sc_hd__inv_2

* pd threshold
vhalf half 0 {vdd/2}

* bias and rail
xbias ibias pd nb vdd vss bias
xrail vwl nb pd vdd vss wl_bias

* 32 idle drivers on the main and replica columns
vidle idle_in 0 0
xidle idle_in vss vss vdd vdd idle_b sky130_fd_sc_hd__inv_2
xidle2 idle_b vss vss vdd vdd idle sky130_fd_sc_hd__inv_2
xdrv0 idle vss wl0 vwl vdd vss wl_driver
xdrv1 idle vss wl1 vwl vdd vss wl_driver
xdrv2 idle vss wl2 vwl vdd vss wl_driver
xdrv3 idle vss wl3 vwl vdd vss wl_driver
xdrv4 idle vss wl4 vwl vdd vss wl_driver
xdrv5 idle vss wl5 vwl vdd vss wl_driver
xdrv6 idle vss wl6 vwl vdd vss wl_driver
xdrv7 idle vss wl7 vwl vdd vss wl_driver
xdrv8 idle vss wl8 vwl vdd vss wl_driver
xdrv9 idle vss wl9 vwl vdd vss wl_driver
xdrv10 idle vss wl10 vwl vdd vss wl_driver
xdrv11 idle vss wl11 vwl vdd vss wl_driver
xdrv12 idle vss wl12 vwl vdd vss wl_driver
xdrv13 idle vss wl13 vwl vdd vss wl_driver
xdrv14 idle vss wl14 vwl vdd vss wl_driver
xdrv15 idle vss wl15 vwl vdd vss wl_driver
xdrv16 idle vss wl16 vwl vdd vss wl_driver
xdrv17 idle vss wl17 vwl vdd vss wl_driver
xdrv18 idle vss wl18 vwl vdd vss wl_driver
xdrv19 idle vss wl19 vwl vdd vss wl_driver
xdrv20 idle vss wl20 vwl vdd vss wl_driver
xdrv21 idle vss wl21 vwl vdd vss wl_driver
xdrv22 idle vss wl22 vwl vdd vss wl_driver
xdrv23 idle vss wl23 vwl vdd vss wl_driver
xdrv24 idle vss wl24 vwl vdd vss wl_driver
xdrv25 idle vss wl25 vwl vdd vss wl_driver
xdrv26 idle vss wl26 vwl vdd vss wl_driver
xdrv27 idle vss wl27 vwl vdd vss wl_driver
xdrv28 idle vss wl28 vwl vdd vss wl_driver
xdrv29 idle vss wl29 vwl vdd vss wl_driver
xdrv30 idle vss wl30 vwl vdd vss wl_driver
xdrv31 idle vss wl31 vwl vdd vss wl_driver

xmain blm blbm wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vss vss vdd vss column
xreplica blr blbr wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 vss vss vdd vss column

.control
set num_threads=1
option klu
save v(vwl) v(pd) v(half)
tran 20p 300n 0 0.1n
meas tran t0 when v(pd)=v(half) fall=1
meas tran vwl_final avg v(vwl) from=280n to=300n
let error = abs(v(vwl) - vwl_final)
meas tran t_last when error=0.005 cross=last
let settle_ns = (t_last - t0) * 1e9
echo "vwl_final_v = $&vwl_final"
echo "settle_ns = $&settle_ns"
.endc
.end
