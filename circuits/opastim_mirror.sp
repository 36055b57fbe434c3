* ---------------------------------------------------------------------------
* opastim_mirror.sp              wide-swing cascode PMOS mirror with 4-bit trim
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Mirror, ratio 0.94 + 0.0075 trim, trim code 8 is 1.00
* ---------------------------------------------------------------------------
* Every current source is the same W=8 L=3.5 unit, and fractions are stacks
* of four units in series. A stack carries 0.87 of a quarter unit at code 31
* but about 1.10 at code 1 (body effect and short-channel terms), so the
* input holds exactly the output's composition at trim code 8 and the ratio
* there does not move with the level. One fixed stack puts code 0 at 0.94
* with the stack share at code 31. L=3 to 4 keeps that share flat from 2.8
* to 4.2 uA a unit, the code-31 range over the corners, and 3.5 centres the
* trim step between the slow and fast corners.
.subckt opastim_mirror vg xp vpc en arel arelb trim0 trim1 trim2 trim3 vdd vss

* input sources, 27 units and 9 stacks
xin0  input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin1  input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin2  input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin3  input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin4  input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin5  input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin6  input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin7  input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin8  input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin9  input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin10 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin11 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin12 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin13 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin14 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin15 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin16 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin17 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin18 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin19 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin20 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin21 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin22 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin23 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin24 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin25 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin26 input vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xins0 input vg vdd vdd opastim_mirror_stack
xins1 input vg vdd vdd opastim_mirror_stack
xins2 input vg vdd vdd opastim_mirror_stack
xins3 input vg vdd vdd opastim_mirror_stack
xins4 input vg vdd vdd opastim_mirror_stack
xins5 input vg vdd vdd opastim_mirror_stack
xins6 input vg vdd vdd opastim_mirror_stack
xins7 input vg vdd vdd opastim_mirror_stack
xins8 input vg vdd vdd opastim_mirror_stack

* input cascodes; the diode connection is taken at their drain (wide swing)
xic0 vg vpc input vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xic1 vg vpc input vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xic2 vg vpc input vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xic3 vg vpc input vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xic4 vg vpc input vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xic5 vg vpc input vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xic6 vg vpc input vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xic7 vg vpc input vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* fixed output sources, 27 units and 1 stack
xout0  output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout1  output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout2  output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout3  output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout4  output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout5  output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout6  output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout7  output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout8  output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout9  output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout10 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout11 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout12 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout13 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout14 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout15 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout16 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout17 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout18 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout19 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout20 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout21 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout22 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout23 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout24 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout25 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout26 output vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xouts  output vg vdd vdd opastim_mirror_stack

* trim bits, 1, 2, 4 and 8 stacks on gates switched between vg and vdd
xtrim0s0 output tg0 vdd vdd opastim_mirror_stack
xtrim1s0 output tg1 vdd vdd opastim_mirror_stack
xtrim1s1 output tg1 vdd vdd opastim_mirror_stack
xtrim2s0 output tg2 vdd vdd opastim_mirror_stack
xtrim2s1 output tg2 vdd vdd opastim_mirror_stack
xtrim2s2 output tg2 vdd vdd opastim_mirror_stack
xtrim2s3 output tg2 vdd vdd opastim_mirror_stack
xtrim3s0 output tg3 vdd vdd opastim_mirror_stack
xtrim3s1 output tg3 vdd vdd opastim_mirror_stack
xtrim3s2 output tg3 vdd vdd opastim_mirror_stack
xtrim3s3 output tg3 vdd vdd opastim_mirror_stack
xtrim3s4 output tg3 vdd vdd opastim_mirror_stack
xtrim3s5 output tg3 vdd vdd opastim_mirror_stack
xtrim3s6 output tg3 vdd vdd opastim_mirror_stack
xtrim3s7 output tg3 vdd vdd opastim_mirror_stack
xtrimgate0 tg0 trim0 vg vdd vss opastim_trimgate
xtrimgate1 tg1 trim1 vg vdd vss opastim_trimgate
xtrimgate2 tg2 trim2 vg vdd vss opastim_trimgate
xtrimgate3 tg3 trim3 vg vdd vss opastim_trimgate

* output cascodes
xoc0 xp vpco output vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoc1 xp vpco output vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoc2 xp vpco output vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoc3 xp vpco output vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoc4 xp vpco output vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoc5 xp vpco output vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoc6 xp vpco output vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoc7 xp vpco output vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output cascode gate, release and hold
* vpco moves through a res_high_po and a MIM capacitor, the kinds of the DAC's
* bit filter, so the anodic current's start tracks the cathodic one over the
* corners. The capacitor returns to vpc, so only the cascodes' own gate
* charge disturbs vpc at release. A faster release raises the spike from the
* charge left on the output node, which sits at vdd while the cascode is off.
xreln  vprel arel  vpc vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelp  vprel arelb vpc vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold  vprel arel  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 37 kOhm against 0.29 pF and the cascode gates: the anodic current reaches
* half scale 21 to 40 ns after arel, within 1 to 11 ns of the cathodic delay
* after the DAC bits, and the edge peak stays near 122 uA at the fast corner.
xrpco  vprel vpco  vss sky130_fd_pr__res_high_po w=0.35 l=40
xcpco  vpco  vpc   sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* sleep clamp of the mirror gate
xclamp vg en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends opastim_mirror

* ---------------------------------------------------------------------------
* Stack of four units, a quarter unit
* ---------------------------------------------------------------------------
.subckt opastim_mirror_stack drain gate source bulk
xunit0 middle1 gate source  bulk sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit1 middle2 gate middle1 bulk sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit2 middle3 gate middle2 bulk sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit3 drain   gate middle3 bulk sky130_fd_pr__pfet_g5v0d10v5 w=8 l=3.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends opastim_mirror_stack

* ---------------------------------------------------------------------------
* Trim gate: vg when the bit is set, vdd when clear
* ---------------------------------------------------------------------------
.subckt opastim_trimgate gate trim vg vdd vss
xinvn trimb trim vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp trimb trim vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass gate trimb vg  vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff  gate trim  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends opastim_trimgate
