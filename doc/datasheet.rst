=================================================
opastim biphasic current-stimulator channel
=================================================

1. Description
==============

opastim is one biphasic current-stimulator channel for an intracortical
visual implant. It drives one microelectrode (modelled as 4 kOhm in series
with 25 nF) returned to ``vret``, which is held at half the supply. The
channel is a SKY130 hard macro on 5 V (g5v0d10v5) devices with a 1.8 V
sequencer.

In the cathodic phase a 5-bit binary-weighted NMOS current-steering DAC
sinks up to about 98 uA from the electrode. In the anodic phase a
wide-swing cascode PMOS mirror sources the same current back. Each phase
lasts 1 to 31 cycles of the 312.5 kHz clock (3.2 to 99.2 us). A 4-bit trim
of the mirror ratio, set in production from one measurement at code 31,
balances the two phase charges to within 1 %. Between pulses the channel
sleeps and draws only leakage.

Each output switch has a weak path in parallel (a small transmission gate
in series with a high-resistance poly resistor). The weak path closes
first, so the switch's inner node settles to the electrode voltage before
the main switch closes, and no charge-sharing step reaches the electrode.

The features are:

- 5-bit amplitude, about 3.16 uA a step at typical (98 uA full scale)
- 5-bit phase duration in clock cycles, cathodic first, then anodic
- charge balance within 1 % after trim, at code 31 and 31 cycles
- edge glitch under 12 uA at code 1, edge peak under 125 uA at code 31
- wake from enable within 2 us, sleep current about 10 nA at 70 C
- 4-bit production trim of the mirror ratio in steps of 0.75 %
- output compliance of ``vret`` +-0.9 V within 0.2 % of the current

2. Block diagram
================

The channel takes its reference current (3 LSB) from a beta-multiplier bias
that a later array shares between channels. The diagram shows the blocks
and the signals between them.

::

      vdd 3.3-3.6 V                                   vccd 1.6-1.95 V
          |                                               |
     +----+-----------+  iref 3 LSB   +-------------------+-------------------+
     | opastim_bias   |-------------->| opastim_stage                         |
     | beta multiplier|               |  opastim_lshift  (x8, vccd -> vdd)    |   out
     | and start-up   |               |  opastim_driver  (edge order, locks)  |---+
     +----------------+               |  opastim_cbias   (cascode bias, sleep)|   |
                                      |  opastim_core    (drawn: DAC, mirror, |  [4k]
     +----------------+  en cath anod |                   trim, switches)     |   |
     | opastim_seq    |-------------->|                                       | [25n]
     | SystemVerilog  |  code[4:0]    +---------------------------------------+   |
     +----------------+                     ^ trim[3:0] (vdd-level pins)        vret
      clk start amplitude[4:0] duration[4:0]

``opastim_seq`` latches the amplitude and duration and steps through the
pulse. ``opastim_lshift`` moves its outputs to the ``vdd`` domain and gives
a low output while ``vccd`` is absent. ``opastim_driver`` orders the
switch edges of both phases with interlocks. ``opastim_cbias`` takes
``iref`` when awake, makes the cascode biases and clamps every bias node in
sleep. ``opastim_core`` holds the DAC, the mirror with its trim and the
switches, and is the drawn part of the macro.

3. Pins
=======

