imacol datasheet
================

imacol is a 16-row compute-in-memory column for SKY130 at 1.8 V. It returns the binary dot product of 16 stored
weights and 16 activation bits as a count from 0 to 16, one conversion every eight clock cycles (25 MS/s at
200 MHz). It powers down between bursts, keeps its weights while it is down, and gives correct counts again
within 120 ns of enable.

Each conversion discharges a precharged bitline through every 6T cell whose weight and activation are both 1. A
replica column with every product on discharges its own bitline in the same wordline pulse, and a
five-transistor follower buffers that full-count level as the low end of a binary-weighted MIM capacitor DAC.
A preamplified StrongARM comparator and a 5-bit SAR then read the held bitline against the DAC, so the count is
the ratio of two matched discharges. The wordlines are underdriven from a rail (``vwl``) that a replica cell
stack sets from the bias current, so every active cell sinks about the same current at every corner, and a cell
that stores the other value is cut off by the low bitline instead of being written by it.

Operation
---------

You clock imacol at 200 MHz and hold ``en`` high. A frame is eight cycles. The inputs are registered at the
frame's first edge, so you present them while ``fsync`` is high, in the cycle before that edge. The count of a
conversion appears at the first edge of the next frame, with ``valid`` high for one cycle.

===== ================================================ ==================================================
Edge  16-row range (``range16`` high)                   8-row range (``range16`` low)
===== ================================================ ==================================================
0     precharge, previous count registered, ``valid``  same
1     wordline pulse on the active rows and 16 replica  pulse on the active rows of 0 to 7 and replica
      rows, first trial's code on the DAC               rows 0 to 7, first trial's code
2     pulse ends, bitlines held                         pulse continues
3     first trial strobed                               pulse ends
4 - 7 trials 2 to 5                                     trials 1 to 4
===== ================================================ ==================================================

In the 8-row range the wordline pulse is twice as long, so both ranges use the same bitline swing, and the
count runs from 0 to 8.

A write takes one frame and gives no ``valid``. Raise ``we`` with the row in ``waddr0`` to ``waddr3`` and the
weight in ``wdata``. You read the weights back by converting with one activation bit set. After ``rst_n`` the
logic first writes 1 into every replica row, which takes one frame.

When ``en`` falls the frame in progress completes and its count is still delivered. The column then powers down:
the bias, the wordline rail and the follower switch off, the bitlines stay precharged, the ``ibias`` pin sinks
no current, and the clock is parked inside by one gate at the ``clk`` pin. The clock may keep running. When
``en`` rises the column wakes and the first correct count follows within 120 ns. The first count after ``en``
rises, about 59 ns later, can be wrong although ``valid`` marks it: in ``wake`` of the sign-off run of
2026-12-26 (commit cc1ef90; extracted column and comparator, the other analog blocks as schematics) it was wrong
at ss in both ranges and at sf in the 16-row range, and the second, 99.5 ns after ``en``, was right at every
corner. Discard the first count and use the counts from the second on.

Ports
-----

=========================================== ========= ============================================================
Port                                        Direction Function
=========================================== ========= ============================================================
``vdd``, ``vss``                            supply    1.62 to 1.98 V
``clk``                                     input     200 MHz, 45 to 55 % duty
``rst_n``                                   input     asynchronous reset, active low
``en``                                      input     1 runs conversions, 0 powers down and keeps the weights
``range16``                                 input     1 uses all 16 rows, 0 uses rows 0 to 7
``act0`` to ``act15``                       input     activation bits
``we``, ``waddr0`` to ``waddr3``, ``wdata`` input     write enable, row and weight
``ibias``                                   input     10 uA sunk from the host's reference, released in power-down
``count0`` to ``count4``                    output    dot product, 0 to 16
``valid``                                   output    one-cycle pulse when ``count`` is new
``fsync``                                   output    high in the cycle before each frame's first edge
=========================================== ========= ============================================================

Operating conditions
--------------------

================================ ===================================
Condition                        Range
================================ ===================================
Supply ``vdd``                   1.62 to 1.98 V
Temperature                      -20 to 85 C
Clock                            200 MHz, 45 to 55 % duty
Bias current into ``ibias``      10 uA, from a current mirror
================================ ===================================

The sign-off corners are typical (tt, 1.8 V, 25 C), slow and cold (ss, 1.62 V, -20 C, high resistance and
capacitance), fast and hot (ff, 1.98 V, 85 C, low resistance and capacitance), and the two skewed corners sf
(fast NMOS, slow PMOS, 1.62 V, -20 C) and fs (slow NMOS, fast PMOS, 1.98 V, 85 C).

Results
-------

Every figure below comes from the sign-off run of ``signoff/imacol.toml`` that continuous integration made on a
clean clone of the design on 2026-12-26 (commit cc1ef90), unless the row names another run. The column and the
comparator are simulated from their extracted layouts (capacitance only) and the other analog blocks from their
schematics with estimated wiring. The whole-column runs hold the logic in its mixed-signal view, the power runs
the routed logic as the kit's transistors. "Worst" is the worst corner, range and mismatch sample of the row.

