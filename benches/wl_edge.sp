* wordline edge with 32 rows rising

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias current from a bench mirror
iref ref 0 10u
xref ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsrc ibias ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* power-down held low through a gate
vpd pd_in 0 {vdd}
xpd pd_in vss vss vdd vdd pd sky130_fd_sc_hd__inv_2

* bias and rail
xbias ibias pd nb vdd vss bias
xrail vwl nb pd vdd vss wl_bias

* read enable through an inverter chain
vrd rd_in 0 pulse(0 {vdd} 300n 100p 100p 10n 100n)
xrd1 rd_in vss vss vdd vdd rd_a sky130_fd_sc_hd__inv_2
xrd2 rd_a vss vss vdd vdd rd_b sky130_fd_sc_hd__buf_4

* 32 drivers, each behind its own gate
xbufwm0 rd_b vss vss vdd vdd rd_wm0 sky130_fd_sc_hd__inv_2
xdrvwm0 rd_wm0 vss wm0 vwl vdd vss wl_driver
xbufwm1 rd_b vss vss vdd vdd rd_wm1 sky130_fd_sc_hd__inv_2
xdrvwm1 rd_wm1 vss wm1 vwl vdd vss wl_driver
xbufwm2 rd_b vss vss vdd vdd rd_wm2 sky130_fd_sc_hd__inv_2
xdrvwm2 rd_wm2 vss wm2 vwl vdd vss wl_driver
xbufwm3 rd_b vss vss vdd vdd rd_wm3 sky130_fd_sc_hd__inv_2
xdrvwm3 rd_wm3 vss wm3 vwl vdd vss wl_driver
xbufwm4 rd_b vss vss vdd vdd rd_wm4 sky130_fd_sc_hd__inv_2
xdrvwm4 rd_wm4 vss wm4 vwl vdd vss wl_driver
xbufwm5 rd_b vss vss vdd vdd rd_wm5 sky130_fd_sc_hd__inv_2
xdrvwm5 rd_wm5 vss wm5 vwl vdd vss wl_driver
xbufwm6 rd_b vss vss vdd vdd rd_wm6 sky130_fd_sc_hd__inv_2
xdrvwm6 rd_wm6 vss wm6 vwl vdd vss wl_driver
xbufwm7 rd_b vss vss vdd vdd rd_wm7 sky130_fd_sc_hd__inv_2
xdrvwm7 rd_wm7 vss wm7 vwl vdd vss wl_driver
xbufwm8 rd_b vss vss vdd vdd rd_wm8 sky130_fd_sc_hd__inv_2
xdrvwm8 rd_wm8 vss wm8 vwl vdd vss wl_driver
xbufwm9 rd_b vss vss vdd vdd rd_wm9 sky130_fd_sc_hd__inv_2
xdrvwm9 rd_wm9 vss wm9 vwl vdd vss wl_driver
xbufwm10 rd_b vss vss vdd vdd rd_wm10 sky130_fd_sc_hd__inv_2
xdrvwm10 rd_wm10 vss wm10 vwl vdd vss wl_driver
xbufwm11 rd_b vss vss vdd vdd rd_wm11 sky130_fd_sc_hd__inv_2
xdrvwm11 rd_wm11 vss wm11 vwl vdd vss wl_driver
xbufwm12 rd_b vss vss vdd vdd rd_wm12 sky130_fd_sc_hd__inv_2
xdrvwm12 rd_wm12 vss wm12 vwl vdd vss wl_driver
xbufwm13 rd_b vss vss vdd vdd rd_wm13 sky130_fd_sc_hd__inv_2
xdrvwm13 rd_wm13 vss wm13 vwl vdd vss wl_driver
xbufwm14 rd_b vss vss vdd vdd rd_wm14 sky130_fd_sc_hd__inv_2
xdrvwm14 rd_wm14 vss wm14 vwl vdd vss wl_driver
xbufwm15 rd_b vss vss vdd vdd rd_wm15 sky130_fd_sc_hd__inv_2
xdrvwm15 rd_wm15 vss wm15 vwl vdd vss wl_driver
xbufwr0 rd_b vss vss vdd vdd rd_wr0 sky130_fd_sc_hd__inv_2
xdrvwr0 rd_wr0 vss wr0 vwl vdd vss wl_driver
xbufwr1 rd_b vss vss vdd vdd rd_wr1 sky130_fd_sc_hd__inv_2
xdrvwr1 rd_wr1 vss wr1 vwl vdd vss wl_driver
xbufwr2 rd_b vss vss vdd vdd rd_wr2 sky130_fd_sc_hd__inv_2
xdrvwr2 rd_wr2 vss wr2 vwl vdd vss wl_driver
xbufwr3 rd_b vss vss vdd vdd rd_wr3 sky130_fd_sc_hd__inv_2
xdrvwr3 rd_wr3 vss wr3 vwl vdd vss wl_driver
xbufwr4 rd_b vss vss vdd vdd rd_wr4 sky130_fd_sc_hd__inv_2
xdrvwr4 rd_wr4 vss wr4 vwl vdd vss wl_driver
xbufwr5 rd_b vss vss vdd vdd rd_wr5 sky130_fd_sc_hd__inv_2
xdrvwr5 rd_wr5 vss wr5 vwl vdd vss wl_driver
xbufwr6 rd_b vss vss vdd vdd rd_wr6 sky130_fd_sc_hd__inv_2
xdrvwr6 rd_wr6 vss wr6 vwl vdd vss wl_driver
xbufwr7 rd_b vss vss vdd vdd rd_wr7 sky130_fd_sc_hd__inv_2
xdrvwr7 rd_wr7 vss wr7 vwl vdd vss wl_driver
xbufwr8 rd_b vss vss vdd vdd rd_wr8 sky130_fd_sc_hd__inv_2
xdrvwr8 rd_wr8 vss wr8 vwl vdd vss wl_driver
xbufwr9 rd_b vss vss vdd vdd rd_wr9 sky130_fd_sc_hd__inv_2
xdrvwr9 rd_wr9 vss wr9 vwl vdd vss wl_driver
xbufwr10 rd_b vss vss vdd vdd rd_wr10 sky130_fd_sc_hd__inv_2
xdrvwr10 rd_wr10 vss wr10 vwl vdd vss wl_driver
xbufwr11 rd_b vss vss vdd vdd rd_wr11 sky130_fd_sc_hd__inv_2
xdrvwr11 rd_wr11 vss wr11 vwl vdd vss wl_driver
xbufwr12 rd_b vss vss vdd vdd rd_wr12 sky130_fd_sc_hd__inv_2
xdrvwr12 rd_wr12 vss wr12 vwl vdd vss wl_driver
xbufwr13 rd_b vss vss vdd vdd rd_wr13 sky130_fd_sc_hd__inv_2
xdrvwr13 rd_wr13 vss wr13 vwl vdd vss wl_driver
xbufwr14 rd_b vss vss vdd vdd rd_wr14 sky130_fd_sc_hd__inv_2
xdrvwr14 rd_wr14 vss wr14 vwl vdd vss wl_driver
xbufwr15 rd_b vss vss vdd vdd rd_wr15 sky130_fd_sc_hd__inv_2
xdrvwr15 rd_wr15 vss wr15 vwl vdd vss wl_driver

