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
no charge-sharing step reaches the electrode. The main switches' gates
move over several ns and their equal halves' charges cancel, so at code 1
no phase edge puts more than about 11 uA into the electrode.

The core (the DAC's 34 units with their bit-line filters, the mirror of one
unit PMOS device with its trim composites, and the switches) is drawn by a
Magic Tcl script in common-centroid arrays, and every row simulates its
extracted layout. The other blocks stay schematics.

```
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
```

## 1 Results

The table gives each row's worst figure over the corners and mismatch
samples, with the corner (and sample) where it falls. The schematic column
comes from one `signoff sim` of every row bench at every corner at commit
c099a93, on schematics with estimated wire loads. The extracted column
comes from the sign-off run of `.ci/run` on a clean clone at commit
dd897f7 (1528 s wall time on 8 cores), where `opastim_core` is its
extracted layout (capacitance only) and the other blocks are schematics.
The last run of `.ci/run`, on a clean clone at commit 79aa8c2 (layout script
tidied, documents), passed with the same verdicts in 2111 s, over the
30-minute aim for CI. The `wake`, `balance` and `compliance` benches take
more CPU on the extracted core than their budgets, and are the ones to
shorten.
Three repairs were made between the two runs, for faults that only the
extracted core showed (failure notes 18 to 20), so the schematic column
predates them. The model's rows were not in that run. Their figures
come from `signoff sim` of the `dnl` bench (20 samples and the nominal
circuit at every corner) and of the `agreement` bench (every corner) on
the extracted core. The corners are typical
(tt, 3.3 V, 37 C), slow (ss, 3.3 V, 0 C, high resistors and capacitors)
and fast (ff, 3.6 V, 70 C, low resistors and capacitors). Every deck runs
with gear integration, because trapezoidal integration left a drift of a
few percent in the current of an ideal source holding the output.

