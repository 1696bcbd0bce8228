* imacol wordline driver

.subckt wl_driver rd wr wl vwl vdd vss

* decode rd and wr
xrd rd vss vss vdd vdd rd_b sky130_fd_sc_hd__inv_1
xrdd rd_b vss vss vdd vdd rd_on sky130_fd_sc_hd__inv_1
xwr wr vss vss vdd vdd wr_b sky130_fd_sc_hd__inv_1

* Hold the wordline low until rd_on has fallen, so that the pull-down never fights the rail pass device.
xoff rd rd_on wr vss vss vdd vdd idle sky130_fd_sc_hd__nor3_1

* Pass the rail through an nfet only, because a PMOS pull-up leaks a written wordline's vdd into the rail at
* 85 C and couples the rising rd_b onto the rail through the wordline at the end of each read.
xreadn wl rd_on vwl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.9 V of gate drive over the rail, so at ss it ends its edge near threshold (design review)
xwrite wl wr_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ write pull-up, long because at l=0.15 the 32 leak 1.7 uA in power-down at ff
xidle wl idle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falls as fast as the pass device rises, keeps pulse widths equal

* Return the wordline's charge to the rail in two parts, because 32 wordlines would otherwise pull about
* 200 mV out of the 1 pF rail at once. The capacitor carries the part that scales with vdd, and its inverter
* pulls up slowly so that the kick follows the wordline instead of leading it. The nfet copy gives back its
* channel charge, which is largest at ff, where the MIM capacitor sits at its low corner.
xkp kick rd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, so the kick does not lead the wordline
xkn kick rd_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xkick kick vwl sky130_fd_pr__cap_mim_m3_1 w=1.115 l=1.115 $ 3.2 fF
xkickd vwl rd_on vwl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* wire load
cwire wl vss 0.3f $ 2 um of met1 to the column edge, since the column's netlist holds the wordline across the cells
.ends wl_driver
