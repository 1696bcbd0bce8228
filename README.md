# imacol

imacol is a 16-row compute-in-memory column for SKY130 at 1.8 V. It returns the binary dot product of 16
stored weights and 16 activation bits as a count from 0 to 16, one conversion every eight clock cycles
(25 MS/s at 200 MHz), and it powers down between bursts with its weights kept.

Each conversion discharges the bitline through every 6T cell whose weight and activation are both 1. A replica
column with every product on discharges its own bitline in the same wordline pulse, a five-transistor follower
buffers that replica level, and a binary-weighted MIM capacitor DAC spans from precharge down to it. A StrongARM
comparator and a 5-bit SAR then read the held bitline against the DAC, so the count is the ratio of two matched
discharges and the cell current, pulse width and temperature cancel to first order.

The wordlines are underdriven. A replica cell stack carries a copy of the bias current, and an NMOS source
follower referenced to it drives the wordline rail (`vwl`) from `vdd`, so every active cell sinks about the
same current at every corner, and a cell that stores the other value is cut off by the low bitline instead of
being written by it.

```
 act we waddr wdata en range16 clk rst_n                    count valid fsync
   |                                                            ^
 +-v------------------------------------------------------------+----+
 | ctrl (SystemVerilog, synthesised to sky130_fd_sc_hd)              |
 +--+---------+----------+----------+-----------+-----------+-----+--+
    | rd, wr  | rdr, wrr | pre_b    | dac bits  | cmp_clk   | pd  ^ dec, rdy
 +--v------+ +v-------+  |          |           |           |     |
 |wl_driver| |wl_driver| |          |           |           |     |
 |   x16   | |   x16   | |          |           |           |     |
 +--+------+ +-+-------+ |          |           |           |     |
    | wl       | wlr     |          |           |           |     |
 +--v-------+ +v--------v+  +------+|  +------+ |  +--------+--+  |
 | column   | | column   |  |follow||  | dac  |<+  | comparator |--+
 | (main)   | | (replica)|  |  er  ||  |      |    |            |
 +--+-------+ +--+-------+  +--+---+|  +--+---+    +---+----+---+
    | bl         | blr  -------^    +-vfull-^  top ------^    ^
    +-----------------------------------------------------------+ bl
 wl_bias: ibias copy -> replica stack -> source follower -> vwl
 bias:    ibias -> mirror gate nb; all off in power-down
```

## Results

Every figure below comes from the `signoff run signoff/imacol.toml` of `.ci/run` on a clean clone of commit
cc1ef90 on 2026-12-26, unless the row names another run. Every bench that holds the column or the comparator
simulates its extracted netlist (capacitance only), so the read margin, `count_typ` and every whole-column figure
are figures of the drawn column and comparator; the other analog blocks are schematics. `counts` and `wake`
simulate the logic in its mixed-signal view (see below), `power` and `standby` the routed logic as transistors,
`sar_sequence` the synthesised SAR register, and the block benches hold no logic. The model's figures come from
the model's equations on block runs at the same corner. The imacol datasheet gives the same
figures with their curves.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| Count error, typical, 16-row range | at most 0.5 count | 0 | tt | met |
| Count error, every corner, both ranges | at most 1 count | 0; 1 at ff in the 16-row range (12 to 15 read one high) | every corner, both ranges | met |
| Code pairs out of order | at most 0 | 0 | every corner, both ranges | met |
| Bitcells flipped by the pattern run | at most 0 | 0 | every corner, both ranges | met |
| Read margin, mean minus 4 sigma (stretch 80 mV) | at least 40 mV | 403.6 mV | sf, 8 rows, 2 mismatch samples | met |
| Enable to first correct count | at most 120 ns | 59.4 ns; 99.5 ns at ss (both ranges) and sf (16 rows) | all | met |
| Active power at 25 MS/s, routed logic | at most 400 uW | 535.6 uW (16 rows), 463.5 uW (8 rows) | tt | missed |
| Power-down current, routed logic | at most 3 uA | 0.223 uA | ff | met |
| Follower phase margin with the DAC load | at least 60 deg | 71.1 deg | ss (worst) | met |
| Model against the transistors | at most 0.25 count | 0.083 (16 rows), 0.041 (8 rows) | tt | met |
| Mismatch samples with every count within 1, model (stretch) | at least 95 % | 83.6 % at sf, 87.3 to 99.0 % at the other corners (16 rows); 99.5 to 100 % (8 rows) | 2 samples at every corner | missed (stretch) |
| Logic bench failures | 0 | 0 of 25 630 checks | RTL and synthesised netlist | met |
| Outputs unknown after reset | 0 | 0 | RTL and synthesised netlist | met |
| Setup slack, slow and fast library, 5 % derate | at least 0 ns | 0.101 ns, 0.259 ns | routed logic | met |
| Hold slack, slow and fast library, 5 % derate | at least 0 ns | 0.184 ns, 0.146 ns | routed logic | met |
| Violations after detailed routing | 0 | 0 | routed logic | met |
| Read margin against its normal fit, A*2 | at most 1.035 | 0.78 | ss, 8 rows (worst) | met |
| Count of the frame that completes as `en` falls | 0 | 0 | every corner, both ranges | met |
| Held bitline against the DAC span | at most 0.25 count | 0.275 at fs, 0.268 at ff, 0.251 at ss, 0.16 at tt, 0.12 at sf (16 rows); 0.06 to 0.14 (8 rows) | all | missed |
| `vwl` above its settled level | at most 10 mV | 7.8 mV at ss (8 rows); 10.1 to 16.6 mV elsewhere | all | missed |
| Wordline rise, 32 at once | at most 0.3 ns | 0.104 ns | ss (worst of ss, sf) | met |
| `vwl` settled after power-down | at most 30 ns | 27.8 ns | ss (worst) | met |
| Follower offset over the replica window | at most 2.5 mV | 11.7 mV (7.5 at tt) | sf (worst) | missed |
| DAC error after the worst step, 45 % clock | at most 2.5 mV | 1.91 mV | ss | met |
| Wrong comparator decisions at a quarter count | 0 | 0 | every corner | met |
| Comparator ready after its decision | at least 300 ps | 556 ps | ff (worst) | met |
| Wrong decisions through a conversion, both orders | 0 | 0 | every corner | met |
| SAR register bits that differ from the decision | 0 | 0 | every corner | met |
| Delay `dec` could add and still be taken | at least 150 ps | 628 ps | ff (worst; 929 ps at ss) | met |
| 8-row swing against 16-row swing | at most 5 % | 4.43 % at fs, 0.50 to 2.76 % elsewhere | all | met |
| Comparator and follower random offset, sigma | at most 0.25 count | 0.22 to 0.24 at tt, 0.28 and 0.31 at ss, 0.22 to 0.23 at ff, 0.24 and 0.26 at sf, 0.22 at fs | 2 samples at every corner | missed at ss and sf |

