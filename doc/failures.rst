=====================
opastim design failures
=====================

Each entry is a failure met while the first transistor-level cut of the
channel was brought up, with its cause and its fix. Figures name the run
that showed them (``signoff sim`` on one bench at one corner unless said).

1. DAC edges pulled the bias lines
==================================

The first DAC switched each bit by moving its cascode gates between ``vcn``
and ground. At every DAC edge the discharged gates shared charge with
``vcn``, which fell from 1.34 V to 0.67 V, and ``vbn`` was kicked up. The
cathodic current reached 200 uA for about 100 ns (core block bench, output
held, typical).

Fix: every unit now runs whenever the channel is awake and a differential
pair steers it to ``xn`` or to a dump node at ``vdd``. The bias lines see
no switched load.

2. Steering spike at the DAC's turn-on
======================================

A dumped unit's drain sits near 2.2 V. Switched to ``xn`` with a driver
edge of a few ns, the drains of 31 units (about 0.3 pC at code 31 with the
output low) reached the electrode as a spike of about 50 uA on top of the
full-scale current (core block bench, typical).

Fix: each bit's steering lines pass an RC of 93 kOhm (``res_high_po``) and
0.29 pF (MIM), so the steering edge lasts about 30 ns and the charge
arrives as a ramp.

3. Output cascode release and hold
==================================

Releasing the anodic output cascode with a fast switch dumped the charge
left on the cascodes' source node into the electrode (60 uA above full
scale). Holding it off with a fast pull-up at the anodic end coupled about
80 fC through the cascodes' gate-drain overlap, which gave 126 uA in the
whole-channel bench at typical.

Fix: the output cascode gate ``vpco`` moves through a ``res_high_po`` of
0.35 x 40 um and a 12 x 12 um MIM capacitor, about 37 kOhm and 0.29 pF, so
it moves over tens of ns in both directions. The three devices that switch
it (release and hold) are W=1 L=0.5.

4. Trim map far from its nominal
================================

Trim segments of 1.2, 2.4, 4.8 and 9.6 um fell in other model bins than the
20 um mirror units and carried up to 1.7 times their width share. Code 3
gave the same ratio as code 4, code 7 sat above code 8, and a trimmed
sample missed the 1 % balance row (1.21 %, ``trim`` bench, typical, second
sample).

Fix: the segments are 1, 2, 4 and 8 copies of one 1.7/2 device, so their
binary weights are exact. Its size and the width of the last fixed output
device were set by a block run of the map at the three corners. The step is
now 0.0072 typical, 0.0074 slow and 0.0070 fast, and code 0 and code 15 lie
within 0.3 % of the nominal map.

5. Mirror ratio 1 % high at code 8
==================================

With widths alone the mirror gave 1.010 at code 8 (core block bench,
typical). Narrow-width effects in the odd-sized output device made the
difference, and it was recentred with the map fix above.

6. Electrode at ground during the first pulse
=============================================

The first channel bench held ``vret`` at its final value from time zero
while ``vdd`` ramped. The operating point left ``out`` at ground and the
25 nF electrode charged to -1.65 V, so no cathodic charge flowed. The bench
now ramps ``vret`` with ``vdd``.

7. Slow drift in the held output current
========================================

With ngspice's default trapezoidal integration the current of the ideal
source holding ``out`` drifted by about 3 % over 4 us after the DAC turned
on, so ``wake`` read 2.4 to 15.8 us. The same deck with gear integration
settles in 0.53 us, and every node voltage agreed between the two runs.
All benches now run with ``method=gear``.

8. Hot-carrier current in the cascode bias mirror
=================================================

The kit's 5 V PMOS model at L = 2 um draws a substrate current of several
percent of its drain current at 2 V and more across it, at the fast corner
and 70 C. The PMOS mirror that feeds the ``vcn`` diode (W=8 L=2) sat there.
It is now W=16 L=4.

9. Current overshoot when a phase is requested with enable
==========================================================