| Row | Limit | Schematic | Extracted core | Where (extracted) |
|---|---|---|---|---|
| Cathodic phase charge, code 31, 31 cycles, typical (`function_typical`) | 9.42 to 10.42 nC | 9.703 nC | 9.692 nC | typical |
| The same at every corner (`function_corners`) | 7.94 to 11.90 nC | 8.595 to 10.838 nC | 8.584 to 10.825 nC | slow, fast |
| Peak output current at any edge, code 31 (`edge_peak`) | at most 125 uA | 121.6 uA | 118.9 uA | fast |
| Balance after trim, 10 samples (`charge_balance`) | at most 1 % | 0.482 % | 0.385 % | fast, sample 1 |
| Balance at trim code 8, 10 samples (stretch) | printed | 0.007 to 0.469 % | 0.023 to 0.726 % | every corner |
| Net charge after two pulses (stretch) | printed | 0.131 to 0.213 % | 0.106 to 0.199 % | every corner |
| Wake from enable to 2 % (`wake_settling`) | at most 2 us | 0.892 us | 1.022 us | slow |
| Compliance at vret +-0.9 V (`compliance`) | at most 3 % | 0.162 % | 0.162 % | typical |
| Sleep current of the stage (`sleep_current`) | at most 100 nA | 10.5 nA | 10.5 nA | fast |
| Supply current, code 31 anodic (`supply_current`) | at most 460 uA | 242.8 uA | 242.8 uA | typical |
| Bias start-up, 1 us and 1 ms ramps (`bias_startup`) | at most 20 us (5 us stretch) | 1.48 us | 1.51 us | slow |
| Net charge, code 31, one cycle (own row `balance_duration1`) | at most 1 % | 0.721 % | 0.437 % | fast |
| Net charge, code 1, 31 cycles (own row `balance_amplitude1`) | at most 1 % | 0.111 % | 0.241 % | slow |
| Largest current within 1 us of a phase edge, code 1 (own row `edge_glitch`) | at most 20 uA | 10.6 uA | 11.2 uA | fast |
| Largest current with a phase requested together with `en` (own row `wake_peak`) | at most 125 uA | 116.7 uA | 121.7 uA | fast |
| DAC seen off before steering opens (own row `dacoff_margin`) | at least 0 ns | 20.8 ns | 26.0 ns | slow |
| Trim map, each code's ratio to code 8 against the map, 10 samples (own row `trim_map`) | at most 0.15 % at 3 sigma | 0.108 % | 0.145 % | slow |
| Code-1 balance after the code-31 trim, 10 samples (stretch) | printed | 0.004 to 0.999 % | 0.038 to 1.128 % | every corner |
| Output current with vccd absent for 50 us, 3 samples (own row) | at most 1 nA | 0.0016 nA | 0.012 nA | typical, sample 2 |
| Stage supply with vccd absent, 3 samples (own row) | at most 100 nA | 10.0 nA | 10.1 nA | fast, sample 1 |
| Sequencer bench, failed checks of 23,170 (`sequencer_bench`) | at most 0 | 0 (RTL) | not applicable | no corner |
| Sequencer output bits unknown after reset (`sequencer_reset`) | at most 0 | 0 (RTL) | not applicable | no corner |
| Flow violations, detailed router and KLayout DRC (`flow_violations`) | at most 0 | 0 (routed) | not applicable | no corner |
| Flow worst setup slack, 5 % derate (`flow_setup_slack`) | at least 0 ns | 2555.5 ns (routed) | not applicable | `ss_n40C_1v60` |
| Flow worst hold slack, 5 % derate (`flow_hold_slack`) | at least 0 ns | 0.294 ns (routed) | not applicable | `ff_n40C_1v95` |
| Sequencer bench on the flow's final netlist (own row `flow_netlist`) | at most 0 | 0 (netlist) | not applicable | no corner |
| DNL over both phases, from the model, 20 samples (`dnl`) | at most 0.5 LSB (0.25 stretch) | not run | 0.137 LSB | slow, sample 18 |
| DNL of the nominal circuit, from the model (own row `dnl_nominal`) | at most 0.5 LSB | not run | 0.0052 LSB | fast |
| Model against transistors, code-31 phase charge, worse phase (`model_agreement`) | at most 2 % | not run | 0.037 % | typical |

The two sequencer rows simulate the RTL in Icarus, so no corner bears on
them. Their figures come from `signoff sim signoff/opastim.toml logic` and
`reset` at commit 891e28e, each under 1 s. The logic bench compares every
output, twice a cycle, with a behavioural model of the state table over
2313 cycles: every pairing of amplitudes and durations 1, 2, 16 and 31,
a start in each busy state, a zero duration, a reset in each state,
back-to-back pulses, and 1500 cycles of seeded random stimulus, with
amplitude and duration moving on the inputs throughout. The state table
leaves `busy` open, so it is checked as asserted in every state but
Sleep. The reset test
starts with every output bit unknown and samples the outputs with reset
asserted, with it held over running cycles, and over a pulse after its
release.

The four flow rows come from one `signoff sim signoff/opastim.toml flow`
at commit dab7ac9 (80 s wall time, 94 s of CPU). The bench runs the stock
OpenROAD flow on sky130hd from the RTL to the final GDS, with timing
repair at the logic library's slow and fast views. The sequencer is 86
cells in a die of 60 by 60 um (51 % of the core). OpenSTA then reads the
final ODB and the SPEF with one view loaded at a time. Both views read the
one SPEF that the flow extracts with its nominal rules. The violations add
the detailed router's final count to the KLayout DRC of the final GDS,
which runs the flow's own deck with its front-end rules turned on. The
setup slack is large because the ports take a fifth of the 3.2 us period
each and the longest path is a few ns. The final netlist then runs the
logic bench in Icarus on the kit's functional cell models.

Rows that are not met, and every part of the specification that is not
built yet, are listed in `signoff/pending` with their reasons. The design
failures met so far, with their causes and fixes, are in
`doc/failures.rst`, and the design review's findings with the runs that
cover them in `doc/design_review.rst`.

