Design review
=============

The plan was reviewed twice by reading, before and alongside the first circuit. Each case below is one that
held for the plan as written. The "Covered by" column names the bench or row that shows the fix, and says so
where the part that covers it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A standard ``pfet_01v8`` wordline pull-up has a threshold above the 0.7 to 0.8 V rail, so at sf, 1.62 V,
       -20 C a wordline takes tens of ns to rise and each row follows its own driver's threshold.
     - blocking
     - ``pfet_01v8_lvt`` pull-up, sized for 0.3 ns at ss and sf.
     - row ``wordline_rise`` (bench ``wl_edge`` at ss and sf); ``counts`` at every corner
   * - 2
     - A diode-fed ``vwl`` node cannot supply 32 wordlines a frame, and a write that pulls the rail to ``vdd``
       overdrives the next conversion.
     - blocking
     - NMOS source follower from ``vdd`` referenced to a replica stack through a matched level shift, 1 pF on
       the rail; writes use a separate ``vdd`` pull-up in each driver.
     - ``wake`` from a rail at zero; ``counts`` with a write followed by a full-count conversion; row ``rail_wake``
   * - 3
     - A ``pfet_01v8`` mirror puts the follower's diode node 0.55 V from its output: 15 mV of offset, and the
       pair leaves saturation inside the window.
     - blocking
     - Long-channel ``pfet_01v8_lvt`` mirror.
     - row ``follower_offset`` (bench ``follower_dc``); ``follower_loop``
   * - 4
     - A binary search moves DAC plates both ways, and with the next bit set late the follower has 2.25 ns to
       settle 46 fC.
     - blocking
     - The decision drives its own bit and the next bit is set as soon as the comparator resolves, which
       leaves about 3.5 ns.
     - row ``dac_settling`` (bench ``dac_settle`` at ss, 45 % clock); ``counts`` decision margin
   * - 5
     - About 40 flops on the free-running clock cost 370 uW before the clock tree.
     - blocking
     - Twelve flops on the free clock, the rest behind clock gates that open once a frame.
     - ``power`` in both ranges
   * - 6
     - A latch clock gate or any flop on the free clock draws 3 to 5 uA at ff, 1.98 V, 85 C in power-down.
     - blocking
     - One OR2 at the pin parks the inner clock high; the logic sits in reset behind a two-stage synchroniser.
     - ``standby`` with the clock running; ``wake``
   * - 7
     - A transmission gate cannot pass ``vfull`` near 1.1 V, and a standard PMOS ends in weak inversion at ss.
     - serious
     - ``pfet_01v8_lvt`` switches to ``vfull``.
     - ``counts`` at ss and sf at both ends of the swing
   * - 8
     - Replica cells keep their power-up state until written, which scales every count.
     - serious
     - After reset the logic writes 1 into all 16 replica rows before the first conversion; every write
       refreshes its replica row.
     - ``counts`` starts with every replica cell holding 0
   * - 9
     - Too many whole-circuit runs for a 30 minute CI, and one weight pattern cannot reach every count.
     - serious
     - About 40 frames a range: all-ones weights for every count, then rows rewritten to zero.
     - CPU time of each bench, recorded in the README
   * - 10
     - The kit's ``sf`` and ``fs`` sections are the reverse of their header's names.
     - minor
     - Corners named by section.
     - the locked corners
   * - 11
     - A write drives the wordline to ``vdd`` while the ``vwl`` pull-up's n-well sits on the rail, so its drain
       junction charges the rail, and a wake writes 16 rows at once one cycle before the first conversion.
     - serious
     - The ``vwl`` pull-up's n-well is on ``vdd`` and its gate is held at ``vdd`` whenever the row is not read,
       so neither the junction nor the channel reaches the rail.
     - row ``rail_during_writes`` (``counts.vwl_lift_mv``)
   * - 12
     - When ``en`` falls the logic stopped at the edge that registers the last count, so a burst of N
       conversions returned N-1.
     - serious
     - The logic enters power-down one full cycle after that edge and starts no wordline pulse in it.
     - row ``last_count`` (``wake.last_count_error``)
   * - 13
     - The power rows simulate the synthesised netlist, without the clock buffers that the place-and-route flow
       adds.
     - serious
     - Not built yet: the routed netlist comes with the logic flow. The OR2 at the clock pin is instantiated by
       hand so that no buffer is placed ahead of it.
     - listed in ``signoff/pending`` until the flow is built
   * - 14
     - The host could not tell where a frame starts, so writes at two-cycle intervals would land on every
       fourth row.
     - serious
     - A write fills one eight-cycle frame and gives no ``valid``; the ``fsync`` output is high in the cycle
       before each frame's first edge.
     - ``counts`` and ``wake`` fail when ``fsync`` is out of step with the frames the stimulus assumed; the
       logic bench is not built yet
   * - 15
     - The wake row could pass on a count that is right by chance (all products on, or 0).
     - serious
     - ``wake`` runs mixed weights with a different mid-scale count in every frame, takes the first conversion
       after which every count is right, and fails if any storage node changed.
     - row ``enable_time``
   * - 16
     - The next trial's DAC bit moved on the strobe edge, while the comparator was still deciding.
     - serious
     - The SAR register is clocked by the comparator's ready output, which rises only after the decision has
       settled.
     - ``counts`` decision margin and the count rows
   * - 17
     - The regenerating latch decided against 20 to 45 mV of preamplifier output under trapezoidal integration
       at the benches' 0.1 ns step, so counts came out up to two off at tt.
     - blocking
     - The whole-column rig integrates with Gear's method; the same trials then decide as with a 20 ps step.
     - ``counts`` at tt, both ranges
   * - 18
     - A dummy of the follower's pair on ``bl`` added capacitance that the follower's bootstrapped input does
       not add to ``blr``, and the main bitline read 15.3 counts for 16.
     - serious
     - The dummy is removed (design notes, bitline capacitance).
     - row ``count_typ`` and ``counts`` at every corner
   * - 19
     - The DAC top plate had half a cycle to shed the 0.3 V kick of the bottom plates returning to ``vdd``, and
       every frame after the first converted with thresholds 13 to 20 mV high.
     - blocking
     - The bottom plates return and the top plate resets over a full cycle from the falling edge after the last
       strobe, through a 1 um device with a half-size charge-cancelling dummy.
     - ``counts`` and ``wake`` at every corner
   * - 20
     - At ss the SAR register kept trial 2's old 0: synthesis put a ``clkinv_1`` and an ``o32ai_1`` between
       ``dec`` and the flop's D pin, 375 ps at ss against ``rdy`` 470 ps after ``dec``, and counts 2 to 7 read
       low.
     - blocking
     - Each trial has its own flop with ``dec`` straight on D, clocked by ``rdy`` through a gate that the
       trial's window opens; the code is formed after the flops (design notes, SAR register).
     - rows ``sar_sequence_decisions``, ``sar_capture`` and ``sar_capture_slack`` at every corner; ``counts``
       at ss
   * - 21
     - The ``comparator_ready`` row timed the comparator alone, so it could not see the register's setup.
     - serious
     - ``sar_sequence`` loads ``dec`` and ``rdy`` with the register itself and times its capture with delayed
       copies of the decision flop.
     - row ``sar_capture_slack``
   * - 22
     - ``comparator_decide`` held neither the register nor the SAR sequence, so it passed at ss while the
       column failed.
     - serious
     - ``sar_sequence`` runs the comparator, DAC, follower and register through a conversion: 7.5 counts of one
       sign, then a quarter count of the other, in both orders. On the first register and its D logic it reads
       3 for 4 at ss; on the new one every code is right.
     - rows ``sar_sequence_decisions`` and ``sar_capture``
   * - 23
     - The Yosys script, the decks' ``.lib`` lines and the margin deck generator named the kit's install folder,
       so ``make`` failed with the kit elsewhere.
     - minor
     - Everything takes the kit from ``$PDK_ROOT`` and fails when it is missing.
     - test ``test_no_file_names_the_kit_install_folder``
   * - 24
     - The counts pattern reached every count with rows 0 to c-1 in rising order, so row position and the
       previous code were the same each time.
     - serious
     - Each count is reached once from its own rows in a shuffled order, around a write of 1 and two writes of 0,
       with the zero-weight rows active against the low bitline; counts 0 and 1 read a 0 and a 1 back.
     - test ``test_expected_counts_follow_the_written_weights``; ``counts`` at every corner
   * - 25
     - The main bitline sits about a quarter count above its ideal level with no cell on, and a gain error and
       a bow add up to 0.4 count at the top of the range, so most of the half-count budget is gone before any
       offset.
     - serious
     - ``counts`` prints the level error at each count and a row holds it to 0.25 count. The causes are
       separated (design notes, bitline level against the DAC span); a precharge charge cancel and a larger
       kick capacitor were tried and held back until the gain error is mended. Not fixed yet.
     - row ``level_error``; bench ``level`` and row ``swing_match``
   * - 26
     - CI took 3998 s on 8 cores against 30 minutes, two thirds of it in whole-column runs with the
       synthesised logic as transistors.
     - serious
     - The counts pattern is cut to 20 and 12 frames, and ``counts`` and ``wake`` run the frame sequencer in
       Icarus through ``d_cosim``, with every gate that drives an analog block still as transistors, about
       1.5 times faster a time point. Still above 30 minutes.
     - CI wall time and bench CPU times in the README

