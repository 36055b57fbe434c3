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
       ``edge_peak`` (192.6 uA at typical). The planted fault
       ``main_with_weak`` (each main switch closed with its weak switch) is
       not caught by the whole-channel bench and is a listed miss. A fault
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
     - ``trim`` with 10 samples at every corner. A trim-map bench over all
       16 codes is later.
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
     - The drawn core will get its own configuration of kind analog.
     - Later, with the layout.
   * - 12
     - The output-resistance and DNL budgets were off by a factor.
     - minor
     - 25 MOhm per side, unit sigma at most 1.4 %.
     - Later, with the model's block runs.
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
the channel's model and is entered with it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
@@FINDINGS@@
