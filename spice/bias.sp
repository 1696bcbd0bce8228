* imacol bias mirrors

.subckt bias ibias pd nb vdd vss

* invert power-down
xpdp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only, minimum length
xpdn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only, minimum length

* release the pin in power-down
xsw ibias pd_b nb vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion at 10 uA, so it passes the full current at ss with under 0.85 V of gate drive above nb

* reference diode, four nb units at 2.5 uA each
xnd0 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit, gm/ID about 12 at 2.5 uA
xnd1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xnd2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
xnd3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit

* clamp nb in power-down
xnbo nb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ discharges the nb gates in power-down

.ends bias