The rows below come from a reading review of a proposed change to the comparator, an offset-cancelling
preamplifier that stores its output offset on coupling capacitors while ``bl`` and ``top`` sit at ``vdd``. The
reviewer had only the specification and the changed plan. The change is not built, so none of these rows is
covered by a run yet; each fix goes into the plan before the comparator is redesigned.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - At ss, 16 rows, after a previous count of 2 or more: the DAC top plate resets to ``vdd`` while ``bl`` is
       still low, so one preamplifier side is cut off and its output can only slew 76 mV of the 0.5 V it needs
       in the 2.5 ns storage window; about 70 mV input-referred (4 counts) is stored. ``bl`` is not at ``vdd``
       until edge 1 either.
     - blocking
     - Start the ``bl`` precharge with the top-plate reset after the last strobe, short the preamplifier
       outputs over that time, release precharge and reset before the storage switches, and size the storage
       time constant for 1 ns or less.
     - not built
   * - 28
     - At ss, a trial of -3.75 counts followed by +0.25 count: the cut-off side's output is still 25 to 33 mV
       (input-referred) off at the next strobe, 1.5 to 2 counts against the quarter count.
     - serious
     - Short the preamplifier outputs from the falling edge after each strobe until the DAC settles, or use
       loads that never cut off.
     - not built
   * - 29
     - The latch offset divided by a gain of about 5.5 is 4 to 5.7 mV at ss and sf (0.25 to 0.35 count), and
       more from the ss figure; the follower's offset stays outside the loop.
     - serious
     - Size the latch pair from the ss figure (4 to 8 times the area) and hold the follower to 2.5 mV sigma.
     - row ``offset_mismatch`` once built
   * - 30
     - NMOS storage switches to a 0.9 V reference have 0.72 V of gate drive against about 0.77 V of threshold
       at ss, -20 C, 1.62 V, so the stored levels are never refreshed.
     - blocking
     - PMOS or CMOS switches and a reference taken from ``vdd`` with 0.4 V of overdrive at the cold low-supply
       corners.
     - not built
   * - 31
     - With the inputs at ``vdd`` the pair's Vds equals Vgs of the pair less Vgs of the diode load, near zero
       at fs, -20 C, 1.62 V; the pair is in triode in storage and at counts 0 and 1, and the gain collapses.
     - serious
     - Resistor loads with a small designed drop, showing Vds of at least 0.2 V at that corner.
     - not built
   * - 32
     - An always-on stage with its reference stack draws more than 3 uA in power-down at ff.
     - serious
     - Switch its tail and reference off in power-down.
     - row ``standby_current`` once built

