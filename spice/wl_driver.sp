* imacol wordline driver

.subckt wl_driver rd wr wl vwl vdd vss

* decode rd and wr
xrd rd vss vss vdd vdd rd_b sky130_fd_sc_hd__inv_1
xrdd rd_b vss vss vdd vdd rd_on sky130_fd_sc_hd__inv_1
xwr wr vss vss vdd vdd wr_b sky130_fd_sc_hd__inv_1
xoff rd wr vss vss vdd vdd idle sky130_fd_sc_hd__nor2_1

* Keep the rail pull-up's n-well on vdd, because a write lifts wl to vdd and would forward-bias a well tied to vwl.
xread wl rd_b vwl vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt, under 0.1 V overdrive at ss with the well back-biased by vdd minus vwl

* Pass the rail through an nfet as well, because the back-biased lvt pull-up alone takes about 2 ns at ss.
xreadn wl rd_on vwl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.9 V gate drive above the rail, 0.06 ns edge at ss with 20 fF
xwrite wl wr_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full drive for writes, 2 Vt above the rail
xidle wl idle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falls as fast as the rail pull-up rises, keeps pulse widths equal

* Return the wordline's charge to the rail in two parts on the read enable, because 32 wordlines would
* otherwise pull about 130 mV out of the 1 pF rail at once. The capacitor carries the part that scales with vdd,
* and the nfet copy gives back its channel charge, which grows with the access devices' overdrive as the
* wordline's own gate charge does.
xkp kick rd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, so the kick rises with the wordline and not ahead of it
xkn kick rd_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xkick kick vwl sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115 $ 3.2 fF
xkickd vwl rd_on vwl vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ channel off as the wordline rises, 0.6 of an access device

* wire load
cwire wl vss 0.3f $ 2 um of met1 to the column edge, since the column's netlist holds the wordline across the cells
.ends wl_driver
