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
lasts 1 to 31 cycles of the 312.5 kHz clock (3.2 to 99.2 us), either
phase can come first, and an interphase gap of up to 31 cycles can be
set between them. A 4-bit trim of the mirror ratio, set in production
from one measurement at code 31, balances the two phase charges to within
1 %. Between pulses the channel sleeps and draws only leakage, and it can
short the electrode to ``vret`` until the next pulse.

Each output switch has a weak path in parallel (a small transmission gate
in series with a high-resistance poly resistor). The weak path closes
first, so the switch's inner node settles to the electrode voltage before
the main switch closes, and no charge-sharing step reaches the electrode.
A detector in the ``vdd`` domain stops any phase and shorts the electrode
when the logic supply is lost.

The features are:

- 5-bit amplitude, about 3.16 uA a step at typical (98 uA full scale)
- 5-bit phase duration and 5-bit interphase gap in clock cycles, either
  phase first
- shorting of the electrode to ``vret`` after a pulse, through about
  4 kOhm
- charge balance within 1 % after trim, at code 31 and 31 cycles
- edge glitch at most 20 uA at code 1, except the first edge after a long
  sleep (section 8), edge peak at most 125 uA at code 31
- wake from enable within 2 us, sleep current at most 100 nA at 70 C
- 4-bit production trim of the mirror ratio in steps of 0.75 % at code 31
- output compliance of ``vret`` +-0.9 V within 3 % of the current
- phases stopped and the electrode shorted within 2 us of a loss of
  ``vccd``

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
     | beta multiplier|               |  opastim_lshift  (x9, vccd -> vdd)    |   out
     | and start-up   |               |  opastim_vccdsense (vccd loss)        |---+
     +----------------+               |  opastim_driver  (edge order, locks)  |   |
                                      |  opastim_cbias   (cascode bias, sleep)|  [4k]
     +----------------+  en cath anod |  opastim_core    (drawn: DAC, mirror, |   |
     | opastim_seq    |-------------->|                   trim, switches,     | [25n]
     | SystemVerilog  |  short        |                   shorting path)      |   |
     +----------------+  code[4:0]    +---------------------------------------+   |
      clk start amplitude[4:0]              ^ trim[3:0] (vdd-level)    vret ------+
      duration[4:0] gap[4:0]
      anodic_first short_en

``opastim_seq`` latches the pulse settings and steps through the pulse.
``opastim_lshift`` moves its outputs to the ``vdd`` domain and gives a low
output while ``vccd`` is absent. ``opastim_vccdsense`` compares ``vccd``
with ``vret`` from the ``vdd`` domain. ``opastim_driver`` orders the switch
edges of both phases and of the shorting path with interlocks. ``opastim_cbias`` takes
``iref`` when awake, makes the cascode biases and clamps every bias node in
sleep. ``opastim_core`` holds the DAC, the mirror with its trim, the output
switches and the shorting path, and is the drawn part of the macro.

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
     - Asynchronous reset, active low; at the first clock edge after its
       release the sequencer enters Short if ``short_en`` is high there,
       Sleep otherwise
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
   * - ``gap[4:0]``
     - input
     - ``vccd``
     - Interphase gap in cycles, 0 to 31 (0 to 99.2 us), latched on
       ``start``
   * - ``anodic_first``
     - input
     - ``vccd``
     - The anodic phase comes first, latched on ``start``
   * - ``short_en``
     - input
     - ``vccd``
     - Short the electrode to ``vret`` after the second phase, latched on
       ``start``
   * - ``busy``
     - output
     - ``vccd``
     - High while a pulse runs, from the wake cycle to the end of the
       second phase
   * - ``trim[3:0]``
     - input
     - ``vdd``
     - Mirror-ratio trim code, 8 nominal, held static
   * - ``vret``
     - input
     - ``vdd/2``
     - Electrode return, held at half the supply outside the macro, the
       far end of the shorting path and the supply-loss detector's
       reference

The sequencer drives the stage through the signals in the next table. They
are ``vccd``-level outputs of flip-flops.

