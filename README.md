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

The table gives the figures of the last whole sign-off run
(`signoff run signoff/opastim.toml`, the run that `make test` makes), all
from schematics with estimated wire loads, with the worst corner or sample
named. No figure comes from a layout or from the model yet.

| Row | Limit | Figure | Where |
|---|---|---|---|
RESULTS_TABLE

Rows that are not met, and every part of the specification that is not
built yet, are listed in `signoff/pending` with their reasons.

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
