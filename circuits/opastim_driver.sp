* ---------------------------------------------------------------------------
* opastim_driver.sp              edge order and interlocks of both phases
* ---------------------------------------------------------------------------
* A switch closes only once the switches that must be open are seen open on
* their own gate nets. Each true output is driven from its complement, so it
* moves last and stands for the pair. The DAC counts as off once all five
* bit nets are low. Logic devices are W=1 (NMOS) and W=2 (PMOS) at L=0.5
* unless noted, and stacks are widened to keep gate delays under 1 ns.

.subckt opastim_driver en cath anod code0 code1 code2 code3 code4
+ steer steerb cweak cweakb cmain cmainb aweak aweakb amain amainb arel arelb
+ b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 vdd vss

* ===========================================================================
* Phase requests
* ===========================================================================
Xcathodicb_n1   cathodicb     cath          cathodicb_1   vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcathodicb_n2   cathodicb_1   en            vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcathodicb_p1   cathodicb     cath          vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcathodicb_p2   cathodicb     en            vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcathodic_n     cathodic      cathodicb     vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcathodic_p     cathodic      cathodicb     vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xanodicb_n1     anodicb       anod          anodicb_1     vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xanodicb_n2     anodicb_1     en            vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xanodicb_p1     anodicb       anod          vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xanodicb_p2     anodicb       en            vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xanodic_n       anodic        anodicb       vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xanodic_p       anodic        anodicb       vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ===========================================================================
* Seen states
* ===========================================================================
Xsteeropen_n    steeropen     steer         vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteeropen_p    steeropen     steer         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcopen_p1       copen_1       cweak         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcopen_p2       copen         cmain         copen_1       vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcopen_n1       copen         cweak         vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcopen_n2       copen         cmain         vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xaopen_p1       aopen_1       aweak         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xaopen_p2       aopen         amain         aopen_1       vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xaopen_n1       aopen         aweak         vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xaopen_n2       aopen         amain         vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* five-high PMOS stack at W=6
Xdacoff_p1      dacoff_1      b0            vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdacoff_p2      dacoff_2      b1            dacoff_1      vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdacoff_p3      dacoff_3      b2            dacoff_2      vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdacoff_p4      dacoff_4      b3            dacoff_3      vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdacoff_p5      dacoff        b4            dacoff_4      vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdacoff_n1      dacoff        b0            vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdacoff_n2      dacoff        b1            vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdacoff_n3      dacoff        b2            vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdacoff_n4      dacoff        b3            vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdacoff_n5      dacoff        b4            vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbitson_n       bitson        dacoff        vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbitson_p       bitson        dacoff        vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ===========================================================================
* Steering switch
* ===========================================================================
* Opens in the cathodic phase once the DAC and the anodic path are seen off,
* and steerhold keeps it open to the end of the phase. It closes again only
* once the cathodic path is seen open.
Xsteerhold_na1  steerhold     dacoff        steerhold_a1  vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsteerhold_na2  steerhold_a1  aopen         vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsteerhold_nb1  steerhold     steeropen     vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsteerhold_pa1  steerhold_a   dacoff        vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsteerhold_pa2  steerhold_a   aopen         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsteerhold_pb1  steerhold     steeropen     steerhold_a   vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsteerlogic_n1  steerlogic    en            steerlogic_1  vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsteerlogic_n2  steerlogic_1  copen         steerlogic_2  vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsteerlogic_n3  steerlogic_2  cathodicb     vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsteerlogic_n4  steerlogic_2  steerhold     vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsteerlogic_p1  steerlogic    en            vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsteerlogic_p2  steerlogic    copen         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsteerlogic_p3  steerlogic_3  cathodicb     vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsteerlogic_p4  steerlogic    steerhold     steerlogic_3  vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output pair
Xsteerdrive_n   steerdrive    steerlogic    vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteerdrive_p   steerdrive    steerlogic    vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsteerb_n       steerb        steerdrive    vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteerb_p       steerb        steerdrive    vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsteer_n        steer         steerb        vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsteer_p        steer         steerb        vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ===========================================================================
* Cathodic switches
* ===========================================================================
* cweak closes once steering and the anodic path are seen open. Both
* switches are held closed until the DAC is seen off, also when en falls.
Xcweaklogic_na1 cweaklogic    cathodic      cweaklogic_a1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcweaklogic_na2 cweaklogic_a1 steeropen     cweaklogic_a2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcweaklogic_na3 cweaklogic_a2 aopen         vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcweaklogic_nb1 cweaklogic    cweak         cweaklogic_b1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcweaklogic_nb2 cweaklogic_b1 bitson        vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcweaklogic_pa1 cweaklogic_a  cathodic      vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcweaklogic_pa2 cweaklogic_a  steeropen     vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcweaklogic_pa3 cweaklogic_a  aopen         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcweaklogic_pb1 cweaklogic    cweak         cweaklogic_a  vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcweaklogic_pb2 cweaklogic    bitson        cweaklogic_a  vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcweakdrive_n   cweakdrive    cweaklogic    vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcweakdrive_p   cweakdrive    cweaklogic    vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcweakb_n       cweakb        cweakdrive    vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcweakb_p       cweakb        cweakdrive    vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcweak_n        cweak         cweakb        vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcweak_p        cweak         cweakb        vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* equalisation delay, cweak closed to cweakdelay high
* res_high_po as in the weak switch, so the delay tracks it over corners.
* 4 x 100 um and 22 x 22 um: about 295 ns typical and 345 ns slow.
* L=4 pair: about 2.5 ns, matches the anodic start, which waits for the
* slower falling edge of cath and for two more switch moves
Xcweakpad1_n    cweakpad1     cweak         vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcweakpad1_p    cweakpad1     cweak         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcweakpad2_n    cweakpad2     cweakpad1     vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcweakpad2_p    cweakpad2     cweakpad1     vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcweakstart_n   cweakstart    cweakpad2     vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcweakstart_p   cweakstart    cweakpad2     vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcweakcharge    cweakcharge   cweakstart    vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcweakres1      cweakcharge   cweakramp_1   vss sky130_fd_pr__res_high_po w=0.35 l=100
Xcweakres2      cweakramp_1   cweakramp_2   vss sky130_fd_pr__res_high_po w=0.35 l=100
Xcweakres3      cweakramp_2   cweakramp_3   vss sky130_fd_pr__res_high_po w=0.35 l=100
Xcweakres4      cweakramp_3   cweakramp     vss sky130_fd_pr__res_high_po w=0.35 l=100
* discharged directly, so a new phase always starts from zero
Xcweakreset     cweakramp     cweakstart    vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcweakcap       cweakramp     vss           sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* L=2: 16 um2 of gate for a 0.5 ns delay sigma, and a limited crossing
* current on the slow ramp
Xcweaksense_n   cweaksense    cweakramp     vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcweaksense_p   cweaksense    cweakramp     vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xcweakdelay_n   cweakdelay    cweaksense    vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcweakdelay_p   cweakdelay    cweaksense    vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xcmainlogic_na1 cmainlogic    cathodic      cmainlogic_a1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmainlogic_na2 cmainlogic_a1 steeropen     cmainlogic_a2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmainlogic_na3 cmainlogic_a2 aopen         cmainlogic_a3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmainlogic_na4 cmainlogic_a3 cweakdelay    vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmainlogic_nb1 cmainlogic    cmain         cmainlogic_b1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmainlogic_nb2 cmainlogic_b1 bitson        vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmainlogic_pa1 cmainlogic_a  cathodic      vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmainlogic_pa2 cmainlogic_a  steeropen     vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmainlogic_pa3 cmainlogic_a  aopen         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmainlogic_pa4 cmainlogic_a  cweakdelay    vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmainlogic_pb1 cmainlogic    cmain         cmainlogic_a  vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmainlogic_pb2 cmainlogic    bitson        cmainlogic_a  vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output pair, 150 fF on cmainb and 60 fF on cmain
Xcmaindrive_n   cmaindrive    cmainlogic    vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcmaindrive_p   cmaindrive    cmainlogic    vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmainb_n       cmainb        cmaindrive    vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcmainb_p       cmainb        cmaindrive    vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcmain_n        cmain         cmainb        vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcmain_p        cmain         cmainb        vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ===========================================================================
* Anodic switches and cascode release
* ===========================================================================
* aweak closes once steering is seen closed and the cathodic path open.
* Both switches are held closed until arelheld falls, also when en falls.
Xaweaklogic_na1 aweaklogic    anodic        aweaklogic_a1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xaweaklogic_na2 aweaklogic_a1 steer         aweaklogic_a2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xaweaklogic_na3 aweaklogic_a2 copen         vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xaweaklogic_nb1 aweaklogic    aweak         aweaklogic_b1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xaweaklogic_nb2 aweaklogic_b1 arelheld      vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xaweaklogic_pa1 aweaklogic_a  anodic        vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xaweaklogic_pa2 aweaklogic_a  steer         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xaweaklogic_pa3 aweaklogic_a  copen         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xaweaklogic_pb1 aweaklogic    aweak         aweaklogic_a  vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xaweaklogic_pb2 aweaklogic    arelheld      aweaklogic_a  vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xaweakdrive_n   aweakdrive    aweaklogic    vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xaweakdrive_p   aweakdrive    aweaklogic    vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xaweakb_n       aweakb        aweakdrive    vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xaweakb_p       aweakb        aweakdrive    vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xaweak_n        aweak         aweakb        vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xaweak_p        aweak         aweakb        vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* equalisation delay, a copy of the cathodic one
Xaweakstart_n   aweakstart    aweak         vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xaweakstart_p   aweakstart    aweak         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xaweakcharge    aweakcharge   aweakstart    vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xaweakres1      aweakcharge   aweakramp_1   vss sky130_fd_pr__res_high_po w=0.35 l=100
Xaweakres2      aweakramp_1   aweakramp_2   vss sky130_fd_pr__res_high_po w=0.35 l=100
Xaweakres3      aweakramp_2   aweakramp_3   vss sky130_fd_pr__res_high_po w=0.35 l=100
Xaweakres4      aweakramp_3   aweakramp     vss sky130_fd_pr__res_high_po w=0.35 l=100
Xaweakreset     aweakramp     aweakstart    vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xaweakcap       aweakramp     vss           sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xaweaksense_n   aweaksense    aweakramp     vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xaweaksense_p   aweaksense    aweakramp     vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xaweakdelay_n   aweakdelay    aweaksense    vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xaweakdelay_p   aweakdelay    aweaksense    vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xamainlogic_na1 amainlogic    anodic        amainlogic_a1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xamainlogic_na2 amainlogic_a1 steer         amainlogic_a2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xamainlogic_na3 amainlogic_a2 copen         amainlogic_a3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xamainlogic_na4 amainlogic_a3 aweakdelay    vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xamainlogic_nb1 amainlogic    amain         amainlogic_b1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xamainlogic_nb2 amainlogic_b1 arelheld      vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xamainlogic_pa1 amainlogic_a  anodic        vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xamainlogic_pa2 amainlogic_a  steer         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xamainlogic_pa3 amainlogic_a  copen         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xamainlogic_pa4 amainlogic_a  aweakdelay    vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xamainlogic_pb1 amainlogic    amain         amainlogic_a  vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xamainlogic_pb2 amainlogic    arelheld      amainlogic_a  vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output pair, 150 fF on amainb and 60 fF on amain
Xamaindrive_n   amaindrive    amainlogic    vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xamaindrive_p   amaindrive    amainlogic    vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xamainb_n       amainb        amaindrive    vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xamainb_p       amainb        amaindrive    vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xamain_n        amain         amainb        vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xamain_p        amain         amainb        vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode release, last on and first off
Xarellogic_n1   arellogic     anod          arellogic_1   vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xarellogic_n2   arellogic_1   en            arellogic_2   vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xarellogic_n3   arellogic_2   amain         vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xarellogic_p1   arellogic     anod          vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xarellogic_p2   arellogic     en            vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xarellogic_p3   arellogic     amain         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xareldrive_n    areldrive     arellogic     vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xareldrive_p    areldrive     arellogic     vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W=1.5/3: 40 fF each
Xarelb_n        arelb         areldrive     vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xarelb_p        arelb         areldrive     vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xarel_n         arel          arelb         vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xarel_p         arel          arelb         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* hold after release
* The mirror's output cascode turns off over tens of ns after arel falls.
* amain stays closed 30 to 45 ns longer, so the current stops through it
* instead of being cut by the switch, whose charge would add to it.
* res_high_po 2 x 100 um and 10 x 10 um: charged at once, discharged
* through the resistor.
Xarelstart_n    arelstart     arel          vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xarelstart_p    arelstart     arel          vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xarelcharge     arelramp      arelstart     vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xareldischarge  areldischarge arelstart     vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xarelres1       arelramp      arelramp_1    vss sky130_fd_pr__res_high_po w=0.35 l=100
Xarelres2       arelramp_1    areldischarge vss sky130_fd_pr__res_high_po w=0.35 l=100
Xarelcap        arelramp      vss           sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xarelsense_n    arelsense     arelramp      vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xarelsense_p    arelsense     arelramp      vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xarelheld_n     arelheld      arelsense     vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xarelheld_p     arelheld      arelsense     vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ===========================================================================
* DAC enable and bits
* ===========================================================================
* On in the cathodic phase once cmain is seen closed, otherwise once steering
* is seen closed with the cathodic path open.
Xdaconlogic_n1  daconlogic    en            daconlogic_1  vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdaconlogic_n2  daconlogic_1  cath          daconlogic_2  vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdaconlogic_n3  daconlogic_2  cmain         vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdaconlogic_n4  daconlogic_1  cathodicb     daconlogic_3  vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdaconlogic_n5  daconlogic_3  steer         daconlogic_4  vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdaconlogic_n6  daconlogic_4  copen         vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdaconlogic_p1  daconlogic    en            vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdaconlogic_p2  daconlogic_5  cath          vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdaconlogic_p3  daconlogic_5  cmain         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdaconlogic_p4  daconlogic    cathodicb     daconlogic_5  vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdaconlogic_p5  daconlogic    steer         daconlogic_5  vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdaconlogic_p6  daconlogic    copen         daconlogic_5  vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fans out to five bit gates
Xdacon_n        dacon         daconlogic    vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdacon_p        dacon         daconlogic    vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit gates scaled to their loads, 40 fF (bit 0) to 190 fF (bit 4)
Xbb0_n1         bb0           code0         bb0_1         vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbb0_n2         bb0_1         dacon         vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbb0_p1         bb0           code0         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbb0_p2         bb0           dacon         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb0_n           b0            bb0           vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xb0_p           b0            bb0           vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbb1_n1         bb1           code1         bb1_1         vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbb1_n2         bb1_1         dacon         vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbb1_p1         bb1           code1         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbb1_p2         bb1           dacon         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb1_n           b1            bb1           vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xb1_p           b1            bb1           vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbb2_n1         bb2           code2         bb2_1         vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbb2_n2         bb2_1         dacon         vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbb2_p1         bb2           code2         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbb2_p2         bb2           dacon         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb2_n           b2            bb2           vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xb2_p           b2            bb2           vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xbb3_n1         bb3           code3         bb3_1         vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xbb3_n2         bb3_1         dacon         vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xbb3_p1         bb3           code3         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xbb3_p2         bb3           dacon         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xb3_n           b3            bb3           vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb3_p           b3            bb3           vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbb4_n1         bb4           code4         bb4_1         vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbb4_n2         bb4_1         dacon         vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbb4_p1         bb4           code4         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbb4_p2         bb4           dacon         vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xb4_n           b4            bb4           vss           vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xb4_p           b4            bb4           vdd           vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends opastim_driver
