* imacol 6T bitcell

.subckt bitcell_half in out bit wl vdd vss
xpu out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 5 uA at full drive so a vdd wordline overpowers it at fs
xpd out in vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ strong pull-down, holds out within about 10 mV at 2.5 uA
xac bit wl out vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.7 um2 access, 1.25 uA/um at 0.64 V (gm/ID 18), low enough for the rail follower headroom at ss
.ends bitcell_half

.subckt bitcell bl blb wl vdd vss
xl qb q bl wl vdd vss bitcell_half
xr q qb blb wl vdd vss bitcell_half
.ends bitcell
