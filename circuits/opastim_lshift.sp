* ---------------------------------------------------------------------------
* opastim_lshift.sp              vccd to vdd level shifter, low at power-up
* ---------------------------------------------------------------------------
* While vccd is absent both input devices are off, and the latch keeps the
* state that its two capacitors set on the vdd ramp: latchb rises with vdd
* and latch stays near vss, so out is low. Both outputs are taken from
* latchb, because latch is then held only by leakage and can sit a few
* hundred mV above vss.

.subckt opastim_lshift in out outb vccd vdd vss

* input complement, vccd domain
* PMOS body at vccd: own n-well, avoids 1.7 V of back bias at vccd = 1.6 V
Xip    inb in vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin    inb in vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled latch
* W=4 L=0.5 inputs: 1.6 V of gate drive must overpower the loads at 3.3 V
Xset   latchb in  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xreset latch  inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W=1 L=1 loads: weak, so that the inputs win at ss and 0 C
Xloadb latchb latch  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload  latch  latchb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-up default
* 5 x 5 um, about 55 fF: four times each node's own capacitance, so the
* nodes are 0.7 V apart before the loads conduct
Xup    vdd   latchb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xdown  latch vss    sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* output buffers
* W=2/4: a few hundred fF in about 1 ns
Xon    out  latchb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xop    out  latchb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xobn   outb out    vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xobp   outb out    vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends opastim_lshift