.. list-table::
   :header-rows: 1
   :widths: 16 74

   * - Signal
     - Function
   * - ``en``
     - Wakes the stage: cascode biases on, ``iref`` taken
   * - ``cath``
     - Cathodic phase, the DAC sinks from ``out``
   * - ``anod``
     - Anodic phase, the mirror sources into ``out``
   * - ``code[4:0]``
     - DAC code, the latched amplitude
   * - ``short``
     - Closes the shorting path once both output paths are seen open

4. Operation
============

4.1 Pulse
---------

The sequencer latches ``amplitude``, ``duration``, ``gap``,
``anodic_first`` and ``short_en`` on ``start`` and then steps through the
states in the table. The first phase is cathodic unless ``anodic_first``
is set, and the second phase is the other one. The Gap state is skipped
when ``gap`` is 0, and the pulse ends in Short when ``short_en`` is set,
in Sleep otherwise.

.. list-table::
   :header-rows: 1
   :widths: 16 20 8 14 14 8 20

   * - State
     - Cycles
     - ``en``
     - ``cath``
     - ``anod``
     - ``short``
     - ``code``
   * - Sleep
     - until ``start``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Wake
     - 1
     - 1
     - 0
     - 0
     - 0
     - amplitude
   * - First phase
     - duration
     - 1
     - 1 (cathodic first)
     - 1 (anodic first)
     - 0
     - amplitude
   * - Gap
     - gap, none at 0
     - 1
     - 0
     - 0
     - 0
     - amplitude
   * - Second phase
     - duration
     - 1
     - 1 (anodic first)
     - 1 (cathodic first)
     - 0
     - amplitude
   * - Short
     - until ``start``
     - 0
     - 0
     - 0
     - 1
     - 0

A ``start`` while ``busy`` is high, or with a duration of zero, is
ignored. The settings are held through the pulse even when the inputs
change. Every output comes from a flip-flop, so none glitches into the
analog switches. In the Gap state both output paths are open and the DAC
runs into the mirror, as it does in the wake cycle. In Short ``en`` is
low, so the stage sleeps, and only the shorting path is closed. ``busy``
falls when Short begins, so a new ``start`` is taken at once. Its wake
cycle opens the shorting path first, and the stage's phases wait until
the path is seen open.

The timing diagram shows a cathodic-first pulse with a duration of 2, a
gap of 2 and ``short_en`` set, followed by the next ``start``.

::

    clk       _|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_
    start     _|^^^|_______________________________|^^^|_______
    busy      _____|^^^^^^^^^^^^^^^^^^^^^^^^^^^|_______|^^^^^^^
    en        _____|^^^^^^^^^^^^^^^^^^^^^^^^^^^|_______|^^^^^^^
    cath      _________|^^^^^^^|_______________________________
    anod      _________________________|^^^^^^^|_______________
    short     _________________________________|^^^^^^^|_______
    code      =====X======= amplitude =========X== 0 ==X=======
    out (I)   ---------\_______/-------/^^^^^^^\---------------
                  wake cathodic  gap    anodic   short  wake

The wake cycle (3.2 us) covers the stage's wake-up, because the cascode
biases and the mirror settle within 2 us of ``en``. The edges inside the
stage are ordered by ``opastim_driver`` with its own delays, because the
clock is far too slow for them. At the cathodic start the DAC is seen off
at its filtered steering lines, steering opens, the weak switch closes and
then the main switch, and the DAC steers its units to the output. The
anodic start runs the DAC into the mirror with the output cascode held off,
closes the weak and then the main switch, and releases the cascode. A
phase's switches close only once the other phase's switches and the
shorting path are seen open.

4.2 Shorting path
-----------------