The table lists the channel's pins. Logic pins switch at half of ``vccd``.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 60

   * - Pin
     - Direction
     - Level
     - Function
   * - ``vdd``
     - supply
     - 3.3 to 3.6 V
     - Analog supply of the bias and the stage
   * - ``vccd``
     - supply
     - 1.6 to 1.95 V
     - Logic supply of the sequencer and the shifters' inputs
   * - ``vss``
     - supply
     - 0 V
     - Ground
   * - ``out``
     - output
     - ``vret`` +-0.9 V
     - Electrode drive, sinks in the cathodic phase and sources in the
       anodic phase
   * - ``iref``
     - input
     - about 9.5 uA
     - Reference current from ``opastim_bias``, 3 LSB
   * - ``clk``
     - input
     - ``vccd``
     - 312.5 kHz clock, rising edge active
   * - ``rst_n``
     - input
     - ``vccd``
     - Asynchronous reset to sleep, active low
   * - ``start``
     - input
     - ``vccd``
     - Starts a pulse when sampled high in sleep
   * - ``amplitude[4:0]``
     - input
     - ``vccd``
     - DAC code of the pulse, latched on ``start``
   * - ``duration[4:0]``
     - input
     - ``vccd``
     - Cycles in each phase, latched on ``start``; zero is ignored
   * - ``busy``
     - output
     - ``vccd``
     - High while a pulse runs, from the wake cycle to the end of the
       anodic phase
   * - ``trim[3:0]``
     - input
     - ``vdd``
     - Mirror-ratio trim code, 8 nominal, held static

The return node ``vret`` is not a pin of the macro; the electrode returns
to it, and the bench holds it at ``vdd/2``.

4. Operation
============

The sequencer latches ``amplitude`` and ``duration`` on ``start`` and then
steps through four states. The table gives its outputs in each state.

.. list-table::
   :header-rows: 1
   :widths: 16 20 10 10 10 20

   * - State
     - Cycles
     - ``en``
     - ``cath``
     - ``anod``
     - ``code``
   * - Sleep
     - until ``start``
     - 0
     - 0
     - 0
     - 0
   * - Wake
     - 1
     - 1
     - 0
     - 0
     - amplitude
   * - Cathodic
     - duration
     - 1
     - 1
     - 0
     - amplitude
   * - Anodic
     - duration
     - 1
     - 0
     - 1
     - amplitude

A ``start`` while busy, or with a duration of zero, is ignored. The code
is held through both phases even when ``amplitude`` changes. Every output
comes from a flip-flop, so none glitches into the analog switches. The
timing diagram shows one pulse with a duration of 2.

::

    clk       _|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_
    start     _|^^^|___________________________
    en        _____|^^^^^^^^^^^^^^^^^^^^^|_____
    cath      _________|^^^^^^^|_______________
    anod      _________________|^^^^^^^|_______
    code      =====X===== amplitude =====X=====
    out (I)   ---------\_______/^^^^^^^\-------
                   wake  cathodic anodic  sleep

The wake cycle (3.2 us) covers the stage's wake-up, because the cascode
biases and the mirror settle within 2 us of ``en``. The edges inside the
stage are ordered by ``opastim_driver`` with its own delays, because the
clock is far too slow for them. At the cathodic start the DAC is seen off
at its filtered steering lines, steering opens, the weak switch closes and
then the main switch, and the DAC steers its units to the output. The
anodic start runs the DAC into the mirror with the output cascode held off,
closes the weak and then the main switch, and releases the cascode. A
phase's switches close only once the other phase's switches are seen open.

5. Electrical characteristics
=============================

The table gives every row of the specification and every own row of the
sign-off, with its limit and its worst figure over the corners and
mismatch draws. The corners are typical (tt, 3.3 V, 37 C), slow (ss,
3.3 V, 0 C, high resistors and capacitors) and fast (ff, 3.6 V, 70 C, low
resistors and capacitors), with ``vccd`` at 1.8, 1.6 and 1.95 V. Rows with
draws run 10 mismatch draws at each corner (20 for the DNL, 3 for the
power-up rows); their seeds are fixed.

The three figure columns come from three runs:

- Extracted: the sign-off run of ``.ci/run`` on a clean clone at commit
  383eb8a, where ``opastim_core`` is its extracted layout (capacitance
  only) and the other blocks are schematics.
