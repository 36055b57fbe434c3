# opastim

opastim is one biphasic current-stimulator channel for an intracortical
visual implant, built as a SKY130 hard macro on 5 V (g5v0d10v5) devices
with a 1.8 V sequencer. It sinks a 5-bit DAC current from one
microelectrode in the cathodic phase and sources the same current through
a trimmed PMOS mirror in the anodic phase, up to about 98 uA for up to
99.2 us per phase, into an electrode of 4 kOhm in series with 25 nF
returned to `vret` = `vdd/2`. A 4-bit trim of the mirror ratio balances the
two phase charges in production. The channel sleeps, drawing only leakage,
until its sequencer wakes it.

Each output switch has a weak path (a small transmission gate in series with
a high-resistance poly resistor) that closes first, so the switch's inner
node is brought to the electrode voltage before the main switch closes and
no charge-sharing step reaches the electrode. The core (the DAC, the mirror
with its trim and the switches) is drawn by a Magic Tcl script in
common-centroid arrays, and every row simulates its extracted layout. The
datasheet is [doc/datasheet.rst](doc/datasheet.rst).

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
draws, from the sign-off run of `.ci/run` on a clean clone at commit
383eb8a (1140 s wall time on 8 cores). There `opastim_core` is its
extracted layout (capacitance only) and the other blocks are schematics.
The datasheet's section 5 adds the schematic and the model's figures for
every row, and the runs behind them.

| Row | Limit | Figure | Where |
|---|---|---|---|
| Cathodic phase charge, code 31, 31 cycles, at typical (`function_typical`) | 9.42 to 10.42 nC | 9.692 nC | typical |
| The same at every corner (`function_corners`) | 7.94 to 11.90 nC | 8.584 to 10.825 nC | slow, fast |
| Peak output current at any phase edge, code 31 (`edge_peak`) | at most 125 uA | 118.9 uA | fast |
| Net charge after trim, 10 draws (`charge_balance`) | at most 1 % | 0.377 % | fast, draw 1 |
| Wake from `en` to 2 % (`wake_settling`) | at most 2 us | 1.021 us | slow |
| Compliance at `vret` +-0.9 V (`compliance`) | at most 3 % | 0.162 % | typical |
| Sleep current of the stage (`sleep_current`) | at most 100 nA | 10.45 nA | fast |
| Supply current, code 31 anodic (`supply_current`) | at most 460 uA | 242.8 uA | typical |
| Bias start-up, 1 us and 1 ms ramps (`bias_startup`) | at most 20 us (5 us stretch) | 1.55 us | slow |
| DNL over both phases, from the model, 20 draws (`dnl`) | at most 0.5 LSB (0.25 stretch) | 0.137 LSB | slow, draw 18 |
| Model against transistors, code-31 phase charge (`model_agreement`) | at most 2 % | 0.037 % | typical |
| Sequencer bench, failed checks (`sequencer_bench`) | 0 | 0 | RTL |
| Sequencer outputs unknown after reset (`sequencer_reset`) | 0 | 0 | RTL |
| Flow violations, router and DRC (`flow_violations`) | 0 | 0 | routed |
| Flow setup slack, 5 % derate (`flow_setup_slack`) | at least 0 ns | 2555.5 ns | `ss_n40C_1v60` |
| Flow hold slack, 5 % derate (`flow_hold_slack`) | at least 0 ns | 0.294 ns | `ff_n40C_1v95` |
| Net charge, code 31, one cycle (own row) | at most 1 % | 0.435 % | fast |
| Peak current, code 31, one cycle (own row) | at most 125 uA | 117.8 uA | fast |
| Net charge, code 1, 31 cycles (own row) | at most 1 % | 0.246 % | slow |
| Edge glitch within 1 us of a phase edge, code 1 (own row) | at most 20 uA | 11.2 uA | fast |
| Trim map against 0.94 + 0.0075 code, 10 draws (own row) | at most 0.15 % at 3 sigma | 0.145 % | slow |
| Peak current with a phase requested together with `en` (own row) | at most 125 uA | 121.7 uA | fast |
| DAC seen off before steering opens (own row) | at least 0 ns | 26.0 ns | slow |
| Output and supply current with `vccd` absent, 3 draws (own rows) | at most 1 nA and 100 nA | 0.012 nA and 10.1 nA | typical, fast |
| DNL of the nominal circuit, from the model (own row) | at most 0.5 LSB | 0.0052 LSB | fast |
| Sequencer bench on the flow's final netlist (own row) | 0 | 0 | netlist |

