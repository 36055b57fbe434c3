* ---------------------------------------------------------------------------
* opastim_vccdsense.sp           logic supply loss detector, vdd domain
* ---------------------------------------------------------------------------
* lost rises when vccd falls under about 1 V while vdd stays up. The load
* is gated by vccd and sits one PMOS threshold under vdd, so with vccd
* present it is off and the detector draws only leakage.

.subckt opastim_vccdsense vccd ok lost vdd vss

* sense
* Load against sense sets the trip: vccd falling, 0.92 V typical, 1.02 V
* slow, 0.96 V fast; rising, 1.1 to 1.3 V. Under 6 nA with vccd present.
xdrop   drop  drop vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload   raw   vccd drop vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsense  raw   vccd vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Keeper: lifts raw to vdd once lost, so the inverter after it draws no
* current, and gives the trip some hysteresis.
xkeep   raw   ok   vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* outputs
xokn    ok    raw  vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xokp    ok    raw  vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlostn  lost  ok   vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlostp  lost  ok   vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends opastim_vccdsense