- Schematic: ``signoff sim signoff/opastim.toml`` of every row's bench
  with ``--schematic`` at commit 9d522a0, on the schematics without wire
  loads. Its trim, balance, start-up and edge-glitch benches ran before
  the solver settings of commit 383eb8a, which move their figures by at
  most 0.02 % of the phase charge and 0.04 us of start-up.
- Model: the ``agreement`` and ``dnl`` benches of the extracted run, which
  run the Verilog-A model with the parameters of the same corner and draw.
  A row that the model does not cover has no entry there.

The last column names the corner, and the draw where there is one, of the
worst extracted figure.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 12 16

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Model
     - Worst at
   * - Cathodic phase charge, code 31, 31 cycles, at typical (``function_typical``)
     - 9.42 to 10.42 nC
     - 9.701 nC
     - 9.692 nC
     - 9.691 nC
     - typical
   * - The same at every corner (``function_corners``)
     - 7.94 to 11.90 nC
     - 8.593 to 10.835 nC
     - 8.584 to 10.825 nC
     - 8.583 to 10.824 nC
     - slow, fast
   * - Net charge after two pulses at trim code 8, share of one phase (stretch)
     - printed
     - 0.126 to 0.219 %
     - 0.106 to 0.199 %
     -
     - every corner
   * - Peak output current at any phase edge, code 31 (``edge_peak``)
     - at most 125 uA
     - 120.9 uA
     - 118.9 uA
     -
     - fast
   * - Net charge after trim, code 31, 31 cycles, 10 draws (``charge_balance``)
     - at most 1 %
     - 0.374 %
     - 0.377 %
     -
     - fast, draw 1
   * - Net charge at trim code 8, 10 draws (stretch)
     - printed
     - 0.043 to 0.759 %
     - 0.012 to 0.730 %
     - 0.030 to 0.073 % (nominal)
     - every corner
   * - From ``en`` to the code-31 current within 2 % (``wake_settling``)
     - at most 2 us
     - 0.884 us
     - 1.021 us
     -
     - slow
   * - Code-31 current change at ``vret`` +-0.9 V (``compliance``)
     - at most 3 %
     - 0.162 %
     - 0.162 %
     -
     - typical
   * - Sleep current of the stage, bias excluded, 3.6 V, 70 C (``sleep_current``)
     - at most 100 nA
     - 10.50 nA
     - 10.45 nA
     -
     - fast
   * - Supply current, code 31, anodic phase, bias included (``supply_current``)
     - at most 460 uA
     - 242.8 uA
     - 242.8 uA
     -
     - typical
   * - Bias start-up after 1 us and 1 ms supply ramps (``bias_startup``)
     - at most 20 us (5 us stretch)
     - 1.52 us
     - 1.55 us
     -
     - slow
   * - DNL over both phases, 20 draws (``dnl``)
     - at most 0.5 LSB (0.25 LSB stretch)
     - 0.108 LSB
     -
     - 0.137 LSB
     - slow, draw 18
   * - Model against transistors, code-31 phase charge (``model_agreement``)
     - at most 2 %
     - 0.068 %
     - 0.037 %
     -
     - typical
   * - Sequencer bench, failed checks (``sequencer_bench``)
     - 0
     - 0 (RTL)
     -
     -
     - no corner
   * - Sequencer outputs unknown after reset (``sequencer_reset``)
     - 0
     - 0 (RTL)
     -
     -
     - no corner
   * - Routing and DRC violations of the sequencer's flow (``flow_violations``)
     - 0
     - 0 (routed)
     -
     -
     - no corner
   * - Worst setup slack, 5 % derate (``flow_setup_slack``)
     - at least 0 ns
     - 2555.5 ns (routed)
     -
     -
     - ``ss_n40C_1v60``
   * - Worst hold slack, 5 % derate (``flow_hold_slack``)
     - at least 0 ns
     - 0.294 ns (routed)
     -
     -
     - ``ff_n40C_1v95``
   * - DAC seen off before steering opens (own row ``dacoff_margin``)
     - at least 0 ns
     - 44.3 ns
     - 26.0 ns
     -
     - slow
   * - Net charge, code 31, one cycle (own row ``balance_duration1``)
     - at most 1 %
     - 0.863 %
     - 0.435 %
     -
     - fast
   * - Peak output current, code 31, one cycle (own row ``duration1_peak``)
     - at most 125 uA
     - 120.1 uA
     - 117.8 uA
     -
     - fast
   * - Net charge, code 1, 31 cycles (own row ``balance_amplitude1``)
     - at most 1 %
     - 0.132 %
     - 0.246 %
     - 0.035 to 0.073 % (nominal)
     - slow
   * - Largest current within 1 us of a phase edge, code 1 (own row ``edge_glitch``)
     - at most 20 uA
     - 17.7 uA
     - 11.2 uA
     -
     - fast
   * - Trim map, each code's ratio to code 8 against the map, 10 draws (own row ``trim_map``)
     - at most 0.15 % at 3 sigma
     - 0.123 %
     - 0.145 %
     -
     - slow
   * - Net charge of a code-1 pulse at the code-31 trim, 10 draws (stretch)
     - printed
     - 0.070 to 0.984 %
     - 0.060 to 1.142 %
     -
     - every corner
   * - Output current with ``vccd`` absent for 50 us, 3 draws (own row)
     - at most 1 nA
     - 0.0016 nA
     - 0.0119 nA
     -
     - typical, draw 2
   * - Stage supply current with ``vccd`` absent, 3 draws (own row)
     - at most 100 nA
     - 9.99 nA
     - 10.08 nA
     -
     - fast, draw 1
   * - Largest current over the wake bench, at ``en`` falling with ``cath`` (own row ``wake_peak``)
     - at most 125 uA
     - 118.2 uA
     - 121.7 uA
     -
     - fast
   * - DNL of the nominal circuit (own row ``dnl_nominal``)
     - at most 0.5 LSB
     - 0.0023 LSB
     -
     - 0.0052 LSB
     - fast
   * - Sequencer bench on the flow's final netlist (own row ``flow_netlist``)
     - 0
     - 0 (netlist)
     -
     -
     - no corner
   * - Core alone, code-31 sink current at ``vret`` (core row ``core_sink``)
     - 83 to 115 uA
     - not run
     - 87.1 to 109.7 uA
     -
     - slow, fast
   * - Core alone, mirror ratio at code 31, trim code 8 (core row ``core_ratio``)
     - 0.99 to 1.01
     - not run
     - 1.0005 to 1.0010
     -
     - fast