When ``en`` rises together with ``cath`` or ``anod``, the DAC turned on
about 300 ns later, while ``vcn`` was still rising from its sleep clamp.
The reference cascode was then off, ``iref`` lifted ``vbn`` to 1.3 V, and
the output reached 306 uA cathodic and 149 uA anodic for about 50 ns
(``wake`` bench with the output held, typical). The sequencer's Wake cycle
hid it from the whole channel.

Fix: the cascode bias senses ``vcn`` and ``vpc`` against copies of their
own diodes, and the driver steers the DAC to ``xn`` only once that sense
says ready. A first version took ``ready`` as it came, but ``vcn``
overshoots to 1.69 V (1.33 V final) on its way up, so ``ready`` rose early
and the peak was still 123 uA. ``ready`` now passes a 150 ns RC delay of
poly resistor and MIM. The largest output current of the ``wake`` bench is
105.7 uA at typical and 119.6 uA at fast, and it is the row
``wake_peak``.

10. Mirror ratio moves with the current level
=============================================

At code 1 (3.2 uA) the anodic charge of a 31-cycle pulse exceeded the
cathodic one by 5.8 % at trim code 8 (``balance`` bench, typical), against
0.2 % at code 31. The mirror's fixed part and its trim segments were of
different sizes (20/1, 9.4/1 and 1.7/2), so their threshold voltages
differed, and at 3 uA the mirror runs in weak inversion, where that
difference counts exponentially. The map was set at full scale only.

Fix: every current source of the mirror is one W=8 L=3.5 unit, and the
fractions are stacks of four units in series (note 15). The figure is now
0.055 % at typical, 0.083 % at slow and 0.051 % at fast (``balance``
bench, nominal, before the driver was merged).

11. One-cycle pulse unbalanced at the fast corner
=================================================

At code 31 and one 3.2 us cycle the net charge is 1.42 % of the phase at
the fast corner, against 0.09 % at typical (``balance`` bench, whole sign-off
run). At fast the anodic current reaches half scale 19 ns later after its
phase edge than the cathodic one does, because the output cascode's gate is
released through a deliberately slow 0.5/4 switch while the DAC ramps
through a poly resistor and MIM capacitor, and the two do not track over
the corners. The mirror ratio at trim code 8 is also 0.995 there.

Fix: once the driver held ``cmain`` closed until the filtered steering
lines were seen off (finding 15), the cathodic current ended on the
filter's RC tail, half of it 24 ns after ``cath`` fell against 3 ns at the
anodic end, and the figure went to 1.57 % at typical. The cathodic
equalisation delay now has 470 um of poly resistor against 400 um for the
anodic one, so both currents start and stop on matched delays, and the
output cascode's gate moves through the bit filter's poly resistor and MIM
(``balance`` bench; figures in the README).

12. Switch charge at the phase edges at code 1
==============================================

At code 1 the output current is 3.2 uA, and the edges of the first cut
stood out well above it: 36.5 uA where ``cmain`` opened at the cathodic
end and 37.5 uA where ``amain`` opened at the anodic end (``glitch`` bench,
fast). Both gates moved in about 0.5 ns, the PMOS half turned off first,
and it was twice as wide as the NMOS half (40 against 20 um), so its
overlap and channel charge reached the output uncancelled. At the
cathodic end the DAC was also still on when ``cmain`` opened (finding 15).

Fix: the main switches have equal 30/0.5 halves, whose charges are close
in size and of opposite sign near ``vret``, and the driver moves their
gates over several ns. The largest edge current at code 1 became 12.0 uA
at fast and 8.3 uA at typical, the cathodic start's equalisation through
the weak switch now being the largest (``glitch`` bench).

13. Spike when enable falls during a cathodic phase
===================================================

When ``en`` fell while the DAC still ran, the sleep clamps pulled ``vbn``
and ``vcn`` down under the running units, and their gate-drain overlaps
coupled 120.7 uA into the output (``wake`` bench, typical). A slower
``vcn`` clamp made it 167 uA.

