* imacol counts: writes, every count, zero-weight rows active, read-back

* the sequencer runs in Icarus, the logic that drives the analog blocks as transistors
.include ../build/ctrl_mixed.spice
.include ../build/imacol_mixed.sp
.include rig.sp
* keep the analog time-step control that ngspice tightens when XSPICE devices are present
.option xtrtol=7
.include counts_stimulus.sp
.param rows=16

.save v(clk) v(valid) v(fsync) v(count0) v(count1) v(count2) v(count3) v(count4)
.save v(xdut.bl) v(xdut.blr) v(xdut.top) v(xdut.vfull) v(xdut.vwl) v(xdut.cmp_clk)
vstop stop_time 0 {stop}
rstop stop_time 0 1meg

.control
set wr_vecnames
set wr_singlescale
let stop = @vstop[dc]
tran 0.1n $&stop 0 0.2n
wrdata counts.dat v(clk) v(valid) v(fsync) v(count0) v(count1) v(count2) v(count3) v(count4) v(xdut.bl) v(xdut.blr) v(xdut.top) v(xdut.vfull) v(xdut.vwl) v(xdut.cmp_clk)
rusage totcputime
.endc

.end