The planted faults are caught in the same run: `no_startup` fails
`bias_startup` (1000 us, the bench's figure for a bias that never starts),
`main_with_weak` fails `edge_glitch` (25.2 uA at fast) and
`release_with_weak` fails `edge_peak` (265.3 uA at fast). The core's layout
fault fails LVS. `dac_bit4_unit_dummy`, which draws one bit-4 unit as a
dummy and drops it from the schematic alike, passes LVS and fails
`dnl_nominal` at every corner (0.997 to 0.999 LSB, `signoff sim` with the
patch applied to a copy of the tree). The sequencer's fault `short_anodic` came later and was
not in that run. On a patched copy, `signoff sim` of `logic` counts 8075
failed checks with it.

The drawn core is 259 by 745 um (192,900 um2). Its own configuration,
`signoff/opastim_core.toml`, passes DRC (KLayout and Magic), LVS and
extraction, and its planted fault (a DAC unit wired to the wrong bit line)
fails LVS. Its two rows, the code-31 sink current and the mirror ratio at
trim code 8, are met with the extracted core (87.1 to 109.7 uA and 1.0005
to 1.0010), but signoff holds them open because the bench drives the core
through the bias and cascode bias, which are not drawn; both stand in
`signoff/pending`.

![Layout of opastim_core](doc/opastim_core_layout.png)

The two block benches that no row uses, `bias` (the reference current) and
`lshift_powerup` (the shifters with `vccd` absent), are run by hand with
`signoff sim signoff/opastim.toml BENCH --corner NAME`. `make crossings`
runs the core's and the stage's shortest benches at slow with 70 C, fast
with 3.3 V and typical with high and with low passives, outside CI.

## 2 Use

These commands cover the project:

| Command | What it does |
|---|---|
| `make proof` | runs the whole channel (bias, stage and the sequencer RTL through d_cosim and Verilator) at the typical corner and prints its figures |
| `make test` | runs everything that CI runs: the unit tests, then `signoff run` on each configuration in `signoff/`, whole |
| `make unit` | runs the Tcl tests of the trim procedure and the bench measurements, and the Python tests of the plots' run readers, alone |
| `make layout` | builds the core's GDS from `layout/opastim_core.tcl` into `build/layout/` |
| `make crossings` | runs the core's and the stage's shortest benches at the range crossings |
| `make flow` | runs the sequencer through the stock OpenROAD flow into `build/flow/` |
| `make plots` | draws the datasheet's PNGs in `doc/` from the run folders in `PLOT_FROM` (default `build/signoff/opastim`, what `signoff run` leaves), and fails without drawing if a run or data file is missing |
| `make plots-fresh` | makes the plots' own runs with `signoff sim` into `build/plots/` (`make plot-runs`), then draws from them |

The project needs `signoff`, the sign-off command installed on the machine,
with ngspice 45, Verilator, Icarus Verilog, Magic, Netgen, KLayout,
tclsh 8.6, the SKY130 PDK under `$PDK_ROOT` and the stock OpenROAD flow
(ORFS, with OpenROAD and Yosys) under `$FLOW_HOME`. The plots need
python3 with matplotlib (`pip install matplotlib`), and their tests need
python3 alone.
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
| `benches/` | ngspice decks, the trim command bench, the d_cosim wrapper and its glue, the sequencer's Icarus testbenches and their scripts |
| `flow/` | the sequencer's OpenROAD configuration, constraints, repair after the clock tree and flow script |
| `layout/` | the Magic Tcl script that draws `opastim_core` |
| `trim/` | the production trim procedure |
| `model/` | the Verilog-A model of the channel for OpenVAF |
| `signoff/` | the sign-off configurations (channel, drawn core), the locked limits copy and the pending list |
| `tests/` | Tcl and Python tests, their cases and the planted faults |
| `doc/` | design review table, design failure notes, the datasheet's PNGs, the layout picture and its script |
| `doc/plots/` | the scripts that draw the datasheet's PNGs and their run readers |