Fix: the driver keeps the cascode bias awake (``awake``) until the DAC is
seen off at its filtered lines, and only then may the clamps close.

14. Wake bench time step
========================

With a 5 ns maximum step the DAC's turn-on read 124.0 uA at fast, against
117.1 uA with 1 ns and with 0.5 ns steps. The ``wake`` bench now runs with
1 ns steps, at about 1 min 45 s of CPU a corner. On the extracted core 2 ns
steps give the same peak within 0.1 % (121.72 against 121.70 uA, ``wake``
at fast), so the bench now runs with 2 ns steps.

15. Stack share moves with the current level
============================================

A series stack of four mirror units carries 0.87 of a quarter unit at
3.4 uA a unit but about 1.10 at 0.1 uA (DC sweep of unit candidates, L=3
to 4), because of body effect and short-channel effects. Any difference
in stack count between the input and the output then moves the mirror
ratio by about 0.2 % a stack between code 31 and code 1.

Fix: the input holds exactly the output's composition at trim code 8
(27 units and 9 stacks), so the ratio there is 1 at every current level.
L=3.5 keeps the stack share flat over the code-31 range of the corners and
centres the trim step between slow and fast.

16. Charge released at the anodic start
=======================================

While the output cascode is held off, the mirror's output node sits at
``vdd``. At the release its charge (about 0.7 pF over 0.6 V at fast) adds
to the output current, and with a faster ``vpco`` network the anodic peak
reached 124 uA at fast against the 125 uA limit.

Fix: ``vpc`` was raised (``xvpc`` L=1.2, its ready sense following), so
the node swings only 0.40 to 0.49 V, and the ``vpco`` resistor was kept
at 0.35 x 40 um. The peak was 122.0 uA at fast (``channel`` bench, before
the driver was merged).

17. RC ramps misread at the default tolerance
=============================================

The driver's equalisation delays are slow RC ramps sensed by gates. At
ngspice's default tolerance and a 100 ns maximum step their crossings
moved by up to 17 ns, so the one-cycle balance changed by 0.6 % with the
time step alone. The ``balance`` deck now runs at ``reltol=1e-4``, where
2 ns and 3 ns maximum steps agree.

18. Bias-ready dropped at the anodic start
==========================================

On the extracted core the one-cycle pulse at code 31 left 7.1 to 12.1 %
of net charge (``balance`` bench, every corner, first sign-off run with the
layout). The release of the output cascode kicks ``vpc`` through the
``vpco`` capacitor, the ``vpc`` ready sense fell for about 110 ns, and the
driver, which holds the DAC off until ``ready``, took the DAC off for
250 ns in the middle of the anodic start. The schematic's smaller node
capacitances had kept the kick under the sense's threshold.

Fix: ``ready`` is held once it is set, until the cascode bias goes back to
sleep. The figure on the extracted core became 0.36 % at typical and
0.25 % at slow (``balance`` bench).

19. DAC-off margin on the extracted core
========================================

The filtered steering lines gained 128 to 325 fF of wiring in the layout,
so the bit-4 filter's time constant nearly doubled, and at the slow corner
steering opened 0.9 ns before the last filtered line had fallen through
20 % of ``vdd`` (``order`` bench, own row ``dacoff_margin``).

Fix: the driver's delay behind the NOR5 sense has twice the resistor
(200 um). Both phases start about 15 ns later, so their charges move
together. The margin became 25.9 ns at slow on the extracted core
(``order`` bench).

20. Weak-switch edges kicked the main switch gates
==================================================

On the extracted core the code-1 edges reached 16.2 uA at the cathodic end
and 21.4 uA at the anodic end at fast, against 7.6 and 7.1 uA on the
schematic (``glitch`` bench). In the layout the weak switches' gate tracks
run beside the main switches' gate tracks, and the main gates are driven
through the slow inverters' poly resistors, so a weak gate switching in
about 1 ns lifted ``amain`` to 3.95 V and ``amainb`` to 0.47 V for a few
ns, and the main switch's overlaps passed that step to the output.

