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

Unless a line says otherwise, every figure below comes from one `signoff run signoff/imacol.toml` on
2026-12-25 (the run after the Gear, bitline-load and DAC-reset changes of the design notes), simulated from the
schematic: no block is drawn yet, so no figure comes from an extracted layout, and the model does not exist yet.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| Count error, typical, 16-row range | at most 0.5 count | 0 | tt | met |
| Count error, every corner, both ranges | at most 1 count | 0 at tt, sf, fs; 1 at ff (16 rows); 4 at ss (16 rows), 2 at ss (8 rows) | all | missed at ss |
| Code pairs out of order | at most 0 | 0 | every corner, both ranges | met |
| Bitcells flipped by the pattern run | at most 0 | 0 | every corner, both ranges | met |
| Read margin, mean minus 4 sigma (stretch 80 mV) | at least 40 mV | 400.7 mV, 16 rows | sf, 2 mismatch samples | met |
| Read margin in the 8-row range | at least 40 mV | 400.8 mV | sf, 2 samples; from the CI run that followed, after the margin bench fix of the design notes | met |
| Enable to first correct count | at most 120 ns | 59.3 to 59.5 ns; 99.5 ns at sf (16 rows); 219.6 ns at ss | all | missed at ss |
| Active power at 25 MS/s | at most 400 uW | 472.3 uW (16 rows), 423.8 uW (8 rows) | tt | missed |
| Power-down current | at most 3 uA | 1.94 uA | ff | met |
| Follower phase margin with the DAC load | at least 60 deg | 71.1 deg | ss (worst) | met |
| Model against the transistors | at most 0.25 count | not measured | | model not built |
| Read margin against its normal fit, A*2 | at most 1.035 | 0.45 | sf (worst) | met |
| Count of the frame that completes as `en` falls | 0 | 0; 1 at ss | all | missed at ss |
| `vwl` above its settled level | at most 10 mV | 59.8 mV over the run (25.8 at best), 7.8 to 11.8 mV over write frames | all | missed |
| Wordline rise, 32 at once | at most 0.3 ns | 0.185 ns | ss (worst of ss, sf) | met |
| `vwl` settled after power-down | at most 30 ns | 27.9 ns | ss (worst) | met |
| Follower offset over the replica window | at most 2.5 mV | 11.7 mV (7.5 at tt) | sf (worst) | missed |
| DAC error after the worst step, 45 % clock | at most 2.5 mV | 2.31 mV | ss | met |
| Wrong comparator decisions at a quarter count | 0 | 0 | every corner | met |
| Comparator ready after its decision | at least 300 ps | 340 ps | ff (worst) | met |

CPU time of that run, one thread a run: `counts` 10 runs, 17 780 s in all (longest 2 398 s); `wake` 10 runs,
5 571 s; `power` 2 runs, 1 212 s; `standby` 228 s; `margin` 20 runs, about 3 100 s; the block benches under
800 s together. The `spec` check took 3 718 s of wall time with 8 runs at once, against an aim of 30 minutes
for the whole of CI; `.ci/run` prints its own wall time at the end.

`signoff/pending` lists every row that is not met, with its figure and reason, and every part not built yet.

## Setting up

You need the SKY130 kit under `$PDK_ROOT`, ngspice, Yosys with `read_slang`, Python 3 with NumPy and pytest, and
the `signoff` command, which is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed
off. Two commands set everything up on a fresh machine and check it:

```
make          # synthesises the logic, writes the sizing tables and runs the whole column at tt
make test     # the measurement tests
```

`make signoff` runs every check of `signoff/imacol.toml` at every corner; `.ci/run` does the same from a clean
clone and prints `signoff/pending`.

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
column then powers down with the clock parked at the pin.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block; `imacol.sp` is typed out by `make_imacol.py` |
| `rtl/` | `imacol_ctrl.sv`, the Yosys script and the SPICE writer for the synthesised logic |
| `benches/` | ngspice decks, their stimulus generators and the measurement code |
| `tools/` | the gm/ID and delay table generator used for sizing |
| `signoff/` | the locked limits, the configuration and `pending` |
| `tests/` | pytest tests; `cases/` holds inputs the project wrote |
| `doc/` | design review table and design notes |
