* ---------------------------------------------------------------------------
* opastim_bias.sp                beta-multiplier bias with start-up
* ---------------------------------------------------------------------------
.subckt opastim_bias iref vdd vss

* ---------------------------------------------------------------------------
* Core, 2.38 uA in each branch
* ---------------------------------------------------------------------------
* xn1 and xn2 run in weak inversion, so the resistor holds a PTAT drop near
* 81 mV and the current follows T/R. The n-diffusion resistor rises with
* temperature at 1420 ppm/K and cancels part of T, which keeps the spread
* over the corners inside the full-scale budget without a CTAT share.

* diode stack, vnc is the NMOS cascode gate
* W=80 L=2: about 60 nA a square, deep enough in weak inversion for I ~ T/R,
* and 160 um2 keeps the offset sigma near 0.7 mV against the 81 mV drop
xn1     vnb   vnb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
* W=20 L=1: Vgs near 1 V, which puts the cascoded drains of xn2 at vnb
xnc1    vnc   vnc  vnb  vss  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* W=16 L=8: Vov near 0.2 V, the same unit as the output mirror
xp1     src1  vpb  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* L=4: at L=2 the kit's impact ionisation added 1.5 % from 3.3 to 3.6 V
xpc1    vnc   vpc  src1 vdd  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* eight units against the one of xn1
xn2_0   n2    vnb  r0   vss  sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xn2_1   n2    vnb  r0   vss  sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xn2_2   n2    vnb  r0   vss  sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xn2_3   n2    vnb  r0   vss  sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xn2_4   n2    vnb  r0   vss  sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xn2_5   n2    vnb  r0   vss  sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xn2_6   n2    vnb  r0   vss  sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xn2_7   n2    vnb  r0   vss  sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
* same as xnc1, holds n2 at vnb whatever the supply
xnc2    vpb   vnc  n2   vss  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp2     src2  vpb  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpc2    vpb   vpc  src2 vdd  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 285 squares, 34.2 kOhm, sets 2.38 uA at the typical corner
xr1     r0    r1   vss  sky130_fd_pr__res_generic_nd w=1 l=47.5
xr2     r1    r2   vss  sky130_fd_pr__res_generic_nd w=1 l=47.5
xr3     r2    r3   vss  sky130_fd_pr__res_generic_nd w=1 l=47.5
xr4     r3    r4   vss  sky130_fd_pr__res_generic_nd w=1 l=47.5
xr5     r4    r5   vss  sky130_fd_pr__res_generic_nd w=1 l=47.5
xr6     r5    vss  vss  sky130_fd_pr__res_generic_nd w=1 l=47.5

* ---------------------------------------------------------------------------
* PMOS cascode gate
* ---------------------------------------------------------------------------
* copy of the core branch
xnb     nb    vnb  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xncb    vpc   vnc  nb   vss  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* W=1 L=8: 1/16 of a mirror unit, leaves the mirror devices about 0.6 V of Vsd
xpb     vpc   vpc  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Output, four units, 9.5 uA
* ---------------------------------------------------------------------------
xpo_0   po    vpb  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpo_1   po    vpb  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpo_2   po    vpb  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpo_3   po    vpb  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpco_0  iref  vpc  po   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpco_1  iref  vpc  po   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpco_2  iref  vpc  po   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpco_3  iref  vpc  po   vdd  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* The capacitor holds kick low while vdd ramps, so xkick feeds the diode
* stack until the core's own current, copied by xsense, charges kick to vdd.
* Once started, both devices carry no current. kick follows any fall of vdd
* down through xsense, which re-arms the start-up after a dip.

* W=4 L=8: a quarter of a mirror unit, 0.6 uA, kick rises in about 1 us
xsense  kick  vpb  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W=0.42 L=4: up to about 10 uA into the diode stack while kick is low
xkick   vnc   kick vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 200 fF: far above the 5 fF that couples kick to vdd
xckick  kick  vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends opastim_bias