.. list-table::
   :header-rows: 1
   :widths: 30 12 22 16 20

   * - Figure
     - Limit
     - Worst
     - Where
     - From
   * - Count error, 16-row range
     - at most 0.5 count
     - 0
     - tt
     - transistors
   * - Count error, both ranges
     - at most 1 count
     - 1 (counts 12 to 15 read one high); 0 elsewhere
     - ff, 16 rows
     - transistors
   * - Code pairs out of order
     - 0
     - 0
     - every corner, both ranges
     - transistors
   * - Cells flipped by the pattern run
     - 0
     - 0
     - every corner, both ranges
     - transistors
   * - Read margin at the full-count bitline, mean minus 4 sigma
     - at least 40 mV (80 mV stretch)
     - 403.6 mV
     - sf, 8 rows, sample 1 of 2
     - extracted column
   * - Read margin against its normal fit, Anderson-Darling A*2
     - at most 1.035
     - 0.78
     - ss, 8 rows
     - extracted column
   * - Enable to first correct count
     - at most 120 ns
     - 99.5 ns (59.4 ns at best)
     - ss, 8 rows
     - transistors
   * - Active power at 25 MS/s
     - at most 400 uW
     - 535.6 uW, missed (463.5 uW in the 8-row range)
     - tt, 16 rows
     - transistors, routed logic
   * - Power-down current, clock running
     - at most 3 uA
     - 0.223 uA
     - ff, 1.98 V, 85 C
     - transistors, routed logic
   * - Follower phase margin with the DAC load
     - at least 60 deg
     - 71.1 deg
     - ss
     - schematic
   * - Model's bitline level against the transistors, every count
     - at most 0.25 count
     - 0.083 count (0.041 in the 8-row range)
     - tt, 16 rows
     - model and transistors
   * - Mismatch samples with every count within one, stretch
     - at least 95 %
     - 83.6 %, missed; 87.3 to 99.0 % in the 16-row range at the other corners, 99.5 to 100 % in the 8-row range
     - sf, 16 rows, sample 2
     - model
   * - Logic bench failures, outputs unknown after reset
     - 0, 0
     - 0 of 25 630 checks, 0
     - RTL and synthesised netlist
     - Icarus
   * - Setup and hold slack, slow library, 5 % derate
     - at least 0 ns
     - 0.101 ns, 0.184 ns
     - ss, 100 C, 1.60 V
     - routed logic
   * - Setup and hold slack, fast library, 5 % derate
     - at least 0 ns
     - 0.259 ns, 0.146 ns
     - ff, -40 C, 1.95 V
     - routed logic
   * - Violations after detailed routing
     - 0
     - 0
     -
     - routed logic
   * - Comparator and follower random offset, sigma
     - at most 0.25 count
     - 0.31 count, missed at ss and sf (0.22 to 0.24 at tt, ff and fs)
     - ss, sample 2 of 2
     - extracted comparator
   * - Held bitline against the DAC span
     - at most 0.25 count
     - 0.275 count, missed at fs, ff and ss (0.06 to 0.16 at tt, sf and in the 8-row range)
     - fs, 16 rows
     - transistors
   * - ``vwl`` above its settled level
     - at most 10 mV
     - 16.6 mV, missed (7.8 mV at ss, 8 rows)
     - fs, 16 rows
     - transistors
   * - Follower offset over the replica window
     - at most 2.5 mV
     - 11.7 mV, missed (7.5 mV at tt)
     - sf
     - schematic
   * - DAC error after the worst step, 45 % clock
     - at most 2.5 mV
     - 1.91 mV
     - ss
     - schematic
   * - Wordline rise, 32 at once
     - at most 0.3 ns
     - 0.104 ns
     - ss
     - schematic
   * - ``vwl`` settled after power-down
     - at most 30 ns
     - 27.8 ns
     - ss
     - schematic
   * - Ready after the comparator's decision
     - at least 300 ps
     - 556 ps
     - ff
     - extracted comparator
   * - Delay that ``dec`` could add and still be taken
     - at least 150 ps
     - 628 ps
     - ff
     - extracted comparator, synthesised SAR register
   * - 8-row swing against 16-row swing
     - at most 5 %
     - 4.43 %
     - fs
     - transistors

The rows marked missed are open, with their causes and the attempts made, in the design notes. The
specification's binding rows are all met but active power. The routed logic's slack is timed with the
comparator's ready output 0.3 to 1.8 ns after the strobe, which covers tt, ss and ff but not sf (1.91 ns),
where a 2.0 ns window leaves -0.008 ns of hold slack at the slow library, so that case is open.

The error model's figures come from block runs at each corner (``model`` bench). Its comparator noise is an
estimate from ``.noise`` of the preamplifier at its operating point, since ngspice has no periodic noise analysis
and its devices are silent in transient: 411 uV rms at ss to 627 uV rms at ff, 0.014 to 0.019 count in the
16-row range. Over the mismatch samples of the same run, the cells' discharge spread is 6.2 to 11.2 %, the
comparator's offset sigma 5.4 to 8.9 mV and the follower's 3.0 to 3.8 mV.

Curves
------

.. figure:: codes.png

   Output code against the true count at every corner, both ranges (``counts``). At ff in the 16-row range
   counts 12 to 15 read one high.

.. figure:: levels.png

   Held bitline against the replica's span, less the count, at tt: the top level's transistors against the error
   model (``model`` bench).

.. figure:: margin.png

   Read margin of 600 cells at the full-count bitline over two mismatch samples, sf, 16 rows, with its normal
   fit (``margin``).

.. figure:: errors.png

   Code error of the error model over its virtual mismatch samples, 16-row range, two seeded samples of block
   spreads at each corner (``model`` bench).

.. figure:: supply.png

   Current from ``vdd`` and the ``ibias`` pin over one frame at tt with every product on (``power``), and
   averaged over each clock cycle in power-down at ff with the clock running (``standby``).

.. figure:: column.png

   The drawn column: 16 bitcells at a 3.3 um pitch, the precharge devices and the bitline capacitor over the
   array, 13.90 by 58.56 um.

.. figure:: comparator.png

   The drawn comparator, with its input and latch pairs common-centroid, 20.07 by 56.09 um.

The plots are drawn by ``doc/plots.py`` from the folder of the sign-off run named above and carry its name.