The offset-cancelling preamplifier of rows 27 to 32 was not built. The comparator keeps the plan's preamplifier
and StrongARM latch, and its preamplifier now has ``res_high_po`` loads, a larger pair and an equalizer that
shorts its outputs after each decision (design notes, comparator offset with resistor loads). Rows 28, 29, 31
and 32 hold for that circuit too and are covered as follows: row 28 by the equalizer, which ``sar_sequence``
exercises with 7.5 counts of one sign and then a quarter count of the other at every corner; row 29 by the
``offset_mismatch`` row, still missed at ss and fs; row 31 by the resistor loads, whose drop keeps the pair's
Vds at every corner of ``comparator_decide``; row 32 by ``standby_current``. Rows 27 and 30 concern the
storage phase only and do not apply.

The rows below are faults that the corner, mismatch and layout work found in the circuit and its benches.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The preamplifier's diode loads gave a differential gain of 2.1, so the latch pair's own offset passed
       almost undivided, and 40 comparators at tt read 12.0 mV sigma at the preamplifier alone.
     - serious
     - ``res_high_po`` loads, a w=3 l=0.6 pair and a 3.75 uA tail for a gain near 7.
     - row ``offset_mismatch`` (bench ``comparator_offset``, 32 instances), still missed at ss and fs
   * - 34
     - With resistor loads, after 7.5 counts of one sign the preamplifier outputs were still 20 mV apart at the
       next strobe, and chain b of ``sar_sequence`` read trial 2 wrong at ss.
     - blocking
     - An lvt equalizer shorts ``ap`` to ``am`` from the decision until ``clk`` falls.
     - row ``sar_sequence_decisions`` at every corner and at the four crossings
   * - 35
     - The drawn column's wordline wiring, about 2.6 fF a wordline, deepens the rail droop when 32 wordlines
       rise: the 16-row swing at tt fell from 386 to 297 mV and the two ranges' swings moved 35.7 % apart.
     - serious
     - Not fixed yet; the wordline driver's charge return has to be sized for the extracted load.
     - row ``swing_match`` (bench ``level`` on the extracted column)
   * - 36
     - An ABBA pair drawn in one diffusion gives one device two end drains and the other a shared one, 5.6 mV
       of offset at ss in the drawn comparator with all wiring removed.
     - serious
     - Each ABBA pair is two mirrored diffusions, and every pair of latch and preamplifier nets is routed as
       mirror images.
     - ``comparator_decide.offset_mv`` on the extracted comparator (0.68 mV at ss)
   * - 37
     - The drawn comparator's latch outputs ran across the cell to the output inverters, and it decided in
       1.14 ns at ss against 0.44 ns on its schematic.
     - serious
     - The kit cells sit under the latch with the output inverters mirrored about the centre line.
     - ``comparator_decide.decide_ns`` and row ``comparator_ready`` on the extracted comparator
   * - 38
     - ``sar_sequence`` read its probe flops 2.4 ns after the last strobe, before the extracted comparator's
       ``rdy`` had clocked them, and reported -19.9 ps of slack at ss, although the count register takes that
       trial only at the next clock edge.
     - minor
     - The bench runs to 60.2 ns, just before that edge.
     - row ``sar_capture_slack`` at every corner
   * - 39
     - A probe flop still between the rails when the bench read it was taken as a valid level.
     - minor
     - Capture probes are read through ``settled_levels``, and a mid-rail probe counts as a miss at its delay.
     - tests of ``settled_levels`` and of the capture slack
   * - 40
     - The SR latch after ``dec`` in ``sar_sequence`` started in whatever state the operating point gave it,
       so ``dec`` need not move at the first strobe and the first trial's capture was not timed from an edge.
     - minor
     - The bench starts each chain's latch opposite its first decision with ``.ic``, so ``dec`` moves at the
       first strobe.
     - row ``sar_capture_slack`` at every corner
   * - 41
     - At the fast, hot, low-supply crossing (ff, 1.62 V, 85 C) the DAC leaves 2.76 mV after the worst step
       against 2.5 mV; the locked row is judged at ss only.
     - serious
     - Not fixed yet; listed in ``signoff/pending``.
     - ``make crossings`` (``dac_settle`` at ``ff_lv``)

   * - 42
     - The drawn comparator carries 7.1 fF of wiring on each preamplifier output, and its threshold sigma at tt
       is 7.7 to 8.1 mV against 5.2 to 6.4 mV on the schematic; ``combined_sigma_count`` reads 0.33 to 0.34.
     - serious
     - The loads are halved to 80 kohm and the tail doubled, which restores the gain (4.9) and brings the
       sigma to 7.0 mV; the latch's own offset now dominates, and the row stays in ``signoff/pending``.
     - row ``offset_mismatch`` on the extracted comparator
   * - 43
     - ``make mismatch-column`` looked for the decision margin in the summary line, which lists only the first
       figures of a run, and failed although both samples had run.
     - minor
     - The target reads each sample's own figures.
     - ``make mismatch-column``
   * - 44
     - On the extracted column every wordline driver still carried its own 2 fF estimate of the wordline wire
       that the column's netlist now holds, and the 16-row swing fell to 297 mV at tt, 35.6 % below the 8-row
       swing.
     - serious
     - The driver's wire load is the 0.3 fF stub to the column, and the wordline's charge is returned by a
       3.2 fF capacitor on its own inverter and an nfet copy of the access devices.
     - row ``swing_match`` (bench ``level``) at every corner
   * - 45
     - A clock gate latch on the power-state flops, tried to save clock power, never opened in gate
       simulation when ``en`` was low from power-up, so the first wake clocked the sleep flop as unknown and
       the frame counter never started.
     - serious
     - The power-state flops are clocked through an OR3 of ``gclk`` and two phase bits, which holds no state.
     - ``tests/test_ctrl_gates.py`` (the synthesised logic through every count, a write and two sleeps)
   * - 46
     - The whole-column post scripts took the supply as 1.8 V when ``SIGNOFF_VDD`` was missing, so a run at
       another corner, read without its settings, printed a 16-row swing of 498 mV where the bitline swung
       318 mV, and no error.
     - minor
     - The scripts stop with an error when ``SIGNOFF_VDD`` or ``SIGNOFF_ROWS`` is not set.
     - ``tests/test_posts.py``
   * - 47
     - With the frame counter clocked bit by bit, the first frame after reset converted instead of writing the
       replica in the mixed-signal view, because the inferred ``replica_ok`` flop clears on a falling edge of
       ``rst_n``, which is low from time zero, and had been cleared only by an unknown-to-known clock edge.
     - serious
     - ``replica_ok`` is the kit's ``dfrtp_1``, whose model clears on the reset level. The synchroniser and
       sleep flops are still inferred the same way (``signoff/pending``, ``reset_flops``).
     - ``wake`` at tt in the 16-row range; ``tests/test_ctrl_gates.py``
   * - 48
     - In the first write frame at fs, with 16 replica wordlines at ``vdd``, the lvt pull-up of each driver
       (source on the wordline, gate at ``vdd``) leaks into the rail at 85 C, and the rail rose 58 mV; at the
       end of each read the rising ``rd_b`` coupled through it onto the rail. The fix of row 11 held the gate at
       ``vdd`` but did not stop the channel's leakage.
     - serious
     - The driver reaches the rail through its nfet alone, its pull-down is released only after the nfet's
       gate has fallen, and the kick's inverter pulls up slowly so that the kick does not lead the wordline. This
       replaces the lvt pull-up of rows 1 and 11. The changed driver was measured in a copy of the design and
       reviewed by reading, from the specification and the changed plan alone, before it entered the design
       (rows 49 to 51).
     - row ``rail_during_writes`` (``counts.vwl_lift_mv``), 17.3 mV at fs against 58.2; row ``wordline_rise``
   * - 49
     - With the wordline held low in power-down, each driver's write pull-up (``pfet_01v8`` w=1 l=0.15) leaks
       52 nA at ff, 1.98 V, 85 C, so the 32 drivers take 1.68 uA, against the plan's 0.4 uA for the analog
       blocks and drivers together (review deck of the driver alone). The whole column read 1.95 uA at ff
       (``standby``), inside its 3 uA limit.
     - serious (reported as blocking against the plan's budget)
     - The write pull-up is l=0.35, which leaks pA. The write edge slows from 0.3 to 0.7 ns at ss with 10 fF,
       inside the two-cycle write.
     - row ``standby_current``; ``counts`` at ss and fs (writes)
   * - 50
     - The kick returns a charge that scales with ``vdd`` while the wordlines take one that scales with
       ``vwl``, so 32 rising wordlines leave a floating 1 pF rail 49 mV high at ff and 24 mV low at ss, and the
       review's stand-in column swings 0.854 V at ff and 0.317 V at ss (review decks with its own bitcell and a
       5 uA follower sink).
     - serious
     - None yet. On the design the rail's lift is 11.7 mV at ff and the 16-row swing 339 to 664 mV
       (``counts``), outside the 0.35 to 0.65 V window at both ends. Kick sizes tried are in the design notes.
     - ``signoff/pending`` (``rail_during_writes``, ``reference_swing``); ``level`` and ``counts``
   * - 51
     - At ss, -20 C the pass nfet's threshold with its source at ``vwl`` is 0.946 V against 0.893 V of gate
       drive, so the wordline ends its edge in weak inversion, 29 mV short of ``vwl`` at 0.3 ns, and the pass
       device's threshold mismatch reaches the cell current (1.3 % per 15 mV at ss, 0.04 % at tt).
     - minor
     - None yet. The shortfall is common to the main and replica rows, and ``wordline_rise`` (10 to 90 %)
       reads 0.104 ns at ss. An lvt pass device (76 mV of overdrive) is the proposed fix, not tried.
     - ``signoff/pending`` (``driver_pass_threshold``); ``make mismatch`` (cell spread at ss)
   * - 52
     - With ``rst_n`` low from time zero and the clock started after its release, the RTL sequencer left
       ``sleep``, ``phase``, ``fsync``, ``valid`` and ``count`` unknown in Icarus, while the synthesised netlist
       reset, because its flops cleared only on an edge of ``rst_n`` or ``sleep``.
     - moderate (simulation views)
     - Every flop that ``rst_n`` or ``sleep`` clears is the kit's own cell, whose model acts on the level.
     - row ``logic_reset`` (``logic_bench.unknown_outputs``, on the RTL and the synthesised netlist)
   * - 53
     - With its inputs within about 0.1 mV the comparator stays undecided for more than 1 ns after the strobe
       at ss (the model bench's DAC deck), so ``rdy`` can miss its trial. ``comparator_decide`` tests a quarter
       count only.
     - serious
     - None yet. A trial without a decision must resolve to one of the two codes beside its threshold.
     - ``signoff/pending`` (``missing_decision``)
   * - 54
     - The follower's input takes about 9 fF from ``blr`` over the swing at tt, and the comparator's pair
       takes 4.5 fF from ``bl`` with both inputs moving and 9 fF at full count, against the 3.0 fF dummy on
       ``blr``, so ``blr`` is about 2 fC heavier and count 16 reads 16.12 at tt. The netlist's comments said
       the follower added little.
     - moderate
     - None yet beyond the corrected comments; it is part of the level error.
     - row ``model_agreement`` (the model bench measures each load); ``signoff/pending`` (``level_error``)
   * - 55
     - At the slow library the routed logic's timing finds the high pulse of ``rdy`` at the first trial's
       decision flop 0.089 ns short of the flop's minimum, with ``rdy`` at the late end of its window and a
       45 % clock.
     - moderate
     - None yet. ``sar_sequence`` takes every decision at ss and ff.
     - ``logic_flow`` log; ``signoff/pending`` (``rdy_pulse_width``)
   * - 56
     - The mismatch benches' spread took any set of values whose sigma was under 1e-9 as equal, so charges in
       coulombs always read as mismatch switched off.
     - minor
     - The bound is relative to the values.
     - ``tests/test_mismatch.py``
   * - 57
     - The logic flow's constraints place ``rdy`` 0.3 to 1.8 ns after the strobe, a window taken from
       ``comparator_decide`` at tt, ss and ff, but at sf the strobe reaches ``rdy`` in 1.91 ns. With the window
       widened to 2.0 ns the slow library's hold slack at the first trial's decision flop reads -0.008 ns.
     - serious
     - None yet. ``sar_sequence`` takes every decision at sf on the transistors.
     - ``signoff/pending`` (``rdy_window_sf``)
   * - 58
     - The first count after ``en`` rises carries ``valid`` but was wrong at ss and sf; the documents promised
       only a correct count within 120 ns.
     - moderate
     - The datasheet's Operation section and the README say to discard it.
     - ``wake`` (``enable_to_count_ns``)