* main and replica columns, bitlines held precharged
xmain blm blbm wm0 wm1 wm2 wm3 wm4 wm5 wm6 wm7 wm8 wm9 wm10 wm11 wm12 wm13 wm14 wm15 vss vss vdd vss column
xreplica blr blbr wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 vss vss vdd vss column

.control
set num_threads=1
option klu
save v(vwl) v(wm0) v(rd_wm0)
tran 20p 330n 250n
meas tran vwl_idle avg v(vwl) from=290n to=299n
let ratio = v(wm0) / (v(vwl) + 1e-6)
meas tran t10 when ratio=0.1 rise=1 from=299n
meas tran t90 when ratio=0.9 rise=1 from=299n
let rise_ns = (t90 - t10) * 1e9
meas tran vwl_min min v(vwl) from=299n to=310n
let vwl_droop_mv = (vwl_idle - vwl_min) * 1e3
meas tran t_start when v(wm0)=0.1 rise=1 from=299n
meas tran vwl_late find v(vwl) at=310.5n
let vwl_error_10ns_mv = abs(vwl_late - vwl_idle) * 1e3
echo "vwl_idle_v = $&vwl_idle"
echo "rise_ns = $&rise_ns"
echo "vwl_droop_mv = $&vwl_droop_mv"
echo "vwl_error_10ns_mv = $&vwl_error_10ns_mv"
.endc
.end