The agreement bench also prints the model's anodic charge error against
the transistors at codes 1, 15 and 16, where the model interpolates the
mirror's ratio in the current: at most 0.113 % (code 1, slow), 0.031 %
(code 15, slow) and 0.022 % (code 16, fast). The core's own rows are met
but held open by the sign-off (section 8).

The sequencer rows are judged on the RTL in Icarus. The logic bench
compares every output twice a cycle with a behavioural model of the state
table, 23,170 checks over 2,313 cycles: every pairing of amplitudes and
durations 1, 2, 16 and 31, a start in each busy state, a zero duration, a
reset in each state, back-to-back pulses and 1,500 cycles of seeded random
stimulus. The reset test starts with every output unknown. The flow rows
come from the routed sequencer, 86 cells in a die of 60 by 60 um. Setup
is timed at the ``ss_n40C_1v60`` view and hold at the ``ff_n40C_1v95``
view, each with a 5 % derate. The flow's final netlist then passes the same logic bench on
the PDK's functional cell models.

The curves below come from the same extracted run. The two pulses of the
whole channel at typical show the phase currents and the electrode
voltage.

.. image:: opastim_channel_pulses.png
   :alt: Two pulses of the channel at typical

The DAC's transfer and DNL come from the model at the three corners, with
each of the 20 mismatch draws.

