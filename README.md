# opastim

opastim is one biphasic current-stimulator channel for an intracortical
visual implant, built as a SKY130 hard macro on 5 V (g5v0d10v5) devices.
It sinks a 5-bit DAC current from one microelectrode in the cathodic phase
and sources the same current through a trimmed PMOS mirror in the anodic
phase, up to about 98 uA for up to 99.2 us per phase, into an electrode of
4 kOhm in series with 25 nF returned to `vret` = `vdd/2`. A 4-bit trim on
the mirror ratio balances the two phase charges in production. The channel
sleeps, drawing only leakage, until its sequencer wakes it.

Each output switch has a weak path (a small transmission gate in series with
a high-resistance poly resistor) that closes first, so the switch's inner
node is brought to the electrode voltage before the main switch closes and
no charge-sharing step reaches the electrode.

```
  vdd 3.3-3.6 V                                   vccd 1.6-1.95 V
      |                                               |
 +----+-----------+  iref 3 LSB   +-------------------+-------------------+
 | opastim_bias   |-------------->| opastim_stage                         |
 | beta multiplier|               |  opastim_lshift  (x8, vccd -> vdd)    |   out
 | and start-up   |               |  opastim_driver  (edge order, locks)  |---+
 +----------------+               |  opastim_cbias   (cascode bias, sleep)|   |
                                  |  opastim_core    (DAC, mirror, trim,  |  [4k]
 +----------------+  en cath anod |                   switches)           |   |
 | opastim_seq    |-------------->|                                       | [25n]
 | SystemVerilog  |  code[4:0]    +---------------------------------------+   |
 +----------------+                     ^ trim[3:0] (vdd-level pins)        vret
  clk start amplitude[4:0] duration[4:0]
```

## 1 Results

The table gives the figures of a whole sign-off run (`signoff run
signoff/opastim.toml` inside `.ci/run` on a clean clone, 481 s wall time on
8 cores), all from schematics with estimated wire loads, with the worst
corner or sample named. No figure comes from a layout or from the model
yet. The corners are typical (tt, 3.3 V, 37 C), slow (ss, 3.3 V, 0 C, high
resistors and capacitors) and fast (ff, 3.6 V, 70 C, low resistors and
capacitors). Every deck runs with gear integration, because trapezoidal
integration left a drift of a few percent in the current of an ideal
source holding the output.

| Row | Limit | Figure | Where |
|---|---|---|---|
| Cathodic phase charge, code 31, 31 cycles, typical (`function_typical`) | 9.42 to 10.42 nC | 9.715 nC | typical |
| The same at every corner (`function_corners`) | 7.94 to 11.90 nC | 8.608 to 10.849 nC | slow, fast |
| Peak output current at any edge (`edge_peak`) | at most 125 uA | 111.6 uA | fast |
| Balance after trim, 10 samples (`charge_balance`) | at most 1 % | 0.417 % | typical, sample 5 |
| Balance at trim code 8, 10 samples (stretch) | printed | 0.04 to 3.39 % | every corner |
| Net charge after two pulses (stretch) | printed | 0.37 to 0.76 % | typical, fast |
| Wake from enable to 2 % (`wake_settling`) | at most 2 us | 0.503 us | slow |
| Compliance at vret +-0.9 V (`compliance`) | at most 3 % | 0.441 % | typical |
| Sleep current of the stage (`sleep_current`) | at most 100 nA | 8.27 nA | fast |
| Supply current, code 31 anodic (`supply_current`) | at most 460 uA | 232.5 uA | typical |
| Bias start-up, 1 us and 1 ms ramps (`bias_startup`) | at most 20 us (5 us stretch) | 1.52 us | slow |
| Net charge, code 31, one cycle (own row) | at most 1 % | 1.42 % (missed) | fast |
| Net charge, code 1, 31 cycles (own row) | at most 1 % | 8.21 % (missed) | slow |
| Output current with vccd absent for 50 us (own row) | at most 1 nA | 0.001 nA | fast, 3 samples |
| Stage supply with vccd absent (own row) | at most 100 nA | 7.9 nA | fast, 3 samples |
| DNL, model agreement, sequencer bench, reset, flow | as locked | not built | pending |

Rows that are not met, and every part of the specification that is not
built yet, are listed in `signoff/pending` with their reasons. The design
failures met so far, with their causes and fixes, are in
`doc/failures.rst`, and the design review's findings with the runs that
cover them in `doc/design_review.rst`.

Block benches that no row uses are left out of the sign-off run and are run
by hand with `signoff sim signoff/opastim.toml BENCH --corner NAME`: `bias`
(the reference current), `order` (the driver's edge delays and interlock
gaps) and `lshift_powerup` (the shifters with `vccd` absent).

## 2 Use

Two commands cover the project:

| Command | What it does |
|---|---|
| `make proof` | runs the whole channel (bias, stage and the sequencer RTL through d_cosim and Verilator) at the typical corner and prints its figures |
| `make test` | runs everything that CI runs: the Tcl unit tests, then `signoff run` on each configuration in `signoff/`, whole |
| `make unit` | runs the Tcl tests of the trim procedure and the bench measurements alone |

The project needs `signoff`, the sign-off command installed on the machine,
with ngspice 45, Verilator, tclsh 8.6 and the SKY130 PDK under `$PDK_ROOT`.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list.

The production trim procedure is `trim/trim.tcl`. It reads the two phase
currents measured at code 31 with the output held at `vret` and trim code 8
and prints the trim code:

    tclsh trim/trim.tcl currents.txt

## 3 Tree

| Folder | Holds |
|---|---|
| `circuits/` | one subcircuit a file (the core's DAC, mirror and switches have files of their own) |
| `rtl/` | `opastim_seq.sv`, the phase sequencer |
| `benches/` | ngspice decks, the trim command bench, the d_cosim wrapper and its glue |
| `trim/` | the production trim procedure |
| `signoff/` | the sign-off configuration, the locked limits copy and the pending list |
| `tests/` | Tcl tests, their cases and the planted faults |
| `doc/` | design review table and design failure notes |
