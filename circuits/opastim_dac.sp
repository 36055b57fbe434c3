* ---------------------------------------------------------------------------
* opastim_dac.sp                 5-bit cascoded NMOS DAC and reference diode
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* One unit, 1 LSB (3.16 uA typical), steered to xn or to the dump
* ---------------------------------------------------------------------------
* Each unit runs whenever the channel is awake and b only steers it. Switching
* the cascode gates instead pulled vcn and vbn by half on every DAC edge and
* doubled the current for 100 ns.
.subckt opastim_dac_unit xn dump b bb vbn vcn vss
* W=6 L=6: Vov about 0.23 V and a unit sigma near 1 %, under the 1.4 % budget
xsource middle vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
* W=6 L=1: cascode near weak inversion, so it needs little headroom
xcascode drain vcn middle vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* W=1: a few mV at 3 uA with a full gate drive
xon   xn   b  drain vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump dump bb drain vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends opastim_dac_unit

* ---------------------------------------------------------------------------
* Reference unit, diode-connected at the cascode drain
* ---------------------------------------------------------------------------
.subckt opastim_dac_reference vbn vcn vss
xsource middle vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcascode vbn vcn middle vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends opastim_dac_reference

* ---------------------------------------------------------------------------
* Bit line filter, slows the steering edges to about 30 ns
* ---------------------------------------------------------------------------
* A dumped unit's drain sits near 2.2 V. Switched to xn with a sharp edge, its
* charge (about 0.3 pC at code 31) reached the electrode as a 60 uA spike.
* 93 kOhm and 0.29 pF spread it over the ramp.
.subckt opastim_dac_bitfilter b bb slow slowb vss
xrb   b  slow  vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbb  bb slowb vss sky130_fd_pr__res_high_po w=0.35 l=100
xcb   slow  vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcbb  slowb vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends opastim_dac_bitfilter

* ---------------------------------------------------------------------------
* DAC: 3-unit reference diode, bits of 1, 2, 4, 8 and 16 units
* ---------------------------------------------------------------------------
.subckt opastim_dac xn vbn vcn b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 s0 s1 s2 s3 s4 vdd vss

* bit line filters
xfilter0 b0 bb0 s0 sb0 vss opastim_dac_bitfilter
xfilter1 b1 bb1 s1 sb1 vss opastim_dac_bitfilter
xfilter2 b2 bb2 s2 sb2 vss opastim_dac_bitfilter
xfilter3 b3 bb3 s3 sb3 vss opastim_dac_bitfilter
xfilter4 b4 bb4 s4 sb4 vss opastim_dac_bitfilter

* reference diode, iref enters at vbn
xref0 vbn vcn vss opastim_dac_reference
xref1 vbn vcn vss opastim_dac_reference
xref2 vbn vcn vss opastim_dac_reference

* bit 0
xu0 xn vdd s0 sb0 vbn vcn vss opastim_dac_unit

* bit 1
xu1 xn vdd s1 sb1 vbn vcn vss opastim_dac_unit
xu2 xn vdd s1 sb1 vbn vcn vss opastim_dac_unit

* bit 2
xu3 xn vdd s2 sb2 vbn vcn vss opastim_dac_unit
xu4 xn vdd s2 sb2 vbn vcn vss opastim_dac_unit
xu5 xn vdd s2 sb2 vbn vcn vss opastim_dac_unit
xu6 xn vdd s2 sb2 vbn vcn vss opastim_dac_unit

* bit 3
xu7  xn vdd s3 sb3 vbn vcn vss opastim_dac_unit
xu8  xn vdd s3 sb3 vbn vcn vss opastim_dac_unit
xu9  xn vdd s3 sb3 vbn vcn vss opastim_dac_unit
xu10 xn vdd s3 sb3 vbn vcn vss opastim_dac_unit
xu11 xn vdd s3 sb3 vbn vcn vss opastim_dac_unit
xu12 xn vdd s3 sb3 vbn vcn vss opastim_dac_unit
xu13 xn vdd s3 sb3 vbn vcn vss opastim_dac_unit
xu14 xn vdd s3 sb3 vbn vcn vss opastim_dac_unit

* bit 4
xu15 xn vdd s4 sb4 vbn vcn vss opastim_dac_unit
xu16 xn vdd s4 sb4 vbn vcn vss opastim_dac_unit
xu17 xn vdd s4 sb4 vbn vcn vss opastim_dac_unit
xu18 xn vdd s4 sb4 vbn vcn vss opastim_dac_unit
xu19 xn vdd s4 sb4 vbn vcn vss opastim_dac_unit
xu20 xn vdd s4 sb4 vbn vcn vss opastim_dac_unit
xu21 xn vdd s4 sb4 vbn vcn vss opastim_dac_unit
xu22 xn vdd s4 sb4 vbn vcn vss opastim_dac_unit
xu23 xn vdd s4 sb4 vbn vcn vss opastim_dac_unit
xu24 xn vdd s4 sb4 vbn vcn vss opastim_dac_unit
xu25 xn vdd s4 sb4 vbn vcn vss opastim_dac_unit
xu26 xn vdd s4 sb4 vbn vcn vss opastim_dac_unit
xu27 xn vdd s4 sb4 vbn vcn vss opastim_dac_unit
xu28 xn vdd s4 sb4 vbn vcn vss opastim_dac_unit
xu29 xn vdd s4 sb4 vbn vcn vss opastim_dac_unit
xu30 xn vdd s4 sb4 vbn vcn vss opastim_dac_unit

.ends opastim_dac
