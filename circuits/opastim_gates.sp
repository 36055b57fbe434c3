* ---------------------------------------------------------------------------
* opastim_gates.sp               5 V logic gates of the driver
* ---------------------------------------------------------------------------
* Default sizes are NMOS W=1 and PMOS W=2 at L=0.5 for a single device, with
* series stacks widened by their height, so every gate drives its few tens
* of fF in under 1 ns. Diffusion is 0.29 um deep on each side.

* ---------------------------------------------------------------------------
* Inverter
* ---------------------------------------------------------------------------
* wn and wp skew the threshold where a gate senses a slow or analog line.
.subckt opastim_inv in out vdd vss wn=1 wp=2 l=0.5
xn out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends opastim_inv

* ---------------------------------------------------------------------------
* NAND2, NAND3
* ---------------------------------------------------------------------------
.subckt opastim_nand2 a b out vdd vss wn=2 wp=2
xna out   a mid vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid   b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa out   a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out   b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends opastim_nand2

.subckt opastim_nand3 a b c out vdd vss wn=3 wp=2
xna out   a mid1 vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid1  b mid2 vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc mid2  c vss  vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa out   a vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out   b vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc out   c vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends opastim_nand3

* ---------------------------------------------------------------------------
* NOR2, NOR3
* ---------------------------------------------------------------------------
.subckt opastim_nor2 a b out vdd vss wn=1 wp=4
xna out   a vss  vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb out   b vss  vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa mid   a vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out   b mid  vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends opastim_nor2

.subckt opastim_nor3 a b c out vdd vss wn=1 wp=6
xna out   a vss  vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb out   b vss  vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc out   c vss  vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa mid1  a vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb mid2  b mid1 vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc out   c mid2 vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends opastim_nor3

* ---------------------------------------------------------------------------
* Low-threshold NOR5, senses five slow lines all low
* ---------------------------------------------------------------------------
* W=2 inputs against a W=1 L=1 five-high pull-up: the output rises only once
* every input is near the NMOS threshold, which is far below vdd/2.
.subckt opastim_sense5 a b c d e out vdd vss
xna out   a vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb out   b vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc out   c vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd out   d vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xne out   e vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa mid1  a vdd  vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb mid2  b mid1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc mid3  c mid2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd mid4  d mid3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpe out   e mid4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends opastim_sense5

* ---------------------------------------------------------------------------
* Slow inverter, shapes a switch gate's edges
* ---------------------------------------------------------------------------
* The inverter is strong and the res_high_po in series sets the edge, so the
* edge follows R times the switch's gate capacitance in both directions and
* tracks over corners like the other poly delays.
.subckt opastim_slowinv in out vdd vss length=20
xn drive in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp drive in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr drive out vss sky130_fd_pr__res_high_po w=0.35 l={length}
.ends opastim_slowinv

* ---------------------------------------------------------------------------
* RC delay, late rise and prompt fall
* ---------------------------------------------------------------------------
* The ramp charges through res_high_po onto a MIM capacitor and is reset
* directly, so a new rise always starts from zero. The L=2 sense inverter
* gives 16 um2 of gate for a sub-ns delay sigma and limits the crossing
* current on the slow ramp.
.subckt opastim_delay in out vdd vss length=100 side=10
xstartn start in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstartp start in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcharge top   start vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr      top   ramp  vss sky130_fd_pr__res_high_po w=0.35 l={length}
xreset  ramp  start vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc      ramp  vss   sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xsensen sense ramp  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsensep sense ramp  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xoutn   out   sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutp   out   sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends opastim_delay
