* imacol wordline rail

.subckt wl_bias vwl nb pd vdd vss

* replica current
* Mirror nb units through lvt devices, because a standard PMOS mirror needs about 0.25 V more headroom than the
* follower gate leaves at ss.
xsrcb0 mirror nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xsrcb1 mirror nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit, second so the mirror gates charge twice as fast on wake
xsrcd0 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.4 uA/um, gm/ID 11, saturated at 0.15 V at ss
xsrcd1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ diode finger
xsrc0 gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one replica stack
xsrc1 gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one replica stack

* replica cell stacks
* Drain the replica access devices from the follower gate, so they work at a bitline-like drain voltage near 1.5 V.
xra0 gate target mid0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bitcell access device
xrp0 mid0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ bitcell pull-down
xra1 gate target mid1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bitcell access device
xrp1 mid1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ bitcell pull-down

* level shift
xls vdd gate target vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one follower finger, 0.3 uA/um in weak inversion (gm/ID 24)
xlsb target nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit

* rail follower
* Run the follower at 15 uA, since its transconductance sets how fast the rail recovers the charge of 32 wordlines.
xf0 vdd gate vwl vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower finger, same density as the level shift
xf1 vdd gate vwl vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower finger
xf2 vdd gate vwl vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower finger
xf3 vdd gate vwl vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower finger
xf4 vdd gate vwl vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower finger
xf5 vdd gate vwl vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower finger
xfb0 vwl nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xfb1 vwl nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xfb2 vwl nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xfb3 vwl nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xfb4 vwl nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xfb5 vwl nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit

* rail capacitor
xcrail vwl vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
crail vwl vss 20f $ vwl wire to 32 drivers

* power-down clamps
xpdp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
xpdn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only
xoffm mirror pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ shuts the lvt mirror fully
xoffg gate pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ turns the follower off
xofft target pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps the replica gate at 0 V
xoffr vwl pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drains the 1 pF rail within a few ns
.ends wl_bias
