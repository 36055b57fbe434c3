* ---------------------------------------------------------------------------
* opastim_cbias.sp               reference switch, cascode biases, sleep clamps
* ---------------------------------------------------------------------------
.subckt opastim_cbias iref en enb vbn vcn vpc ready vdd vss

* reference switch, iref reaches the core's diode only when awake
xrefn iref en  vbn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefp iref enb vbn vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* NMOS cascode bias vcn
* ---------------------------------------------------------------------------
* Two DAC units copy 2 LSB into a PMOS mirror, which feeds a diode of a
* quarter of their W/L, so vcn = Vth + 2 Vov and the DAC sources keep Vds
* near 0.33 V.
xsink0 vpb vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink1 vpb vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpdiode vpb vpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpcopy  vcn vpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xndiode vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---------------------------------------------------------------------------
* PMOS cascode bias vpc
* ---------------------------------------------------------------------------
* W=1 L=1.2 at 2 LSB: Vsg near 1.57 V, which leaves the mirror sources
* 0.40 to 0.49 V of Vsd. More Vsd fed a larger charge from the mirror's
* source node into the electrode when the output cascode is released.
xsink2 vpc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsink3 vpc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xvpc vpc vpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling; vpc absorbs the charge of the switched anodic cascode gate
xdecn vcn vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xdecp vdd vpc sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---------------------------------------------------------------------------
* Bias ready
* ---------------------------------------------------------------------------
* Each sense device is a copy of its bias diode and works against 1.5 LSB,
* three quarters of the diode's own current, so it switches only once its
* bias line is close to its final value at every corner. Both sense nodes
* are reset to not ready in sleep.

* vcn up: vcnlow falls once a copy of xndiode sinks more than 1.5 LSB
xvcnsense vcnlow vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xvcnref   vcnlow vpb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xvcnreset vcnlow en  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vpc down: vpcdown rises once a copy of xvpc sources more than 1.5 LSB
xvpcsense vpcdown vpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvpcref   vpcdown vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=9 l=6 ad=2.61 as=2.61 pd=18.58 ps=18.58
xvpcreset vpcdown enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready = vcn up and vpc down, then held until sleep
* The hold keeps a kick of vpc at the output cascode's release from taking
* the DAC off in mid-phase, which cut 250 ns from the anodic phase of the
* extracted core.
xvcnupn   vcnup    vcnlow  vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvcnupp   vcnup    vcnlow  vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreadybna readyb   vcnup   readyb_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreadybnb readyb_1 vpcdown vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreadybnc readyb   ready   readyb_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreadybnd readyb_2 en      vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreadybpa readyb_3 vcnup   vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreadybpb readyb_3 vpcdown vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreadybpc readyb   ready   readyb_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreadybpd readyb   en      readyb_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreadyn   ready    readyb  vss      vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreadyp   ready    readyb  vdd      vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Sleep clamps
* ---------------------------------------------------------------------------
xclvbn vbn enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclvcn vcn enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclvpb vpb en  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclvpc vpc en  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends opastim_cbias