.. image:: opastim_dac_transfer.png
   :alt: DAC transfer and DNL from the model

The code-31 current moves with the output voltage as shown, in both
phases, at the three corners. The current falls faster beyond ``vret``
+-0.9 V, where the cascode pair leaves saturation.

.. image:: opastim_compliance.png
   :alt: Code-31 current against output voltage

Each trim code's mirror ratio to code 8 follows the designed map in every
draw.

.. image:: opastim_trim_map.png
   :alt: Trim map

6. Trim procedure
=================

The mirror ratio is set by the 4-bit ``trim`` code along the designed map
0.94 + 0.0075 code, so code 8 is the nominal ratio of 1 and one step moves
the anodic current by 0.75 %. The map spans ratios of 0.94 to 1.0525, so
the trim corrects an untrimmed anodic current from about 6 % high to 5 %
low.

In production the channel is held at code 31 with ``trim`` at 8 and the
output held at ``vret`` by the tester, and the two phase currents are
measured as settled averages. The procedure ``trim/trim.tcl`` reads them
from a file of two lines and prints the code whose map ratio brings the
anodic current nearest the cathodic one:

::

    i_cathodic = 9.8250e-05
    i_anodic   = 9.8305e-05

    tclsh trim/trim.tcl currents.txt

Both values are magnitudes in amperes. The procedure refuses a file with a
missing, repeated, unknown or non-positive value, and a pair that lies
outside the trim range, so a failed measurement never yields a code. The
code is then held on the ``trim`` pins. The residual after trim is at most
half a step (0.375 %) plus the map error of each code (own row
``trim_map``) and the edges of the pulse.

7. Layout
=========

The drawn part of the macro is ``opastim_core``, placed by the Magic Tcl
script ``layout/opastim_core.tcl`` from the PDK's device generators. It
is 259 by 745 um. The DAC's 34 units (3 reference, 31 switched) with
their cascodes form one common-centroid array, each bit's units placed
symmetrically about the centre with the reference units in the middle,
ringed by dummies. The mirror's 154 unit devices (input, fixed output and
trim composites) are interleaved in a second common-centroid array with
dummies, every unit in the same orientation. The switches, the bit-line
filters and the cascode-gate devices are placed around the arrays. The
core passes DRC in KLayout and Magic and LVS against its schematic, and
every row of the channel simulates its extracted netlist (capacitance
only).

.. image:: opastim_core_layout.png
   :alt: Layout of opastim_core

8. Open items
=============

These items of the design review and of the sign-off stay open. None of
them breaks a row of the specification.

- The drawn core's own configuration holds its two rows (the code-31 sink
  current and the mirror ratio at trim code 8) open, because its bench
  drives the core through the bias and the cascode bias, which stay
  schematics. Both are met with the extracted core and stand in the
  pending list.
- The anodic output resistance at code 31 is 6.6 to 8.3 MOhm (``agreement``
  block runs at the three corners), against the 25 MOhm a side that the
  balance budget assumed. The cathodic side has 25 to 30 MOhm. The
  compliance row is met with 0.16 %, but the compliance share of the
  balance budget is nearer 0.1 % than the 0.05 % assumed.
- At the start of each pulse, when ``en`` rises and before the cathodic
  phase, the output carries a spike of 13.8 uA at typical (``channel``
  bench). No row covers a current outside the phase edges.
- The thinnest margins on the extracted core are the edge peak and the
  wake peak at the fast corner and the trim map at the slow corner (see
  section 5).
- A record of 1000 pulses holding the electrode within +-50 mV waits for a
  shorting phase. Trim quantisation alone leaves up to 36 pC a pulse.
- The range crossings (slow at 70 C, fast at 3.3 V, typical with high and
  low passives) were run for the core and the wake bench only.
- The sequencer's flow extracts one SPEF with its nominal rules for both
  timing views, and its netlist ran the logic bench with unit-delay
  functional cell models, not with back-annotated delays.
