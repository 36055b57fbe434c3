======================================
opastim design review findings
======================================

1. Findings
===========

The channel's architecture was reviewed before design work, by reading and
arithmetic. The table below keeps each finding with its failing case, its
severity, the fix taken and the test or run that covers it. Rows 1 to 13
come from the first review, row 14 from a second one. A run named "later"
is not built yet and is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - A weak-inversion beta multiplier gives I ~ T/R. With ``res_high_po``
       code 31 spans 79 to 127 uA over the corners, which breaks the
       corner charge row and the 125 uA edge limit on the steady current.
     - critical
     - The bias resistor is an n-diffusion resistor, whose temperature
       coefficient cancels part of T. Full scale is 98.2 uA typical, 87.1
       uA slow and 109.6 uA fast.
     - ``bias`` bench at the three corners and at slow 70 C, fast 3.3 V and
       typical with high and low resistors, by hand outside CI. In CI:
       ``channel`` rows ``function_corners`` and ``edge_peak`` at every
       corner.
   * - 2
     - The two phases' drivers ran on their own. Steering could join
       ``out`` to the idle mirror gate before ``cmain`` opened, about
       250 uA.
     - major
     - One ``opastim_driver`` orders both phases. A phase's switches close
       only once the other phase's switches are seen open at their own gate
       nets.
     - ``channel`` ``edge_peak`` at every corner, and the gaps printed by
       the ``order`` block bench. The planted fault ``release_with_weak``
       (the anodic cascode released with the weak switch) fails
       ``edge_peak`` (192.6 uA at typical). The planted fault ``main_with_weak`` (each main switch closed with
       its weak switch) is not caught by the whole-channel bench at code 31
       and fails the code-1 row ``edge_glitch`` instead (finding 16). A fault
       that only removed the interlock left the peak at 112.7 uA in a
       stage run at fast, because the cathodic switches open within 2 ns,
       so it is not planted.
   * - 3
     - The anodic order closed ``amain`` before steering, so the idle
       mirror gate turned the output PMOS hard on, about 1 pC.
     - major
     - Steering joins ``xn`` to the mirror input outside the cathodic phase
       and moves only with both output paths open and the DAC off.
     - ``channel`` ``edge_peak`` at slow and fast.
   * - 4
     - Rows with a lone maximum pass a negative figure, so a signed
       imbalance or a signed peak can pass wrongly.
     - major
     - Every compared figure is printed as a magnitude: balance,
       compliance, residual and the output current's peak.
     - Tcl tests of the trim bench's measurements with unequal charges in
       both orders (``tests/test_measure.tcl``). The deck figures take
       ``abs`` in ngspice, which has no Tcl test.
   * - 5
     - A lone NMOS cathodic switch is off at ``out`` = 2.55 V at slow, and a
       lone PMOS anodic switch is off at 0.75 V.
     - major
     - Main and weak switches are transmission gates.
     - ``compliance`` at both phases and both offsets at every corner.
       Slow at 70 C is still to be run by hand.
   * - 6
     - The trim procedure assumes the nominal map, and segments scaled by
       area miss it.
     - major
     - Segments are copies of one device, with their size and the fixed
       part set by block runs of the map at the three corners (see the
       failure notes). Step 0.0070 to 0.0074 against 0.0075.
     - ``trim`` with 10 samples at every corner. The segments were
       replaced by composites of the mirror's unit device (findings 17 and
       24), and own row ``trim_map`` judges all 16 codes.
   * - 7
     - A start-up that fails on the 1 ms ramp leaves picoamps as the final
       value, so the settling figure reads 0 and passes.
     - major
     - ``startup`` measures the bias core's own branch, keeps the stage
       awake and prints 1000 us unless each final current is within 30 % of
       its nominal.
     - Planted fault ``no_startup`` must fail ``bias_startup`` at every
       corner.
   * - 8
     - With ``vdd`` up and ``vccd`` at zero, cross-coupled shifters settle by
       mismatch and can assert ``en`` and the code.
     - major
     - Shifters hold a low output while ``vccd`` is absent, and every switch
       and bit enable is gated by ``en`` in the ``vdd`` domain.
     - ``powerup`` bench: the whole stage with ``vdd`` up and ``vccd`` held
       at zero for 50 us, three mismatch samples at every corner, own rows
       ``powerup_output`` (under 1 nA) and ``powerup_supply`` (under
       100 nA). The shifters alone also have the block bench
       ``lshift_powerup``.
   * - 9
     - A 10 uA reference against a 3.226 uA unit needs a 3.1-unit diode.
     - minor
     - ``iref`` is exactly 3 LSB into a 3-unit diode.
     - ``channel`` ``function_typical``.
   * - 10
     - The serial wake sum at slow left no margin to 2 us.
     - minor
     - The edge order starts at ``en`` in parallel with the bias nodes.
     - ``wake`` at every corner, both phases.
   * - 11
     - A configuration of kind models alone gives a drawn core no DRC or
       LVS.
     - minor
     - The drawn core has its own configuration of kind analog.
     - ``signoff run`` of ``signoff/opastim_core.toml``: DRC (KLayout and
       Magic), LVS and extraction pass, and the layout fault fails LVS.
   * - 12
     - The output-resistance and DNL budgets were off by a factor.
     - minor
     - 25 MOhm per side, unit sigma at most 1.4 %.
     - The ``agreement`` block run (code 31, output at ``vret`` +-0.9 V,
       nominal circuit) gives 25.0, 28.5 and 30.3 MOhm on the cathodic side
       at typical, slow and fast, and 7.1, 8.3 and 6.6 MOhm on the anodic
       side, under the 25 MOhm budget. ``dnl`` with 20 draws at every corner:
       at most 0.137 LSB (slow).
   * - 13
     - The trim bench's 30 runs are the longest part of CI, and a fault on
       ``charge_balance`` would double them.
     - minor
     - No planted fault reruns the trim bench.
     - CI prints its wall time at each run.
   * - 14
     - Sleep clamps the mirror gate to ``vdd`` and ``dacon`` came last, so
       the DAC had to charge the gate after ``amain`` closed, a fixed charge
       lost from every anodic phase (half of it at amplitude 1 and
       duration 1).
     - major
     - The DAC runs into the mirror whenever the channel is awake and idle,
       and at the anodic start, with the anodic output cascode held off by
       ``arel``. The cascode is released last and held off first.
     - ``balance`` bench, own rows ``balance_amplitude1`` and
       ``balance_duration1`` at every corner. Both miss their 1 % limit
       and stand on the pending list, for causes other than the gate
       charge (see the failure notes).

