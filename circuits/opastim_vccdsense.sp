* ---------------------------------------------------------------------------
* opastim_vccdsense.sp           logic supply loss detector, vdd domain
* ---------------------------------------------------------------------------
* A latch that vccd sets to ok and that a loss sets to lost. It compares
* vccd with vret, not with vdd: vdd - vccd spans 1.35 to 2.0 V over the
* pin ranges, too wide to tell from a loss with a threshold stack, while
* vret - vccd stays under 0.2 V with vccd present. Either state holds with
* no current path. With vccd present the detector and its loads draw at
* most 1.2 nA, and it trips at 0.69 to 0.98 V falling and clears at 1.05
* to 1.22 V rising (vccdsense bench, three corners, vdd 3.3 and 3.6 V).

.subckt opastim_vccdsense vccd vret ok lost vdd vss

* lost side
* xlose conducts once vccd is a threshold under vret. L=0.5 for the lowest
* threshold, W=10 so it wins against xhold near that threshold.
xlose  sense vret  vccd vss sky130_fd_pr__nfet_g5v0d10v5 w=10   l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
xhold  sense raw   vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  ad=0.12 as=0.12 pd=1.42  ps=1.42

* ok side
* xclear overcomes xset as vccd rises past about 1.1 V, but loses to it
* once sense has fallen with vccd under the trip, which gives the
* hysteresis.
xclear raw   vccd  vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1   ad=0.29 as=0.29 pd=2.58  ps=2.58
xset   raw   sense vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   ad=0.12 as=0.12 pd=1.42  ps=1.42

* power-up default
* raw follows vdd up while vccd is absent, so the latch starts lost.
xup    vdd   raw sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* outputs
xokn   ok    raw   vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
xokp   ok    raw   vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
xlostn lost  ok    vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
xlostp lost  ok    vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58

.ends opastim_vccdsense