The routed logic took active power from 481.2 to 535.6 uW at tt in the 16-row range (design notes, "Routed logic
power"); the figure of the earlier sign-off run, with the synthesised logic, was 477.0 uW. The three planted
faults (a standard-threshold DAC switch, a replica dummy sized by gate area, a SAR code bit formed from the
wrong trial's flag) each failed their row in the run's `faults` check.

The smallest decision margin of a conversion, the distance between `bl` and the DAC at a strobe, in counts, and
the full-count swing of the main bitline, from the `counts` runs of the same sign-off run:

| Range | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 16 rows, decision margin | 0.19 | 0.33 | 0.029 | 0.21 | 0.038 |
| 8 rows, decision margin | 0.33 | 0.36 | 0.18 | 0.35 | 0.27 |
| 16 rows, swing, mV | 501 | 341 | 656 | 398 | 590 |

At ff in the 16-row range counts 12 to 15 read one high, with a smallest decision margin of 0.029 count, where
the held bitline sits 0.26 to 0.27 count past its ideal level. The 16-row swing misses the plan's window of
0.35 to 0.65 V by 9 mV at ss and 6 mV at ff (`reference_swing` in `signoff/pending`).

`follower_dc` also prints the offset in 16-row counts as if the full-count level sat at each point of its window
(`offset_max_count`), since the bench holds no column to set the corner's own swing.

### Mismatch

Outside CI, `make mismatch` runs the follower, cell and rail mismatch benches at tt, ss and sf with seeds 1 and
2. Figures from that target on 2026-12-26, before the wordline driver and frame counter changes of the design
notes (the cells and rails on the extracted column, the follower on its schematic), and the comparator's from
the `comparator_offset` runs of the sign-off run of that design on the extracted comparator, seed 1 / seed 2:

| Figure | tt | ss | sf |
|---|---|---|---|
| Comparator offset sigma, mV (32 instances) | 7.4 / 6.9 | 6.6 / 6.2 | 7.1 / 6.6 |
| Follower offset sigma, mV (40 instances) | 2.6 / 3.3 | 2.8 / 3.5 | 2.8 / 3.5 |
| Cell discharge spread within a rail, % (96 cells) | 8.9 / 7.4 | 10.4 / 8.5 | 10.2 / 8.4 |
| `vwl` sigma, mV (12 rails) | 11.3 / 8.2 | 10.8 / 7.8 | 11.2 / 8.1 |
| 16-row full-count swing over rails, mV | 398 to 636 | 244 to 412 | 313 to 545 |

`make mismatch-column` runs the whole column (`counts`) at tt in the 16-row range with two mismatch samples, on the
extracted column and comparator. On 2026-12-26 it read, on the design of the Results and, in brackets, before
the wordline driver and frame counter changes:

| Run | `count_error` | Smallest decision margin, count | `level_error_count` | Full-count swing, mV |
|---|---|---|---|---|
| No mismatch | 0 (0) | 0.19 (0.17) | 0.16 (0.16) | 501 (509) |
| Sample 1 | 0 (1, six counts one high) | 0.26 (0.062) | 0.41 (0.73) | 479 (475) |
| Sample 2 | 1, twelve counts one low (1, eleven counts one high) | 0.050 (0.0004) | 0.84 (0.72) | 564 (540) |

Each run of the present design took 801 to 862 s of ngspice analysis. The errors move most counts of a sample
alike, as an offset at the comparator's input or between the main bitline and the replica does
(`offset_mismatch` in `signoff/pending`).

### Crossings

`make crossings` runs each block's shortest bench at the crossings that the operating ranges allow: slow and cold
at 1.98 V (`ss_hv`), fast and hot at 1.62 V (`ff_lv`), and the passives against the transistors (`ff_rc_high`,
fast devices with high resistance and capacitance, and `ss_rc_low`, the reverse, at their corners' supplies and
temperatures). Figures from that target on 2026-12-26, on the extracted column and comparator, with the margin
bench in the 16-row range and two mismatch samples, after the wordline kick and comparator load changes and
before the wordline driver and frame counter changes:

| Row | Limit | ss_hv | ff_lv | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|
| Follower phase margin, deg | at least 60 | 72.1 | 76.8 | 77.7 | 71.1 |
| Wordline rise, ns | at most 0.3 | 0.064 | 0.073 | 0.052 | 0.145 |
| `vwl` settled after power-down, ns | at most 30 | 24.0 | 20.6 | 19.2 | 26.8 |
| Follower offset, mV | at most 2.5 | 9.6 | 5.2 | 5.3 | 9.8 |
| DAC error after the worst step, mV | at most 2.5 | 0.56 | 2.73 | 2.13 | 0.13 |
| Wrong decisions at a quarter count | 0 | 0 | 0 | 0 | 0 |
| Comparator ready after its decision, ps | at least 300 | 548 | 809 | 555 | 841 |
| Wrong decisions through a conversion | 0 | 0 | 0 | 0 | 0 |
| SAR register bits that differ | 0 | 0 | 0 | 0 | 0 |
| Delay `dec` could add, ps | at least 150 | 634 | 874 | 630 | 931 |
| Read margin, mean minus 4 sigma, mV | at least 40 | 576 | 406 | 467 | 493 |
| Each state apart (1 and 0), mV | | 579, 572 | 408, 402 | 470, 463 | 494, 488 |
| Read margin's A*2 (each state apart) | at most 1.035 | 0.38 (0.68, 0.31) | 0.31 (0.74, 0.30) | 0.36 (0.62, 0.30) | 0.42 (0.75, 0.36) |

Every block works at every crossing. The DAC misses its settling limit at `ff_lv`, which `signoff/pending` lists
(`crossing_dac_settling`), and the follower's offset misses as it does at the sign-off corners.

### CPU time

Time of each bench in the sign-off run of the Results, one thread a run and eight runs at once, summed over its
runs (wall time of each run from its folder's files):

| Bench | Runs | Sum, s | Longest run, s |
|---|---|---|---|
| `counts` | 10 | 9 381 | 1 246 (ff, 16 rows) |
| `comparator_offset` | 10 | 4 198 | 459 |
| `margin` | 20 | 3 045 | 492 |
| `wake` | 10 | 2 981 | 333 |
| `model` | 22 | 2 132 | 184 (tt, 16 rows) |
| `level` | 5 | 1 444 | 309 |
| `power` | 2 | 1 251 | 639 |
| `sar_sequence` | 5 | 821 | 173 |
| `standby` | 1 | 568 | 568 |
| `wl_edge` | 2 | 420 | 216 |
| `comparator_decide`, `wl_bias_settle` | 10 | 381 | 45 |
| `logic_flow` | 1 | 109 | 109 |
| the rest | 12 | 77 | 56 |
| Total | 110 | 26 808 | |

The `spec` check took 3 508 s and the three planted faults 143 s. `.ci/run` on that clean clone, with an empty
HOME, took 3 826 s of wall time and 449 CPU minutes on 8 cores, against an aim of 30 minutes (1 800 s), and ended
in SIGNOFF PASS for `column` and `comparator` and SIGNOFF OPEN for `imacol`. The model, logic and flow benches
added 2 250 s of runs. The benches that did not change ran about 1.4 times as long as in the run before
(`comparator_offset` 4 198 against 2 914 s, `counts` 9 381 against 6 656 s), the same slowing that the design
notes record for a fixed deck when the machine is loaded. CI time stays in `signoff/pending` (`ci_time`).

### Active power by block

`make power-split` runs the `power` bench once a range at tt with every block of the top level on its own
supply branch (`benches/power_split.sp`, typed out by `benches/make_power_split.py`); the branches add up to
`active_uw` exactly. Figures from that target on 2026-12-26 in uW (extracted column and comparator, the logic
and the other blocks as schematics), before the wordline driver and frame counter changes of the design notes
and on the design of the Results (two frames averaged in place of four):

| Block | 16 rows, before | 8 rows, before | 16 rows | 8 rows | Plan budget |
|---|---|---|---|---|---|
| Logic | 182.0 | 157.6 | 156.9 | 133.5 | 170 |
| Follower | 101.9 | 102.5 | 101.6 | 102.3 | 80 |
| Wordline rail (`wl_bias`) | 63.7 | 56.5 | 59.9 | 54.7 | 30 with the drivers |
| Wordline and write drivers | 45.2 | 22.6 | 46.3 | 23.4 | |
| Comparator | 56.0 | 47.6 | 56.1 | 47.7 | 30 |
| Bias mirrors, `ibias` pin included | 17.9 | 17.9 | 17.9 | 17.9 | 20 |
| DAC | 18.4 | 14.7 | 18.7 | 14.8 | 5 |
| Columns with precharge | 19.6 | 19.2 | 19.3 | 19.3 | 20 |
| Total | 504.6 | 438.5 | 476.7 | 413.7 | 355 |

The logic's branch includes the charge of the driver and DAC gate inputs, and the rail's includes the
wordlines' charge. Against the split of 2026-12-25 (478.7 and 427.9 uW) the logic's clock change saved 15 and
16 uW. The comparator drew 33.3 and 28.4 uW then, with diode loads on its schematic, and draws 56.0 and 47.6 uW
drawn, with resistor loads and a 7.5 uA preamplifier. The drivers, with their new kick inverters, draw
10.5 uW more in the 16-row range, and the columns 6.2 uW more with its wider swing. The follower's 60 uA tail is set by the DAC's settling at ss (design
notes). A 55 uA tail leaves 2.84 mV at the strobe against 2.5 mV.

Clocking each counter bit only at the edges where it changes took a further 25.1 and 24.1 uW off the logic's
branch, and the driver change took 3.8 uW off the rail's in the 16-row range.

The split above simulates the synthesised logic. With the routed logic, whose port buffers, hold delay cells and
0.81 pF of wiring add about 55 uW, `power` reads 535.6 uW (Results).

`signoff/pending` lists every row that is not met, with its figure and reason, and every part not built yet.

### Drawn column

`layout/draw.py` draws `column` (`make layout` writes `build/layout/column.gds`). It is 13.90 by 58.56 um
(814 um2): 16 rows at a 3.3 um pitch, the two precharge devices below them, and the `cap_mim_m3_1` over rows 0
to 4 with its bottom plate on `vss`. The bitlines, `vdd` and `vss` run vertically in met2, the wordlines
horizontally in met1. Every storage node is labelled with the name that the extracted netlist gives it
(`xc3_q`, `xc3_qb`). `doc/column.png` shows the drawn cell.

`signoff run signoff/column.toml` passes the KLayout and Magic DRC and LVS (99 devices, 22 ports) and holds the
column to the plan's 4 ns precharge time, from 0 V to 10 mV under `vdd`: 2.43 ns at tt, 3.68 ns at ss and
1.81 ns at ff (2.25 ns at tt on the schematic). Magic finds 31.4 fF of wiring on `bl` (25.8 fF of it to `vss`,
mostly the capacitor's plates and the met2 under the bottom plate) and 12.6 fF on `blb`. The bench measures the
charge that `bl` takes over the full swing as 436 fF at tt, 486 fF at ss and 389 fF at ff (405 fF at tt on the
schematic, which no longer carries an estimated wire load).

`signoff/imacol.toml` simulates the extracted column in every bench. Figures of `signoff sim` runs at tt on
2026-12-26, extracted against schematic:

| Figure | Extracted | Schematic |
|---|---|---|
| `margin` at 16 rows, `margin_m4s_mv` (2 samples) | 496.8 / 502.1 | 496.9 / 502.2 |
| `margin` at 16 rows, `bl_full_v` (2 samples) | 1.434 / 1.513 | 1.328 / 1.410 |
| `level`, `swing16_mv` | 297.0 | 386.2 |
| `level`, `swing8_mv` | 402.8 | 466.2 |
| `level`, `swing_ratio_pct` | 35.7 | 20.7 |
| `level`, `level_error_max_count` | 0.315 | 0.307 |
| `level`, `level_error_vfull_max_count` | 0.307 | 0.253 |

The extracted devices alone give the schematic's figures exactly. The bitline wiring takes the 16-row swing to
362 mV, and the wordline wiring, about 2.6 fF a wordline, takes the rest: the rail droops further when 32
wordlines rise, which the 8-row range with 16 feels half as much. This was found by running the extracted
`level` deck with the wordlines' wire capacitors taken out (362 and 436 mV, 20.7 %).

Each wordline driver has since dropped its own estimate of that wire and returns the wordline's charge in two
parts that track the access devices (design notes). The `level` bench of the sign-off run in the Results, on the
extracted column and comparator, then reads:

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `swing16_mv` | 520.2 | 312.3 | 662.6 | 407.1 | 507.3 |
| `swing8_mv` | 495.0 | 322.6 | 648.4 | 409.2 | 531.4 |
| `swing_ratio_pct` | 4.84 | 3.30 | 2.14 | 0.53 | 4.76 |
| `level_error_max_count` | 0.189 | 0.281 | 0.246 | 0.370 | 0.202 |
| `level_error_vfull_max_count` | 0.142 | 0.339 | 0.294 | 0.125 | 0.214 |

The decks made by `benches/make_stimulus.py` reach the storage nodes inside `xdut` by their extracted names
(`xdut.xmain.xc3_q`), so `counts`, `wake`, `power` and `standby` no longer run with `--schematic`. Decks that
place a column themselves (`margin`, `level`, the mismatch decks) keep the schematic's names, which signoff
renames for an extracted cell, so they run either way. `margin` still sweeps its 300 half cells from the
`bitcell_half` of `spice/bitcell.sp`, since signoff keeps a deck's own subcircuits that are not listed cells.

### Drawn comparator

`layout/draw.py` also draws `comparator` (`make layout` writes `build/layout/comparator.gds`). It is 20.07 by
56.09 um (1 126 um2). The kit cells sit in one row at the bottom, placed from the kit's own GDS with two tap
cells. The output inverters `xbp` and `xbm`, the SR latch and the `done_b` gate form a core that is mirrored
about the cell's centre line, and the `rdy` gate and its two delay cells run out to the left of it. The nets of
the logic alone run in tracks under the row, so only `clk` and the latch's own gate tracks lie between the row
and the latch.

The StrongARM latch sits directly over the core. Its reset and cross-coupled PMOS share the first row, then come
the cross-coupled NMOS, the input pair and the tail. `outp` and `outm` rise in met2 straight from the inputs of
`xbp` and `xbm`, and `clk` runs up the centre line between them. Each pair of nets (`outp` and `outm`, `dp` and
`dm`, `ap` and `am`, `inp` and `inm`) has mirrored tracks and spines of the same height, and the supply and bias
tracks are mirrored too. Both ABBA pairs are drawn as two mirrored diffusions, so that each device has two
unshared drain ends, with poly dummies at the row ends. The lvt equalizer, the preamplifier's tail units, its
input pair and the two `res_high_po` loads come last, so `inp` and `inm` stay at the far end from `clk` and the
outputs. Each load is an eight-strip serpentine that Magic extracts at w = 0.35 um and l = 80 um. The probes
`outp`, `outm`, `ap` and `am` are labelled on their spines. `doc/comparator.png` shows the drawn cell.

| Port | Metal | Place |
|---|---|---|
| `inp`, `inm`, `nb` | met2 | left, in the preamplifier's gate channels |
| `clk`, `outp`, `outm` | met2 | middle, on their spines |
| `dec`, `rdy` | met1 | at their cell pins, in the tracks under the row |
| `vdd`, `vss` | met1 | the cell row's rails |

`signoff run signoff/comparator.toml` on 2026-12-26 passed the KLayout and Magic DRC and LVS (61 devices and 32
nets match). Its one row holds the comparator alone (`benches/comparator_alone.sp`, with the top plate and
bitline as held 160 fF and 0.4 pF capacitors) to the imacol limits' zero wrong decisions at a quarter count. The
bench also prints the decision time, which the row does not judge.

| Figure, extracted comparator | tt | ss | ff |
|---|---|---|---|
| `comparator_alone.wrong_decisions` | 0 | 0 | 0 |
| `comparator_alone.decide_ns` | 0.496 | 0.912 | 0.349 |

Magic finds this much wiring on the comparator's nets, against the first drawn arrangement with the latch in the
middle of the cell:

| Net | Now, fF | Before, fF |
|---|---|---|
| `outp`, `outm` | 4.78, 4.79 | 8.4, 8.8 |
| `dp`, `dm` | 3.25, 3.44 | 4.0, 4.8 |
| `ap`, `am` | 7.13, 7.19 | 8.3, 8.1 |
| `inp`, `inm` | 3.27, 2.62 | 2.5, 1.8 |
| `clk` | 6.62 | 8.3 |
| `done_b` | 7.21 | 7.6 |

`signoff/imacol.toml` simulates the extracted comparator in every bench. Figures of `signoff sim` runs on
2026-12-26 with the extracted comparator and the other blocks as schematics, at ss unless the row says ff:

| Bench | Figure | Extracted | Schematic | Limit |
|---|---|---|---|---|
| `comparator_decide` | `wrong_decisions` | 0 | 0 | at most 0 |
| `comparator_decide` | `rdy_after_dec_ps` | 839.2 | 486.9 | at least 300 |
| `comparator_decide` | `decide_ns` | 0.909 | 0.444 | |
| `comparator_decide` | `offset_mv` | 0.375 | -0.125 | |
| `comparator_decide` | `kick_top_mv`, `kick_bl_mv` | 0.170, 0.147 | 0.140, 0.126 | |
| `sar_sequence` | `wrong_decisions` | 0 | 0 | at most 0 |
| `sar_sequence` | `capture_errors` | 0 | 0 | at most 0 |
| `sar_sequence` | `capture_slack_ps` | 929.3 | | at least 150 |
| `sar_sequence`, ff | `wrong_decisions`, `capture_errors` | 0, 0 | | at most 0 |
| `sar_sequence`, ff | `capture_slack_ps` | 628.1 | | at least 150 |

The rearranged comparator decides 0.26 ns sooner at ss than the first drawn one, and its threshold lies within
0.7 mV of the schematic's. The `sar_sequence` figures come from the bench as it now stands, which runs to
60.2 ns, just before the clock edge where the count register takes the last trial (`signoff sim` at ss and ff,
2026-12-26). At ss every one of the 16 probe flops took every decision, so 929.3 ps is the longest probe delay
and the true slack is at least that. The bench used to stop at 58 ns, 2.4 ns after the last strobe, and read
the last trial's probes before the extracted comparator's `rdy` had clocked them; that read -19.9 ps at ss
(design notes).

## Setting up

You need the SKY130 kit under `$PDK_ROOT`, ngspice with XSPICE and its Icarus Verilog bridge (`ivlng`), Icarus
Verilog, Yosys with `read_slang`, OpenROAD-flow-scripts at `$FLOW_HOME` with OpenROAD and KLayout on the path,
Python 3 with NumPy and pytest, and the `signoff` command. `signoff` is the project's sign-off: only a run whose
last line is `SIGNOFF PASS` is signed off. Two commands set everything up on a fresh machine and check it:

```
make          # synthesises and routes the logic, writes the sizing tables and runs the whole column at tt
make test     # the measurement tests
```

`make signoff` runs every check of `signoff/imacol.toml` at every corner; `.ci/run` does the same from a clean
clone and prints `signoff/pending`. `doc/plots.py` draws the datasheet's plots from the folder of a sign-off run
(it needs matplotlib).

## Simulating the logic

The control logic is synthesised to sky130_fd_sc_hd cells by Yosys (`build/ctrl.spice`) and routed by the
OpenROAD flow (`build/ctrl_routed.spice`, below). The `power` and `standby` benches simulate the routed netlist
as the kit's transistors, with its clock and port buffers and each routed net's capacitance, and `sar_sequence`
the synthesised SAR register alone. The whole-column `counts` and `wake` benches use a mixed-signal view of the
logic: the frame sequencer (`imacol_core`: frame counter, power state, input and count registers) runs in Icarus
Verilog through ngspice's `d_cosim`, and every gate that drives an analog block (clock stop, wordline gates,
precharge and DAC controls, strobe and the SAR register) stays as transistors. `make logic` builds the
synthesised views (`build/ctrl.spice`, `build/ctrl_mixed.spice` with `build/ctrl_core.vvp`). The bridges give
the sequencer's outputs a fixed 0.3 ns delay and 50 ps edges, and an unknown level is driven low; ngspice's
tighter time-step control for XSPICE devices is set back to its analog value (`xtrtol`).

Every flop that `rst_n` or power-down clears is the kit's own cell, whose model acts on the reset level, so the
RTL resets in Icarus with `rst_n` low from time zero and no clock, as the synthesised netlist does.

### Behavioural view

You can simulate imacol in a digital testbench with the behavioural view `rtl/view/imacol.sv`. Its module
`imacol` has the pins of `spice/imacol.sp` in the same order. It holds the control logic's RTL and a model of
the columns, DAC and comparator (`rtl/view/imacol_analog.sv`). Each active cell discharges its bitline at
6.25 mV/ns (2.5 uA into 0.4 pF) while its wordline is up, the DAC sets each threshold from its code bits and
the replica level, and the comparator decides 0.5 ns after its strobe, with `rdy` 0.6 ns later. Both columns
power up in a random state drawn from the parameter `SEED`, so the first frame after reset must write the
replica, as it does in silicon. The model has no comparator offset or noise, so it shows the logic's sequence,
not the column's accuracy. Compile it with Icarus Verilog and the kit's cell models, which the logic
instantiates:

```
CELLS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o imacol.vvp $CELLS/primitives.v $CELLS/sky130_fd_sc_hd.v \
    rtl/imacol_phase.sv rtl/imacol_sar.sv rtl/imacol_core.sv rtl/imacol_ctrl.sv \
    rtl/view/imacol_analog.sv rtl/view/imacol.sv your_testbench.sv
```

Tie `vdd` high and `vss` low (a `supply1` and a `supply0` net will do), because without them every comparator
decision is unknown. `ibias` is not modelled and can be left open. To simulate the synthesised netlist in
place of the RTL, put `build/ctrl_gates.v` (`make logic`) in place of the four `rtl/imacol_*.sv` files.
`benches/logic_bench.sv` is a worked example.

### Logic bench

`logic_bench` (`benches/logic_bench.py`) compiles the behavioural view around `benches/logic_bench.sv` and runs
it three times in Icarus, on the RTL and again on the synthesised netlist: with the clock started after reset
and the replica powered up unknown, with the clock running through reset and the replica at zero, and with the
clock started after reset and the replica random. Each run converts every count of both ranges, writes a
weight pattern and reads every row back with one-hot conversions, lets `en` fall in each of the eight cycles of
a frame (the count in progress must still arrive with `valid`, then `pd` must rise and no further `valid` come),
wakes the column, and checks `fsync` and the wordline and driver timing. It prints `failures` and the reset
test's `unknown_outputs`, which counts any X or Z on an output of `imacol_ctrl` after reset.

## Routing the logic

`make routed` runs the control logic through the OpenROAD flow for sky130hd in `build/flow` (`flow/run.sh`,
`flow/config.mk`, `flow/imacol_ctrl.sdc`) and writes `build/ctrl_routed.spice`: the routed logic as the kit's
transistors, with each routed net's capacitance to `vss` from the flow's SPEF and the ports of
`build/ctrl.spice`. The `logic_flow` bench runs the same script in its own folder. The flow synthesises from
`rtl/` with its own Yosys and repairs the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries
together. The routed design is then timed with each library alone, the routed parasitics and a 5 % derate on
cells and nets. The flow's `make lvs` fails as installed, so the run stops at the GDS and its reports.

| Constraint | Value |
|---|---|
| `clk` | 5 ns, timed at 45 and 55 % duty |
| `rdy` | rises 0.3 to 1.8 ns after the strobe at `cmp_clk`, falls with it |
| `dec` | settled 300 ps before `rdy` rises, held until the strobe falls |
| Host inputs | within 1 ns of an edge, held until `fsync` falls |
| `count`, `valid`, `fsync` | 1 ns before the next edge |
| The column's controls | settled within a cycle of the edge that launches them |

The `rdy` window comes from `comparator_decide` at a quarter count on the extracted comparator (0.90 ns at ff,
1.28 ns at tt, 1.75 ns at ss, in the sign-off run of the Results). At sf the same bench reads 1.91 ns, outside
the window; with the window widened to 2.0 ns the slow library's hold slack at the first trial's decision flop
reads -0.008 ns (`flow/run.sh` on a copy of the design, 2026-12-26), so `signoff/pending` lists it
(`rdy_window_sf`). `clock_stop`, `gclk`, the small gated clock nets, `dec`, `rdy` and the column's controls get no buffer, and
the script fails if the `clk` pin reaches anything but the clock-stop OR2. Only the frame registers' clock gets a
tree. In the `logic_flow` run of the sign-off run in the Results the routed logic has 962 cells, 624 of them
taps and fill; the 338 logic cells (250 synthesised) include 31 port buffers, 25 hold delay cells and 4 clock
buffers, and the wiring adds 0.81 pF (the same flow run by `make routed`, 2026-12-26).

At the slow library the high pulse of `rdy` at the first trial's decision flop is 0.089 ns short of the flop's
minimum when `rdy` rises at the late end of its window with a 45 % clock. No row judges the pulse width, and
`signoff/pending` lists it (`rdy_pulse_width`).

## Error model

The error and noise model in `model/` predicts the held bitline level and the SAR's codes from block
simulations at each corner. The `model` bench simulates the blocks through signoff's header and netlist, writes
what it measures to `model_parameters.json` in its run folder, and runs the model on that file. The model holds
no figure of the circuit.

| Parameter | Block run |
|---|---|
| Cell current against bitline level | a column with all 16 wordlines on at the rail, `bl` held on a staircase |
| Charge each bitline load takes from the count-0 level | the column, the comparator input with `top` at its trial-1 level, the follower input on a DAC holding the trial-1 code, and the comparator input with both inputs on one ramp |
| Count-0 and full-count levels, follower offset | the replica column with its drivers, rail, bias and follower, in a count-0 frame and a full-count frame of each range |
| DAC thresholds, top-plate reset offset | every code the SAR tests, each after its own reset, with `bl` taken to the threshold |
| Comparator offset, kick on `top` and `bl` | a bisection between the DAC's top plate and a held column bitline |
| Comparator noise | `.noise` of the preamplifier with the latch in reset, from 1 kHz to 100 GHz, over its gain |
| Spreads, in runs with a seed | 48 cells on their own drivers, 12 comparators, 32 followers |

The noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are
silent in transient. It leaves out the latch's own noise.

n cells of current I(V) discharge a bitline whose loads take the charge Q(V), so the integral of dQ/I from the
count-0 level down to V is n times the pulse's effective width. The width comes from the replica run, as that
integral at its full-count level over 16, or over 8 in the 8-row range, whose pulse is twice as long. The main
bitline carries the column and the comparator input. The replica carries the column, the follower input and a
dummy that the model takes as the comparator input with both inputs moving together, which is the rule the top
level sizes it by. The top plate for "count at least c" sits at `vdd` plus its reset offset, less the
threshold's share of `vdd - vfull`, where `vfull` is the replica level plus the follower offset. Each trial
compares the top plate with the bitline after the kicks of the earlier strobes, against the comparator offset
plus Gaussian noise, in the logic's binary search. In a run with a seed, 1000 virtual samples draw every cell's
factor and both offsets from the measured spreads with a fixed seed. Each count is converted with the weakest,
the strongest and 20 random sets of cells whose weight and activation are both 1.

`level_error_count` is the largest distance, over every count, between the model's level and that of the top
level itself, read as `rows * (vdd - bl) / (vdd - blr)` just before the trial-1 strobe. For that run `ctrl` is
replaced by kit gates driven from sources, and every weight is set to 1. The transistors thus see the top
level's own bitline loads, while the model takes its loads from block runs of one column, so a slip that
unbalances the main and replica bitlines in the top level shows in this figure. The run folder keeps
`model_levels.csv` and `model_histogram.csv`.

`make model-records` runs the bench at tt in the 16-row range with two mismatch samples (or takes the parameter
file you name with `MODEL_PARAMETERS=`). It converts every activation pattern of both ranges, with all weights
1, for the nominal column and four virtual mismatch samples, and records 41 levels of 25 000 conversions each
across the trial-1 threshold, into `build/model-records/`. On the parameter file of the sign-off run in the
Results (tt, 16-row bench, sample 1) it read:

| Range | Patterns | Nominal | Virtual samples 1 to 4, patterns exact | Largest error | Noise record |
|---|---|---|---|---|---|
| 16 rows | 65 536 | every pattern exact | 46.6, 91.8, 99.2, 100 % | 1 count | transition sigma 498.4 uV (0.0146 count) against the `.noise` estimate of 497.7 uV |
| 8 rows | 256 | every pattern exact | 100, 98.4, 100, 100 % | 1 count | transition sigma 496.8 uV (0.0069 count) |

The noise record checks the model's own noise against the estimate it was given, and shows how wide a code
transition is; it measures no circuit noise beyond the `.noise` estimate.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V, -20 to 85 C |
| `clk` | input | 200 MHz, 45 to 55 % duty |
| `rst_n` | input | asynchronous reset, active low |
| `en` | input | 1 runs conversions, 0 powers down and keeps the weights |
| `range16` | input | 1 uses all 16 rows, 0 uses rows 0 to 7 with a doubled wordline pulse |
| `act0` to `act15` | input | activation bits |
| `we`, `waddr0` to `waddr3`, `wdata` | input | write, row, weight |
| `ibias` | input | 10 uA sunk from the host's reference, released in power-down |
| `count0` to `count4` | output | dot product, 0 to 16 |
| `valid` | output | one-cycle pulse when `count` is new |
| `fsync` | output | high in the cycle before each frame's first edge |

Inputs are registered at the first edge of a frame, so you present them while `fsync` is high. A write fills
one eight-cycle frame and gives no `valid`. After `rst_n` the logic first writes 1 into every replica row. When
`en` falls the frame in progress completes, its count is delivered with `valid` for one full cycle, and the
column then powers down with the clock parked at the pin. The first count after `en` rises, about 59 ns later,
can be wrong although `valid` marks it: in `wake` of the sign-off run of 2026-12-26 (commit cc1ef90; extracted
column and comparator, the other analog blocks as schematics) it was wrong at ss in both ranges and at sf in the
16-row range, and the second, 99.5 ns after `en`, was right at every corner. Discard the first count and use the
counts from the second on.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block; `imacol.sp` is typed out by `make_imacol.py` |
| `rtl/` | the control logic (`imacol_ctrl.sv` with the frame sequencer `imacol_core.sv` and the SAR register `imacol_sar.sv`), the Yosys script and the SPICE writer; `rtl/view/` holds the behavioural view |
| `flow/` | the logic's OpenROAD flow: configuration, constraints, scripts and report reader |
| `model/` | the error and noise model, its bench command, deck writers and long records |
| `benches/` | ngspice decks, their stimulus generators and the measurement code |
| `layout/` | `draw.py`, which draws the column and the comparator |
| `tools/` | the gm/ID and delay table generator used for sizing |
| `signoff/` | the locked limits, the configurations and `pending` |
| `benches/sweeps.toml` | benches that `make` runs outside CI (`make power-split`) |
| `tests/` | pytest tests; `cases/` holds inputs the project wrote, `faults/` the planted bugs |
| `doc/` | datasheet with its plots and their script, design review table and design notes |