2. Findings on the first cut
============================

The first transistor-level cut was read as a netlist and run, and the plan
for the drawn core was read against it. Rows 15 to 21 come from the first
cut, rows 22 to 25 from the plan for the drawn core. Finding 26 belongs to
the channel's model, and its figures, like those of the model's block runs
in row 12, come from ``signoff sim`` of the ``agreement`` and ``dnl``
benches at every corner on the extracted core. Figures "on the schematic"
come from one ``signoff sim`` of every row bench at every corner, run on
the schematic with estimated wire loads before the core's layout key was
set. Figures "on the extracted core" come from the sign-off run of
``.ci/run`` named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 15
     - The driver saw the DAC off at the bit nets ahead of their 93 kOhm, 0.29
       pF filters, so at the cathodic start steering opened and ``cweak``
       closed while the filtered lines still held the units on (about 21 uA for
       40 ns), and at the cathodic end ``cmain`` opened with the unit still
       sinking.
     - major
     - The core brings the filtered lines ``s0`` to ``s4`` out to the driver,
       which judges the DAC off through a low-threshold NOR5 and an RC delay of
       poly resistor and MIM.
     - ``order`` bench, own row ``dacoff_margin`` (time from the last filtered
       line through 20 % of vdd to steering opening): 20.8 ns (slow) to 24.4 ns on the
       schematic, 26.0 ns (slow) to 37.1 ns on the extracted core once the
       delay had been doubled for the layout's filter loads (failure note 19).
       Row ``edge_glitch``.
   * - 16
     - No row showed the glitch technique: the fault that closes each main
       switch with its weak switch left ``edge_peak`` at 88 to 111 uA.
     - major
     - Own row ``edge_glitch``: the largest output current within 1 us of any
       phase edge at code 1 and 31 cycles, into the electrode, at most 20 uA at
       every corner (``glitch`` bench).
     - ``edge_glitch``: 7.1, 5.8 and 10.6 uA at typical, slow and fast on
       the schematic, at most 11.2 uA (fast) on the extracted core. The planted fault ``main_with_weak``
       fails it: 25.2 uA at fast on the extracted core (sign-off run).
   * - 17
     - The mirror mixed 20/1, 9.4/1 and 1.7/2 devices, so its ratio moved with
       the current: code 1 with 31 cycles left 4.3 to 8.2 % of net charge.
     - major
     - Every current source of the mirror is one W=8 L=3.5 unit. Fractions are
       stacks of four units in series, and the input holds exactly the output's
       composition at trim code 8 (27 units and 9 stacks), so that ratio stays
       1 at every level. 154 units in all, drawn as one array.
     - Own row ``balance_amplitude1``: 0.063, 0.111 and 0.051 % at
       typical, slow and fast on the schematic, at most 0.241 % (slow) on the
       extracted core. Own row ``trim_map``.
   * - 18
     - One 3.2 us cycle at code 31 left 1.42 % at fast, because the cathodic
       current rose with the DAC's poly and MIM filter and the anodic one with
       a 0.5/4 cascode-gate switch.
     - minor
     - The output cascode's gate ``vpco`` moves through res_high_po (0.35 x 40)
       and a 12 x 12 MIM to ``vpc``, the bit filter's kinds of element, and the
       cathodic equalisation delay is lengthened to match the filter's tail.
     - Own row ``balance_duration1``: 0.71, 0.64 and 0.72 % at
       typical, slow and fast on the schematic, at most 0.437 % (fast) on the
       extracted core.
   * - 19
     - A phase requested together with ``en`` overshot to 306 uA cathodic and
       149 uA anodic while ``vcn`` rose.
     - major
     - The cascode bias senses ``vcn`` and ``vpc`` against copies of their
       diodes, ``ready`` passes a 150 ns RC delay, and the DAC steers to ``xn``
       only after it. The bias stays awake until the DAC is seen off.
     - Own row ``wake_peak``: 104.6, 93.9 and 116.7 uA at
       typical, slow and fast on the schematic, at most 121.7 uA (fast) on the
       extracted core. ``wake_settling`` at most 0.89 us on the schematic and
       1.02 us on the extracted core (slow).
   * - 20
     - The main transmission gates opened in under 1 ns with unequal halves
       (NMOS 20/0.5, PMOS 40/0.5), 36 to 38 uA at code 1 and fast.
     - minor
     - Equal 30/0.5 halves, whose charges nearly cancel near ``vret``, and
       gates driven through poly resistors over 5.6 to 10.3 ns (10 to 90 %),
       each switch sensed open or closed on both gates.
     - ``edge_glitch`` (see 16); gate edge times printed by ``order``.
   * - 21
     - The driver was 301 lines of single transistors, and a planted fault
       patched anonymous devices.
     - minor
     - ``opastim_gates`` holds the 5 V inverter, NAND, NOR, the low-threshold
       NOR5, a slow inverter and an RC delay, and the driver is written as
       those gates.
     - Read. The planted faults ``main_with_weak`` and ``release_with_weak``
       patch gate lines.
   * - 22
     - At code 1 node X idles near the mirror gate, so the weak switch alone
       passes current at the cathodic start; a glitch limit set without a run
       could fail with no fault planted.
     - major
     - The limit is 20 uA, between the weak switch's own equalisation (10.4 uA
       on the first cut at fast) and the fault's 37.3 uA, and the switch repair
       (20) brought the other edges under it.
     - ``edge_glitch`` at every corner, ``main_with_weak`` failing it (see 16).
   * - 23
     - ``balance_amplitude1`` runs nominal at trim code 8, so it sees only the
       systematic part; the mirror's threshold mismatch in weak inversion
       leaves about 1.7 % sigma at code 1 after a code-31 trim.
     - major
     - The trim bench runs one code-1 pulse of 31 cycles at the trim code found
       and prints its net charge as a stretch row for the datasheet.
     - Stretch row ``trimmed_amplitude1``: 0.004 to 0.999 % over 30 draws on
       the schematic, 0.038 to 1.128 % on the extracted core.
   * - 24
     - Codes 7 and 8 differ in all four bits; with 27 um2 of bit-3 segments the
       map error at that carry was about 0.57 % at 3 sigma, and the worst of 10
       draws shows only about 2 sigma.
     - major
     - The trim composites are 4 to 32 series units of 28 um2 each, sized for
       the map at 3 sigma, and the row is judged with ``statistic = "3sigma"``.
     - Own row ``trim_map`` (``trim_map`` bench, one run a draw, all 16 codes
       stepped in one transient): at most 0.108 % at 3 sigma of 10 draws, at slow, on the
       schematic, and 0.145 % on the extracted core, close to the limit.
   * - 25
     - CI would run past 30 minutes with the extracted core under all trim
       runs, a trim map of one transient per code and draw, and a fault on a
       sampled row.
     - major
     - A CPU budget for every bench, the trim map from one run a draw, no fault
       aimed at a row with samples.
     - CI wall time printed by ``.ci/run`` and recorded in the README:
       1528 s on 8 cores with the extracted core, 1908 s once the model,
       the sequencer's benches and the flow were added, and 1140 s after
       the trim bench ran as one ngspice session with bypassed devices
       (failure note 24).
   * - 26
     - A model that adds bits measured one at a time misses the anodic phase
       under mismatch, because the mirror's ratio moves with its total
       current, and the code-31 agreement cannot see it.
     - major
     - The model's anodic current is the bit sum times the mirror ratio at
       trim code 8, measured in each draw's block run at codes 1, 2, 4, 8, 16
       and 31 and interpolated in the logarithm of the current, times the
       trim code's ratio at code 31.
     - ``agreement`` prints the model's anodic charge error at codes 1, 15
       and 16 (31 cycles, electrode load, nominal circuit): at most 0.113 %
       (code 1, slow), 0.031 % (code 15, slow) and 0.022 % (code 16, fast).
       ``dnl`` row with 20 draws at every corner.