Fix: the weak switches' gates are driven through slow inverters too (40 um
of poly resistor). The largest edge current on the extracted core became
11.2 uA at fast and 8.2 uA at typical (``glitch`` bench).

21. Slow logic view taken hot
=============================

The sequencer's flow first had ``ss_100C_1v60`` as its slow view. OpenSTA
on the routed sequencer, with one view loaded at a time, gave 2556.09 ns
of setup slack with it and 2555.53 ns with ``ss_n40C_1v60``, because at
1.6 V the cells are slower cold. The flow therefore repaired, and the
``flow`` bench judged, setup at a view that is not the slowest.

Fix: ``SLOW_LIB_FILES`` and the ``flow`` bench's setup check use
``ss_n40C_1v60``. The fast view, ``ff_n40C_1v95``, was already the one
with the least hold slack (0.2868 ns against 0.3045 ns for
``ff_100C_1v95`` on the same layout).

22. Anodic current read before the mirror settled
=================================================

The first block run of the model stepped the cathodic phase down to code 1
and started the anodic phase there. Read 0.6 to 1.2 us after the phase
edge, the anodic current at code 1 was 1.45 % above the cathodic one,
against 0.11 % once settled (``dnl`` block run and a copy with 4 us
windows, typical). At 3 uA the mirror gate takes microseconds to come down
from ``vdd``.

Fix: the phase edge is taken at code 16, and each phase's first window is
2 us long and averaged over its last 0.8 us. A code step settles within
0.6 us to 0.03 % of its current (0.13 % at code 1, which is 0.0013 LSB).

23. DNL block run over its CPU budget
=====================================

The first ``dnl`` block run took 35 s of CPU at typical against the
bench's 20 s, 31 s of it in the transient. A command bench's ngspice also
starts without signoff's start-up file, and without ``ngbehavior=hsa`` the
kit's subcircuits took 8 to 18 s to expand instead of 3 s.

Fix: the model benches write the same start-up lines into their run
folder, and the ``dnl`` block run, which reads only settled averages,
loosens ``trtol`` to 40 and bypasses unchanged devices. A mismatch draw
took 10.4 s of CPU at typical, and its DNL moved by 0.002 LSB against
default settings.

24. CI over its 30-minute aim
=============================

With the model, the sequencer's benches and the flow added, ``.ci/run``
took 1908 s on a clean clone (commit f932424). The trim bench's 30 draws
took half of the sign-off's CPU, each draw running two ngspice processes
and five transients of 246 us. The planted faults run their corners one
after another, so the fault on the one-cycle balance bench, at a tight
tolerance, took 486 s alone.

Fix: the trim bench runs one ngspice session in pipe mode, hands the
measured currents to the trim procedure and then runs the pulses, so the
repeated measurement is gone. The measurement holds 20 us phases, the
trimmed pulse is not run again at trim code 8, and unchanged devices are
bypassed in the trim, balance and start-up benches. The code-1 pulse moved
from the balance bench into the edge-glitch bench, whose phases now take
250 ns steps at most, and the wake, compliance and sleep benches were
shortened. The charge figures moved by at most 0.02 % of the phase
charge, and the wake figures by under 0.2 %.
``.ci/run`` then took 1140 s (commit 383eb8a).

25. Edge repairs that moved the DAC and the trim map
=====================================================

A first attempt at the review's edge findings (steering at the ``en``
edges, node X after a long sleep, edge overshoot) changed the core and the
driver together: the mirror's output steering was filtered from ``arel``,
the DAC's dump path got its own cascodes, the DAC's steering moved under
the cascodes and a weak clamp was added. Its ``.ci/run`` on a clean clone
failed after 2341 s (commit c2708cf, not kept): at fast the model's block
run read a negative anodic current at code 1, so ``dnl`` could not be
computed, and at slow ``trim_map`` rose to 0.164 % against its 0.15 %
limit.

