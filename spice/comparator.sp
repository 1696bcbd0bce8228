* imacol StrongARM comparator

.subckt comparator inp inm clk dec rdy nb vdd vss

* preamplifier
* Read the inputs through an always-on pair, because a clocked pair draws its channel charge from the
* floating top plate and bitline at the strobe, and bl has 2.5 times the capacitance of the top plate.
xap am inp atail vss sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.8 um2 for 4.4 mV offset sigma; W/L 5 for gm/ID near 20
xam ap inm atail vss sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xap
xat0 atail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two nb units, 5 uA
xat1 atail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit, 7.5 uA in all for the 0.3 V drop across the 80 kohm loads
* Load the pair with poly resistors, so that neither side cuts off after a full-scale trial and the pair
* keeps 0.47 V of Vds with both inputs at vdd at every corner.
xlp vdd am vss sky130_fd_pr__res_high_po w=0.35 l=80 $ 80 kohm, 0.3 V drop for a gain near 5 with half the 160 kohm time constant
xlm vdd ap vss sky130_fd_pr__res_high_po w=0.35 l=80 $ matched to xlp

* equalize the preamplifier after each decision
* Short ap and am from the decision until clk falls, because after a full-scale trial the loads would
* still be apart at the next strobe by more than a quarter count times the gain.
xeq ap done_b am vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for 0.5 V of drive at the 1.3 V output level at ss

* tail and latch input pair
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 times the latch pair width, so the pair sets the integration current
xinp dp ap tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter-count decision in 0.7 ns at ss; offset divided by the preamplifier gain
xinm dm am tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xinp

* regenerative latch
xnp outp outm dp vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length for regeneration
xnm outm outp dm vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xnp
xpp outp outm vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length for regeneration
xpm outm outp vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xpp

* reset to vdd while clk is low
xrp outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets 5 fF in well under the low phase
xrm outm clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xrp
xrdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xrp
xrdm dm clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xrp

* buffer the latch outputs
* Give both outputs the same load, because an SR latch gate loads its input by the state it holds and
* would favour the previous decision.
xbp outp vss vss vdd vdd outp_b sky130_fd_sc_hd__inv_1
xbm outm vss vss vdd vdd outm_b sky130_fd_sc_hd__inv_1

* hold the decision
xsrp outm_b dec_b vss vss vdd vdd dec sky130_fd_sc_hd__nor2_1
xsrm outp_b dec vss vss vdd vdd dec_b sky130_fd_sc_hd__nor2_1

* flag a decision, delayed past the latch
* Gate rdy with clk so that it falls with the clock edge and only its rise is delayed.
xdone outp_b outm_b vss vss vdd vdd done_b sky130_fd_sc_hd__nor2_1
xdly0 done_b vss vss vdd vdd late0_b sky130_fd_sc_hd__dlygate4sd3_1
xdly1 late0_b vss vss vdd vdd late_b sky130_fd_sc_hd__buf_1 $ with xdly0, keeps rdy 300 ps behind dec at ff
xrdy late_b clk vss vss vdd vdd rdy sky130_fd_sc_hd__and2b_1

.ends comparator