3. Range crossings
==================

The specification's ranges also allow a slow process when hot, a fast one
at the low supply, and passives at either end against typical transistors.
``make crossings`` runs the shortest bench of the core with its cascode
bias (``core``: code-31 sink current and the mirror ratio at trim code 8,
output held at ``vret``) and of the stage (``wake``) there, outside CI, on
the extracted core at commit da4b0a3. The passive cases rerun signoff's
typical deck with the kit's high or low resistor and capacitor parameter
files in place of the nominal ones. The table lists what that run printed.

.. list-table::
   :header-rows: 1

   * - Case
     - Core sink (uA)
     - Core ratio
     - Wake settling (us)
     - Wake peak (uA)
   * - slow, 70 C
     - 98.2
     - 1.0005
     - 0.99
     - 105.2
   * - fast, 3.3 V
     - 109.7
     - 1.0007
     - 0.74
     - 119.6
   * - typical, high passives
     - 89.5
     - 1.0006
     - 0.99
     - 98.1
   * - typical, low passives
     - 109.0
     - 1.0005
     - 0.76
     - 118.3

Every figure meets its row's limit (83 to 115 uA and 0.99 to 1.01 for the
core, 2 us and 125 uA for ``wake``), so no case was added as a row. The
bias, the shifters and the driver were run at the same crossings with the
first cut. The other benches were not run at the crossings.