Fix: none yet. The attempt was dropped whole and its commits were not
kept, and the edge rows (``edge_overshoot``, the long-sleep glitch and the
equalisation delays that they need) stand in ``signoff/pending``. The
shorting path and the modes were then built on the unchanged core.

26. Supply-loss detector held by its keeper
===========================================

The first ``opastim_vccdsense`` had a keeper of W=0.42 L=4 and a sense
device of W=0.42 L=4. With ``vccd`` present the keeper, whose gate sits at
0 V, held ``raw`` high against the sense device, so ``lost`` never fell,
and the block drew 4.5 uA at typical (trip simulation of the block alone,
``vccd`` ramped up and down in 40 us).

Fix: the keeper is W=0.42 L=20 and the sense device W=0.42 L=2, against a
W=0.42 L=1 load. The detector then trips when ``vccd`` falls under about
1 V and clears again at 1.1 to 1.3 V rising. Note 30 replaced this
detector.

27. Interlock judged at too low a gate voltage
==============================================

The first ``vccd_loss`` bench took a switch half as open once its gate was
under 0.3 V (true gates) or within 0.3 V of ``vdd`` (complements). The
driver's own sense trips earlier, so ``shorting_interlock`` read -12.3 ns
at typical although the shorting path closed only after the driver had
seen the cathodic path open (``signoff sim`` of ``vccd_loss``, typical,
commit 09747ce). The same run first took over 3 minutes of CPU, because
the loss came 20 us into a 40 us run of three stages.

Fix: a half is taken as open once its gate is a threshold (at least 0.5 V)
past the nearest of its terminals, which stay within ``vret`` +-0.9 V, so
true gates under ``vret`` - 0.4 V and complements over ``vret`` + 0.4 V.
The margin is then 4.2 to 5.3 ns at the three corners and the planted
fault ``short_without_interlock`` reads -196 ns at slow (commit a2f1302).
The loss now comes at 8 us of a 16 us run. Note that ngspice's ``max()``
of two vectors returns a scalar, so the power-up bench takes its running
maximum point by point.

28. Anodic phase long outside cathodic-first order
==================================================

With the modes built, one pulse at code 31 and 1 cycle left 7.66 % of its
phase charge in anodic-first order at typical (7.05 % fast, 8.29 % slow),
the same with no gap and with a gap of 31 cycles, against 0.33 % in
cathodic-first order (``signoff sim`` of ``anodic_first`` at the three
corners, commit d633f34). A cathodic-first pulse with a gap of 31 cycles
gave 7.53 % at typical. Every anodic phase that does not follow a
cathodic phase directly carries about 22 pC, some 220 ns of full current,
too much. The anodic weak switch waits for the cathodic path to be seen
open, which after a cathodic phase takes until the DAC is seen off, and
the equalisation delays were set on that case alone.

Probe copies of the bench at typical placed the 220 ns at the anodic
start: after a cathodic phase the anodic current started 544 ns after its
clock edge, after Wake or a Gap 351 ns after it. The cathodic phase
started and ended alike in every order, and the anodic end moved by only
4 ns (7.8 ns after the edge where ``en`` fell with ``anod``, 11.6 to
12.0 ns on the cascode release alone).