The shorting path joins ``out`` to ``vret`` through a generic poly
resistor of 1 x 80 um in series with a transmission gate of 30/0.5 in
each half. The gate sits at the ``vret`` end, where both of its halves
conduct whatever the output voltage. The resistor limits the onset
current when shorting starts on an electrode that pulses without shorting
have charged to the compliance edge, and it keeps the shorting time
constant with the electrode near 8.5 kOhm x 25 nF, about 0.2 ms. Both are
rows of the sign-off (``shorting_onset``, ``shorting_resistance_high`` and
``shorting_resistance_low``, section 5).

The driver closes the shorting path on ``short`` only once both output
paths are seen open at their own gate nets, and every phase waits for the
shorting path to be seen open. The path's gates are driven in sleep too,
so they never float. The path is part of ``opastim_core`` and is drawn in
its layout.

4.3 Loss of the logic supply
----------------------------

The level shifters keep their last state when ``vccd`` falls while
``vdd`` stays up, so a phase in progress would otherwise run on until the
electrode reached the compliance edge. ``opastim_vccdsense`` in the
``vdd`` domain compares ``vccd`` with ``vret``. It trips when ``vccd``
falls to between 0.69 V (slow, 3.3 V) and 0.98 V (fast, 3.6 V), because
the trip follows ``vret`` less an NMOS threshold, and it clears again
between 1.05 and 1.22 V rising. With ``vccd`` present it draws only
leakage, at most 1.2 nA together with the gates that it drives. These
figures come from the ``vccdsense`` bench, which sweeps ``vccd`` over
40 us each way at the detector alone (``signoff sim`` at the three
corners with ``vdd`` at 3.3 and 3.6 V, commit 4892d43), and they are rows of
section 5. When it trips it forces ``en``, ``cath`` and ``anod`` low after
the shifters and requests shorting, and the shorting path still waits for
the phase's path to be seen open. The time to stop a phase and the
interlock margin are rows of the sign-off (``vccd_loss_stop`` and
``shorting_interlock``, section 5). When ``vccd`` returns, the logic's
reset holds the sequencer, and the sequencer leaves reset into Short if
``short_en`` is high, so the electrode stays shorted until the next
``start``.

4.4 Electrode voltage over many pulses
--------------------------------------

The residual charge of each pulse, at most 1 % of a phase after trim,
would build up on the electrode without shorting. The record below comes
from the channel's Verilog-A model running 1000 pulses with and without
shorting.

.. figure:: opastim_record.png
   :alt: Electrode voltage over 1000 pulses with and without shorting

   Electrode voltage over 1000 pulses. With shorting the electrode stays
   within a few mV of ``vret`` between pulses. Without it the electrode
   drifts to about -0.5 V, where the cathodic side runs out of headroom.

5. Electrical characteristics
=============================

The tables give every row of the specification and every own row of the
sign-off, with its limit, its worst figure at each corner and its worst
figure overall. Rows with samples run that many mismatch draws at each
corner, with fixed seeds. Every row with the stage simulates
``opastim_core`` from its extracted layout (capacitance only) and the
other blocks from their schematics.

.. include:: results.rst

The agreement bench also prints the model's anodic charge error against
the transistors at codes 1, 15 and 16, where the model interpolates the
mirror's ratio in the current. In the sign-off run at commit 383eb8a it
was at most 0.113 % (code 1, slow), 0.031 % (code 15, slow) and 0.022 %
(code 16, fast). The core's own rows are met but held open by the
sign-off (section 8).

The sequencer rows are judged on the RTL in Icarus. The logic bench
compares every output twice a cycle with a behavioural model of the state
table: every pairing of amplitudes and durations 1, 2, 16 and 31, a start
in each busy state, a zero duration, a reset in each state, back-to-back
pulses and 1,500 cycles of seeded random stimulus. The reset test starts
with every output unknown. The flow rows come from the routed sequencer
in a die of 60 by 60 um. Setup is timed at the ``ss_n40C_1v60`` view and
hold at the ``ff_n40C_1v95`` view, each with a 5 % derate. The flow's
final netlist then passes the same logic bench on the PDK's functional
cell models.

The plots below were drawn by ``make plots`` from the sign-off run of
``.ci/run`` on a clean clone at commit ef43220, on the extracted
``opastim_core`` with the other blocks as schematics. The two pulses of the whole channel at typical show
the phase currents and the electrode voltage.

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

