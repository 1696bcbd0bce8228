* imacol reference follower

.subckt follower inp out nb vdd vss

* input pair, inverting gate on out
xm1 d1 inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 um2 gate on the replica bitline; gm/ID 13.8 and gm/gds 130 at 3.75 uA/um (tables, l=0.5)
xm2 out out tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xm1, small gate keeps the output pole high

* mirror load
* Keep the mirror short and narrow, because the charge a code step dumps on vfull leaves a tail that decays
* at twice the mirror pole (about 190 MHz at tt). A longer or wider mirror lowers the systematic offset but
* leaves the trial-2 up step 4 to 30 mV short of settled at the ss strobe.
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 7.8, fT 395 MHz at 1.5 uA/um (tables, l=1)
xm4 out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xm3

* tail, 24 nb units for 60 uA
* Run the tail at 60 uA rather than 40 uA because the up step of trial 2 needs the extra slew and gm at ss.
xt0 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit, 2.5 uA at gm/ID 12.6
xt1 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xt2 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xt3 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xt4 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xt5 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xt6 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xt7 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xt8 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xt9 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xt10 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xt11 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xt12 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xt13 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xt14 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xt15 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xt16 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xt17 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xt18 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xt19 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xt20 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xt21 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xt22 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xt23 tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit

.ends follower
