Design notes
============

Each note records a design failure met while building the column, its cause and the fix.

Comparator kickback onto the DAC top plate
------------------------------------------

The first StrongARM read the top plate and the bitline directly. At the strobe its pair's tail and drains fall
by about 1 V and pull charge from both gates. The top plate holds about 160 fF and the bitline 0.4 pF, so the
same charge moved the top plate 56 to 110 mV and the bitline 34 to 52 mV, and every quarter-count decision came
out wrong (``comparator_decide`` at tt, ss and ff). A dummy device that kicks the bitline by the same amount
balanced one corner only. Sampling switches in front of the pair did not work either: once open, the few-fF
gate nodes collapsed with the pair's source.

The comparator now has an always-on NMOS preamplifier (5 uA from two ``nb`` units) in front of the StrongARM.
Its gate charge does not change at the strobe, and the StrongARM's kick lands on the preamplifier's
low-impedance outputs. ``comparator_decide`` then makes no wrong quarter-count decision at any corner, and the
net step left on either input after a strobe is under 0.1 mV. The comparator gained an ``nb`` port for it.

Wordline pull-up with its n-well on vdd
---------------------------------------

With the ``vwl`` pull-up's n-well on ``vdd`` (so that a write cannot forward-bias it into the rail) the lvt
device has under 0.1 V of drive at ss and took about 2 ns to raise a wordline, and it never reached ``vwl``
at sf within 3 ns. An NMOS pass device from the rail, gated from ``vdd``, now carries the edge beside it
(``wl_edge``: 0.19 ns at ss, 0.10 ns at sf).

Rail droop when 32 wordlines rise
---------------------------------

The cells run near gm/ID 18, so 10 mV on ``vwl`` moves the cell current by about 20 %, and the charge that 32
wordlines take from the 1 pF rail (about 130 mV of droop uncompensated) set the swing. Each driver now returns
that charge through a 3 fF MIM capacitor from its rising read enable onto the rail. The droop fell to 10 to
30 mV, but the full-count swing is still 0.24 V at ss and 0.29 V at sf, under the 0.35 V the plan's window
asks for, because the replica current copy also falls 25 % at ss. Main and replica share the rail, so the
count stays a ratio; the smaller count step costs decision margin at those corners.

Follower offset at the top of the window
----------------------------------------

With an lvt mirror of gm/ID near 17 the diode node sits 0.8 to 0.9 V below ``vdd`` at the cold corners, while
the output sits 0.35 V below it at the top of the replica window. The mirror's output conductance turned that
Vds difference into 3.4 to 9.3 mV of offset across the corners (``follower_dc``). A larger, longer mirror
removed the offset but left the DAC 30 to 40 mV from its final value at the strobe, because the follower could
only sink its tail current until the mirror caught up.

Ready too close to the decision
-------------------------------

The logic clocks each decision into the SAR register on the comparator's ready output. With one
``dlygate4sd1_1`` in the ready path, ready rose only 153 ps (tt) after the latched decision, which leaves the
register's setup time with no margin. A ``dlygate4sd3_1`` gives 302 ps at ff and 365 ps at ss.

Unknown replica state after a wake in gate simulation
-----------------------------------------------------

The clock-gate latch holds an unknown value while the inner clock is parked, and the replica-ready flag took it
as its next value in power-down, so it became unknown after a wake. Its next value is now held while the logic
sleeps.

Supply node read as a parameter
-------------------------------

The first whole-column run converted nothing: every node of the logic sat at 0 V. ngspice had read the node
``vdd`` near the end of the 114-node instance line of ``ctrl`` as the parameter ``vdd`` and turned it into an
unconnected node ``{vdd}``. Shorter lines were not affected. The logic subcircuit now takes its supplies as its
first two ports.

Follower offset after the resize
--------------------------------