Each trim code's mirror ratio to code 8 follows the designed map at every
corner.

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

The trim is found at amplitude code 31, and its step is larger at small
amplitudes: 0.93 % of the anodic current at amplitude code 1 against
0.75 % at code 31. A channel trimmed to trim code k at amplitude code 31
is therefore off by a further (k - 8) x 0.18 % at amplitude code 1, which
is -1.46 % at trim code 0 and +1.28 % at trim code 15 (design review of
the architecture, section 5, finding 37). The stretch row
``trimmed_amplitude1`` prints the code-1 balance after the code-31 trim.

7. Layout
=========

The drawn part of the macro is ``opastim_core``, placed by the Magic Tcl
script ``layout/opastim_core.tcl`` from the PDK's device generators. The
GDS built at commit 09747ce is 263.8 by 752.0 um.

The DAC's 34 units (3 reference, 31 switched) with their cascodes form one
common-centroid array ringed by dummies. Each bit's units pair up through
the array's centre and the three reference units sit on it. Bit 0 has a
single unit, which sits next to the centre opposite a dummy.

The mirror's 154 unit devices (input, fixed output and trim composites)
are interleaved in a second array with a ring of dummies, every unit in
the same orientation. Each group takes slot pairs through the array's
centre, nearest first, but the array is not symmetric in every part. The
fixed output stack sits one row, about 20 um, off the centre, and the 27
input and 27 output single units each leave one unit unpaired. The
centroids of the input and of the output at trim code 8 therefore differ
by about 2.5 um (design review of the architecture, section 5, finding
39).

The output switches, the shorting path with its resistor, the bit-line
filters and the cascode-gate devices are placed around the arrays. The
core passes DRC in KLayout and Magic and LVS against its schematic, and
every row of the channel simulates its extracted netlist (capacitance
only).

.. image:: opastim_core_layout.png
   :alt: Layout of opastim_core

8. Open items
=============

These items of the design review and of the sign-off stay open, each with
a row in ``signoff/pending``. None of them breaks a row of the
specification. Their figures come from the sign-off run of ``.ci/run`` on
a clean clone at commit ef43220 where no other run is named.

- The trim map's 3-sigma error over 10 draws is 0.1502 % at slow against
  the 0.15 % row, and its nominal error there is 0.063 % (``signoff sim``
  of ``trim_map`` at slow without draws, commit cb6a671).
- The phase starts overshoot the flat current at code 31 by 6.7 % at
  typical and up to 8.2 % at fast, against the 3 % row of the plan,
  inside the 125 uA edge limit.
- ``xn`` and ``xp`` float through sleep, so the first edge after a long
  sleep can exceed the edge-glitch row at fast. Steering still moves at
  the ``en`` edges, where the glitch bench reads 12.1 to 13.8 uA.
- During the supply ramp the output switches' gates see 0.67 to 0.99 V
  of drive before the logic settles, although the charge into the
  electrode stays under 0.3 pC.
- The drawn core's own configuration holds its two rows (the code-31 sink
  current and the mirror ratio at trim code 8) open, because its bench
  drives the core through the bias and the cascode bias, which stay
  schematics. Both are met with the extracted core.
- The anodic output resistance at code 31 is 6.6 to 8.3 MOhm (``agreement``
  block runs at the three corners), against the 25 MOhm a side that the
  balance budget assumed. The cathodic side has 25 to 30 MOhm. The
  compliance share of the balance budget is nearer 0.1 % than the 0.05 %
  assumed.
- The record of 1000 pulses (section 4.4) is a run of the model, not of
  the transistors.
- The range crossings (slow at 70 C, fast at 3.3 V, typical with high and
  low passives) were run for the core and the wake bench only.
- The sequencer's flow extracts one SPEF with its nominal rules for both
  timing views, and its netlist ran the logic bench with unit-delay
  functional cell models, not with back-annotated delays.