Both configurations ran in that run. `signoff/opastim.toml`, which holds
every row of the specification, ended with `SIGNOFF PASS`.
`signoff/opastim_core.toml`, the drawn core's own configuration, passes DRC
(KLayout and Magic), LVS and extraction, and its two rows are met with the
extracted core (code-31 sink current 87.1 to 109.7 uA and mirror ratio 1.0005 to 1.0010 at
trim code 8), but it ends `SIGNOFF OPEN`: sign-off holds the rows open
because the bench drives the core through the bias and the cascode bias,
which are not drawn. Both stand in `signoff/pending`, the one list of what
is open, with their reasons.

The planted faults were caught in the same run, each by the row it aims at:

| Fault | Slip | Caught by |
|---|---|---|
| `no_startup` | the bias's start-up device removed | `bias_startup`, 1000 us (the bench's figure for a bias that never starts) at every corner |
| `main_with_weak` | each main switch closing with its weak switch | `edge_glitch`, 25.2 uA at fast (11.4 uA and less at the other corners) |
| `release_with_weak` | the anodic cascode released with the weak switch | `duration1_peak`, 200 to 253 uA at every corner |
| `dac_bit4_unit_dummy` | one bit-4 unit drawn as a dummy and dropped from the schematic alike | `dnl_nominal`, 0.997 to 0.999 LSB at every corner |
| `short_anodic` | the sequencer's anodic phase one cycle short | `sequencer_bench`, 8075 failed checks |
| `dac_unit_wrong_bit` (core) | a DAC unit wired to the wrong bit line in the layout | LVS of `opastim_core` |

The design failures met so far, with their causes and fixes, are in
`doc/failures.rst`, and the design review's findings with the runs that
cover them in `doc/design_review.rst`. `make crossings` runs the core's
and the stage's shortest benches at slow with 70 C, fast with 3.3 V and
typical with high and with low passives, outside CI. The two block benches
that no row uses, `bias` (the reference current) and `lshift_powerup` (the
shifters with `vccd` absent), are run by hand with
`signoff sim signoff/opastim.toml BENCH --corner NAME`.

Every deck runs with gear integration, because trapezoidal integration left
a drift of a few percent in the current of an ideal source holding the
output. The trim, balance, start-up and DNL benches bypass unchanged
devices, which moved their figures by at most 0.02 % of the phase charge
against full evaluation and cut their CPU by a quarter.

![Layout of opastim_core](doc/opastim_core_layout.png)

## 2 Use

These commands cover the project:

| Command | What it does |
|---|---|
| `make proof` | runs the whole channel (bias, stage and the sequencer RTL through d_cosim and Verilator) at the typical corner and prints its figures |
| `make test` | runs the unit tests, then `signoff run` on each configuration in `signoff/`, whole |
| `make unit` | runs the Tcl tests of the trim procedure and the bench measurements, the decks' shared measurements on unit decks of known waveforms, and the Python tests of the plots' run readers, alone |
| `make layout` | builds the core's GDS from `layout/opastim_core.tcl` into `build/layout/` |
| `make crossings` | runs the core's and the stage's shortest benches at the range crossings |
| `make flow` | runs the sequencer through the stock OpenROAD flow into `build/flow/` |
| `make plots` | draws the datasheet's PNGs in `doc/` from the run folders in `PLOT_FROM` (default `build/signoff/opastim`, what `signoff run` leaves), and fails without drawing if a run or data file is missing |
| `make plots-fresh` | makes the plots' own runs with `signoff sim` into `build/plots/` (`make plot-runs`), then draws from them |

`.ci/run` checks the tools, builds from source, runs `make test` and then
`make plots` from its own sign-off run, and prints its wall time.

The project needs `signoff`, the sign-off command installed on the machine,
with ngspice 45, OpenVAF, Verilator, Icarus Verilog, Magic, Netgen,
KLayout, tclsh 8.6, the SKY130 PDK under `$PDK_ROOT` and the stock OpenROAD flow
(ORFS, with OpenROAD and Yosys) under `$FLOW_HOME`. The plots need
python3 with matplotlib, which `.ci/run` installs with pip when it is
missing, and their tests need python3 alone.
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
| `benches/` | ngspice decks and their shared measurements (`benches/measure/`), the command benches (trim, model DNL and agreement, logic, reset, flow) and their scripts, the d_cosim wrapper and its glue, the sequencer's Icarus testbenches |
| `flow/` | the sequencer's OpenROAD configuration, constraints, repair after the clock tree and flow script |
| `layout/` | the Magic Tcl script that draws `opastim_core` |
| `trim/` | the production trim procedure |
| `model/` | the Verilog-A model of the channel for OpenVAF |
| `signoff/` | the sign-off configurations (channel, drawn core), the locked limits copy and the pending list |
| `tests/` | Tcl and Python tests, their cases, the unit decks and the planted faults |
| `doc/` | the datasheet with its PNGs, the design review table, the design failure notes, the layout picture and its script |
| `doc/plots/` | the scripts that draw the datasheet's PNGs and their run readers |