The follower's pair was cut to 4 um2 so that its dummy does not add 150 fF to the main bitline, and the tail
raised to 60 uA so that the DAC settles to 2.3 mV at ss after the worst step. The offset over the replica
window is then 4.1 to 11.7 mV across the corners (``follower_dc``). The lvt diode's source-gate voltage spans
0.25 to 0.88 V over the corners while the output spans 0.35 to 0.65 V below ``vdd``, and a five-transistor
follower with a 4 um2 pair tops out near a loop gain of 110 to 150. The row stays open.

Comparator decisions that depended on the integration method
-------------------------------------------------------------

The first whole-column runs at tt read counts up to two off, and 8 code pairs out of order (``counts``, tt,
16 rows, before the changes below). The latch had decided against 20 to 45 mV of settled preamplifier output,
always opposite to its previous decision. The first two conversions of that run, repeated with a 20 ps step or
with Gear integration at the 0.1 ns step, decided every trial correctly, so the wrong decisions came from trapezoidal
integration of the regenerating latch, which rings from one step to the next. The shared rig of the
whole-column benches now sets ``method=gear``; on those two conversions it took 6 % longer.

Bitline capacitance against the replica's
-----------------------------------------

With Gear integration the main bitline still read 15.26 counts for 16 active cells (a diagnostic run at tt),
because it discharged 2.8 % less than the replica bitline for the same cells. The main bitline carried a
dummy of the follower's input pair at two thirds of its gate area, but the follower's pair sits inside its own
unity-gain loop: its source follows its gate, so it adds little to ``blr``. The dummy is gone; the main
bitline now reads 16.05 counts at 16, since it also runs about 2 % further than ``blr``, which takes up the
follower's systematic offset of about -7 mV at tt.

Top-plate reset too short for the returning bottom plates
---------------------------------------------------------

In every frame after the first the DAC thresholds sat 13 to 20 mV too high (a diagnostic run at tt). At
edge 0 the bottom plates returned from ``vfull`` to ``vdd`` and kicked the top plate about 0.3 V above
``vdd``; the 0.5 um reset device (1.4 ns with 165 fF) had only the half cycle to edge 0.5 to remove it, and
released the top plate 15 to 20 mV high. The bottom plates now return, and the top plate is reset, from the
falling edge after the last strobe to the falling edge after edge 0 (a full cycle), through a 1 um device
whose release charge a half-size shorted device takes back.

Rail lift during writes and at each read pulse
----------------------------------------------

The row that watches the ``vwl`` rail reads 26 to 60 mV against 10 over the whole pattern run, and 7.8 to
11.8 mV over its write frames alone (``counts``, first full ``signoff run`` after the changes above, every
corner). The highest lift comes at the start of each read pulse. By estimate, not yet by a bench, every rising
read enable returns about 5 fC to the rail through its 3 fF kick capacitor at once, while its wordline draws its
4 to 5 fC over the whole edge, so the rail first rises before the wordlines take their charge. Within a write frame the write pulse
itself lifts the rail by 3.8 mV (a driver bench at tt); the peak comes at cycle 4, when the write drivers
release ``bl`` and ``blr`` from 0 V. With ``blr`` at 0 V the follower's tail and the comparator's
preamplifier tail collapse and pull on the shared ``nb`` line through their tail devices, which moves the
replica stack's current; the rail dips 10 mV and then overshoots by as much while ``nb`` recovers. It is back
within 0.2 mV before the next frame's wordline pulse. A kick capacitor matched to the wordline's charge and
edge, and a bias line for the rail apart from the follower's, are the planned fixes; the row stays open.

Margin bench held the upper rows on in the 8-row range
------------------------------------------------------

The first margin runs in the 8-row range read a full-count bitline of 0.49 to 0.92 V (``margin``, every
corner) where the column settles near 1.35 V. The source of rows 8 to 15 idled at 0 V in that range, and
their drivers read it through an inverter, so those eight wordlines stayed on through the whole run. The source
now idles at ``vdd`` in both ranges and pulses only in the 16-row range; a test reads the generated deck for it.
