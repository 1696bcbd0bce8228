* imacol write driver

.subckt write_driver bl blb we d vdd vss

* decode data
xinv d vss vss vdd vdd d_b sky130_fd_sc_hd__inv_1
xone we d vss vss vdd vdd pull_bl sky130_fd_sc_hd__and2_1
xzero we d_b vss vss vdd vdd pull_blb sky130_fd_sc_hd__and2_1

* bitline pull-downs
xnbl bl pull_bl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 mA at full drive, takes 0.4 pF to ground in under 1.5 ns at ss
xnblb blb pull_blb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as bl side
.ends write_driver
