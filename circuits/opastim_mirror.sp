* ---------------------------------------------------------------------------
* opastim_mirror.sp              wide-swing cascode PMOS mirror with 4-bit trim
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Mirror, ratio 0.94 + 0.0075 trim, trim code 8 is 1.00
* ---------------------------------------------------------------------------
* The input's current sources are 8 x 20 um. The output has 7 x 20 um and
* one of 9.4 um for the fixed 0.94, plus trim segments of 1, 2, 4 and 8
* identical 1.7/2 devices, each about 0.0072 of the input (0.0070 fast,
* 0.0074 slow). The 9.4 um device and the segment size were set by block
* runs of the map at the three corners, because small devices fall in other
* model bins and carry more current per width than the 20 um units.
.subckt opastim_mirror vg xp vpc en arel arelb trim0 trim1 trim2 trim3 vdd vss

* input sources, W=20 L=1: Vsg 1.16 V and Vov about 0.15 V at 100 uA for 0.75 V of headroom
xin0 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin1 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin2 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin3 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin4 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin5 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin6 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin7 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input cascodes, W=20 L=0.5; the diode connection is taken at their drain (wide swing)
xic0 vg vpc input vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xic1 vg vpc input vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xic2 vg vpc input vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xic3 vg vpc input vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xic4 vg vpc input vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xic5 vg vpc input vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xic6 vg vpc input vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xic7 vg vpc input vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output sources, 0.94 of the input
xout0 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xout1 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xout2 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xout3 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xout4 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xout5 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xout6 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xout7 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9.4 l=1 ad=2.73 as=2.73 pd=19.38 ps=19.38

* trim segments, gates switched between vg and vdd
* Copies of one device keep the binary weights exact. Scaled widths fell in
* other model bins and left code 3 above code 4.
xseg0 output tg0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=2 ad=0.49 as=0.49 pd=3.98 ps=3.98
xseg1 output tg1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=2 ad=0.49 as=0.49 pd=3.98 ps=3.98
xseg2 output tg1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=2 ad=0.49 as=0.49 pd=3.98 ps=3.98
xseg3 output tg2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=2 ad=0.49 as=0.49 pd=3.98 ps=3.98
xseg4 output tg2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=2 ad=0.49 as=0.49 pd=3.98 ps=3.98
xseg5 output tg2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=2 ad=0.49 as=0.49 pd=3.98 ps=3.98
xseg6 output tg2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=2 ad=0.49 as=0.49 pd=3.98 ps=3.98
xseg7 output tg3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=2 ad=0.49 as=0.49 pd=3.98 ps=3.98
xseg8 output tg3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=2 ad=0.49 as=0.49 pd=3.98 ps=3.98
xseg9 output tg3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=2 ad=0.49 as=0.49 pd=3.98 ps=3.98
xseg10 output tg3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=2 ad=0.49 as=0.49 pd=3.98 ps=3.98
xseg11 output tg3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=2 ad=0.49 as=0.49 pd=3.98 ps=3.98
xseg12 output tg3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=2 ad=0.49 as=0.49 pd=3.98 ps=3.98
xseg13 output tg3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=2 ad=0.49 as=0.49 pd=3.98 ps=3.98
xseg14 output tg3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=2 ad=0.49 as=0.49 pd=3.98 ps=3.98
xtrim0 tg0 trim0 vg vdd vss opastim_trimgate
xtrim1 tg1 trim1 vg vdd vss opastim_trimgate
xtrim2 tg2 trim2 vg vdd vss opastim_trimgate
xtrim3 tg3 trim3 vg vdd vss opastim_trimgate

* output cascodes; their gate vpco is held at vdd until arel
xoc0 xp vpco output vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoc1 xp vpco output vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoc2 xp vpco output vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoc3 xp vpco output vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoc4 xp vpco output vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoc5 xp vpco output vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoc6 xp vpco output vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoc7 xp vpco output vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output cascode gate switch
* Long and narrow on purpose: vpco then moves over tens of ns each way. A
* sharp release sent the charge left on the cascodes' source node to the
* electrode as a 60 uA spike, and a sharp hold coupled 80 fC through the
* cascodes' gate-drain overlap (126 uA at the anodic end).
xreln vpco arel  vpc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrelp vpco arelb vpc vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xhold vpco arel  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58

* sleep clamp of the mirror gate
xclamp vg en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends opastim_mirror

* ---------------------------------------------------------------------------
* Trim segment gate: vg when the bit is set, vdd when clear
* ---------------------------------------------------------------------------
.subckt opastim_trimgate gate trim vg vdd vss
xinvn trimb trim vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp trimb trim vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass gate trimb vg  vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff  gate trim  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends opastim_trimgate