First attempt: each main switch closed a fixed RC delay after its own
phase request (726 um cathodic and 700 um anodic, on 22 x 22 um MIM),
still only once its weak switch was closed, and ``en`` was held in the
driver until ``amain`` was seen open, with the DAC, steering and the
mirror's gate clamp waiting for it, so every anodic phase ended on the
cascode release. A one-cycle pulse then left 0.065 to 0.360 % at the three
corners in anodic-first order with gap 0 and 31, and ``balance_duration1``
read 0.013 to 0.290 % (``signoff sim`` of ``anodic_first`` and ``balance``,
nominal circuit, commit d2c3974). Its ``.ci/run`` on a clean clone failed
(commit 6a215a2): at fast, mismatch draw 4 of ``trim_map`` sank 110.8 uA
through the anodic request with no trim step in it, and draw 13 of the
``dnl`` block run read an anodic current of -3.5 uA at code 1. In draw 4
``cmain`` rose 400 ns into the anodic phase with ``cweak`` open and its
set gate idle: the closing anodic switches kicked the ``cmain`` gate net,
which sits behind the 75 um resistor of its slow edge, and the hold
``nand(cmain, bitson)`` took the kick as a closed switch and latched it,
because ``bitson`` stays high while the DAC runs into the mirror.

Fix: each hold latches on its switch's drive node (``cweakon``,
``cmainon``, ``aweakon``, ``amainon``) instead of the gate net, with the
first attempt's timing kept. Draw 4 then sources 110.4 uA, ``trim_map`` at
fast reads 0.094 % over its 10 draws and ``dnl`` at fast 0.134 LSB over 13
draws (``signoff sim`` at fast, commit 18dac42).

29. Trim map at its limit under new draws
=========================================

The first ``.ci/run`` with the shorting path and the supply-loss detector
read ``trim_map`` at 0.182 % at slow against its 0.15 % limit (3 sigma of
10 draws; commit 1368542), where the sign-off before read 0.145 %. The
nominal map error at slow did not move: 0.0633 % against 0.0630 % before
the change (``signoff sim`` of ``trim_map`` at slow without draws, commits
cb6a671 and 3fd4d3f). The draws use fixed seeds in netlist order, so the
devices added ahead of the mirror give every mirror device other draws,
and a 3-sigma estimate from 10 draws moves by about 25 % from one set of
draws to another. No single draw exceeded 0.137 %.

Fix: none yet. The row sits at its limit with this mirror. It stands in
``signoff/pending`` with its figure until the trim stacks match better,
which the compact core of the next step can give with larger units.

30. Supply-loss detector conducting with vccd low in its range
==============================================================

With the sleep current limit run at the fast corner with ``vccd`` at both
ends of its range, the ``sleep`` bench read 210.3 nA with ``vccd`` at
1.6 V against 100 nA, and 29.0 nA at 1.95 V (commit 1eb48fa). The detector
of note 26 compared ``vccd`` with ``vdd``. Its load had its gate at
``vccd`` and its source one PMOS threshold under ``vdd``, 2.73 V at fast,
so at ``vccd`` = 1.6 V it saw about 1.1 V of gate drive and conducted into
the sense device. ``vdd - vccd`` spans 1.35 to 2.0 V over the pin ranges,
and no threshold stack tells that window from a loss at every corner.
The locked fast corner sets ``vccd`` to 1.95 V, and the detector's idle
current had been read only at each corner's own ``vccd``.

Fix: ``opastim_vccdsense`` is a latch that compares ``vccd`` with
``vret``. An NMOS with its gate at ``vret`` and its source at ``vccd``
pulls the lost side down once ``vccd`` falls a threshold under ``vret``,
and an NMOS gated by ``vccd`` sets the ok side. Each state holds with no
current path. The ``sleep`` bench now also runs the stage in Short and at
trim codes 0, 8 and 15, and reads 11.4 to 12.2 nA at fast with ``vccd`` at
1.6 and 1.95 V. The ``vccdsense`` bench reads at most 1.2 nA for the
detector and its loads, a trip at 0.69 to 0.98 V and a clear at 1.05 to
1.22 V, at the three corners with ``vdd`` at 3.3 and 3.6 V (``signoff sim``
at each corner). The body of the ``vret`` device was tried at ``vccd``,
which raised the trip by about 0.15 V but let 6.1 nA through it at fast,
3.6 V and ``vccd`` = 1.6 V, so it stays at ``vss``.