4. Findings on the drawn core, the model and the logic
=======================================================

The third review read the landed design and ran it, and then read the plan
for modes, the drawn stage and the tile. Rows 27 to 42 come from the first
reading, rows 43 to 47 from the plan. Row 48 came later, when the sleep
current limit was run with ``vccd`` at both ends of its range. Figures name the ``signoff sim`` run
that made them, one bench at the named corners on the extracted core,
unless the row says otherwise. A row whose fix is not built says so, and
its figure stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 27
     - Steering opened as soon as ``en`` fell while the filtered bit lines
       still held the DAC on, and closed in about 1 ns at the next ``en``
       onto the clamped mirror gate: 13.8 uA at ``en`` rising (typical).
     - major
     - Not built. The first attempt (failure note 25) moved the DAC and
       the trim map and was dropped. The edge-glitch windows now include
       ``en`` rising and falling, where the spike is under the 20 uA row.
     - ``glitch`` and ``glitch_anodic`` benches, row ``edge_glitch`` and
       ``edge_glitch_anodic`` at every corner; the steering repair is
       listed in ``signoff/pending``.
   * - 28
     - ``xp`` (and ``xn``) float through sleep; after a long sleep the
       anodic start reached 23.2 uA at fast.
     - major
     - Not built; listed in ``signoff/pending``. ``xn`` and ``xp`` are now
       labelled in the core's layout, so a bench can set them.
     - Pending: ``glitch`` from the long-sleep state.
   * - 29
     - ``order`` measured edges from the supply ramp.
     - major
     - Every edge measurement of ``order`` is windowed after the supply
       ramp, through the shared include ``measure/crossing.inc``.
     - ``order`` at the three corners (bench branch, commit ae77f8c):
       ``eq_cath`` 348.1 ns typical and 406.3 ns slow where it had read
       4052 ns and 5.4 ns from the ramp, ``gap_dacon`` 5.67 ns slow where it
       had read 4093 ns; the other 23 figures unchanged, and every figure
       recomputed from the saved waveforms at slow within 0.001 ns.
   * - 30
     - During a 1 us supply ramp the driver's outputs followed ``vdd``
       before its logic settled, and both cathodic switches closed
       briefly (0.2 pC at slow).
     - minor
     - The logic-supply detector holds ``en`` and the phases low while
       ``vccd`` is absent, and requests shorting. The power-up arm that
       holds the switch gates open from the start of the ramp is not
       built.
     - ``powerup_ramp`` bench: own row ``powerup_charge`` (charge from
       t = 0 over a 1 us and a 1 ms ramp, at most 1 pC) and the stretch
       row ``powerup_gate_drive``, 0.94 V at typical (commit 09747ce), over
       the devices' threshold; the arm is listed in ``signoff/pending``.
   * - 31
     - ``edge_glitch`` caught ``main_with_weak`` at fast only.
     - major
     - Own row ``equalisation``: the voltage across each main switch as
       it closes, ``xn`` and ``xp`` against ``out``, at every corner. The
       fault ``main_with_weak`` is aimed at it.
     - ``glitch`` at the three corners in ``.ci/run`` on a clean clone at
       commit 1b65d28: 10.2 mV typical, 10.1 mV slow, 11.4 mV fast against
       50 mV. With ``main_with_weak`` it reads 443 to 585 mV at every
       corner in that run's fault runs.
   * - 32
     - ``charge_balance`` passed without the trim.
     - major
     - The trim bench fails unless the trimmed pulse's anodic charge
       moved by the map's ratio of the chosen code to code 8, within
       0.1 % (``trim::verify``).
     - ``trim`` at every corner and draw; at typical over 10 draws the
       largest error was 0.040 % (draw 7, code 7, commit ae77f8c).
       ``tests/test_trim.tcl``.
   * - 33
     - The decks' own measurements had no tests.
     - major
     - The measurements that pick a worst, a window or a time live once
       in ``benches/measure/`` and are shared by the benches and unit
       decks of known waveforms, with the worst first and last and an
       event that never comes, which must fail. The benches' figures at
       typical were unchanged in every printed digit.
     - ``make unit`` (``tests/test_decks.tcl``).
   * - 34
     - ``wake_settling`` took the final current too early, and
       ``wake_peak`` was set by ``en`` falling.
     - minor
     - The final current is the mean of the last 5 us of a 31-cycle
       phase, and the ``wake_peak`` row names its event, ``en`` falling
       with ``cath``.
     - ``wake`` at the three corners (commit d0b1228): settling 0.878 us
       typical, 1.031 us slow, 0.731 us fast; peak 121.6 uA at fast.
   * - 35
     - Both phase starts overshoot 7 to 9 % of the flat current.
     - major
     - Not built; listed in ``signoff/pending`` with today's figures (the
       first attempt, failure note 25, was dropped).
     - Pending row ``edge_overshoot``.
   * - 36
     - The schematic blocks carried no estimated wire loads.
     - minor
     - ``opastim_stage.sp`` puts 5 to 20 fF on each net between blocks
       (about 0.1 fF/um over 50 to 200 um). ``dacoff_margin`` read 25.4 ns
       at slow with them (commit 13159f8).
     - Every row at every corner.
   * - 37
     - The trim step is 0.93 % at code 1 against 0.75 % at code 31.
     - minor
     - The datasheet's trim section states it.
     - Stretch row ``trimmed_amplitude1``.
   * - 38
     - A supply dip was never tried.
     - major
     - The ``startup`` bench dips ``vdd`` to 2.0 V for 10 us once the
       bias has settled. In that dip the bias core's current fell to
       61.6 % at slow and the bias did not stop, so the start-up did not
       have to re-arm.
     - Own row ``bias_dip`` (back within 2 % of its final current within
       20 us of the dip's end): 0.111 us typical, 0.101 us slow, 0.066 us
       fast (commit ae77f8c).
   * - 39
     - The datasheet called every part of the layout symmetric.
     - minor
     - The datasheet's layout section states what is and is not
       symmetric.
     - Read.
   * - 40
     - Stale ``vpco`` sizes and a leftover ``=======`` line in the failure
       notes.
     - minor
     - Corrected.
     - Read.
   * - 41
     - The results were typed by hand and had drifted.
     - major
     - ``doc/results.py`` writes the datasheet's results tables and the
       README's short table from a sign-off run's ``spec/values.csv``,
       naming the run.
     - ``make datasheet`` in ``.ci/run``; ``tests/test_results.py``.
   * - 42
     - The core is 0.193 mm2 and mostly empty.
     - major
     - Later: the compact stage is the next step of the plan.
     - Later.
   * - 43
     - In anodic-first order or with a gap the anodic current ends on
       the cascode release alone.
     - major
     - Each main switch closes a fixed delay after its own phase request,
       and ``en``, the DAC and the mirror's gate clamp are held in the
       driver until ``amain`` is seen open, so every anodic phase ends on
       the cascode release. Each switch's hold latches on its drive node,
       which a kick on the gate net cannot set (failure note 28).
     - ``anodic_first`` bench, own rows ``balance_anodic_gap0`` and
       ``balance_anodic_gap31`` at every corner (``.ci/run`` in the
       README); the first cut read 7.1 to 8.4 %.
   * - 44
     - Without shorting, a first Short from the compliance edge would
       drive 200 uA.
     - major
     - The shorting path has a generic poly resistor of 1 x 80 um in
       series with its transmission gate.
     - ``shorting`` bench: own rows ``shorting_onset`` (101 to 116 uA)
       and ``shorting_resistance_high`` and ``_low`` (3.78 to 4.92 kOhm),
       three corners, commit 09747ce.
   * - 45
     - A loss of ``vccd`` during a phase left the DAC running.
     - critical
     - ``opastim_vccdsense`` in the ``vdd`` domain forces ``en`` and the
       phases low under about 1 V and requests shorting; the sequencer
       leaves reset into Short when ``short_en`` is high.
     - ``vccd_loss`` bench: own rows ``vccd_loss_stop`` (0.17 to 0.35 us)
       and ``shorting_interlock``, stretch row ``vccd_loss_charge`` (4.8 to
       18.3 pC), three corners, commit a2f1302; ``logic`` and ``reset``
       benches.
   * - 46
     - Neighbours on a shared bias can move a phase charge.
     - major
     - Later: the tile and the shared bias are the plan's third step.
     - Later.
   * - 47
     - The core's cells alone fill the area budget.
     - major
     - Later, with the compact stage.
     - Later.
   * - 48
     - At fast with ``vccd`` at 1.6 V the detector's load conducts: 210 nA
       asleep.
     - major
     - The detector compares ``vccd`` with ``vret`` in a latch (failure
       note 30).
     - ``sleep_current`` at both ends of ``vccd``; ``vccdsense`` rows.
