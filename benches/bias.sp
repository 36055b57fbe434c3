opastim bias bench
* ---------------------------------------------------------------------------
* bias.sp                        reference current into a 3-unit diode
* ---------------------------------------------------------------------------
.param vdd=3.3

* ---------------------------------------------------------------------------
* Reference diode as in the stage, three cascoded units
* ---------------------------------------------------------------------------
* The cascode gates are tied to the input, which puts the input near the
* 1.0 to 1.5 V that the stage's own diode holds.
.subckt bias_load in en enb vdd vss
xgaten in en  top vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgatep in enb top vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas0  top top mid0 vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcas1  top top mid1 vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcas2  top top mid2 vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsrc0  mid0 top vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsrc1  mid1 top vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsrc2  mid2 top vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends bias_load

* ---------------------------------------------------------------------------
* Bias and load
* ---------------------------------------------------------------------------
vdd  vdd 0 pwl 0 0 1u {vdd}
xbias iref vdd 0 opastim_bias

* awake until 40 us, then asleep with the gate open
ven  en_s  0 pwl 0 0 1u {vdd} 40u {vdd} 40.001u 0
venb enb_s 0 pwl 0 0 40u 0 40.001u {vdd}
ren  en_s  en  2k
renb enb_s enb 2k
vsense iref load 0
xload load en enb vdd 0 bias_load

.control
save i(vdd) i(vsense) @m.xbias.xn1.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 10n 60u
let core = @m.xbias.xn1.msky130_fd_pr__nfet_g5v0d10v5[id]
meas tran iref   avg i(vsense) from=30u to=40u
meas tran supply avg i(vdd)    from=30u to=40u
meas tran awake  avg core      from=30u to=40u
meas tran asleep avg core      from=50u to=60u

* figures
let iref_ua  = abs(iref) * 1e6
let idd_ua   = abs(supply) * 1e6
let core_ua  = awake * 1e6
let shift_pct = abs(asleep / awake - 1) * 100
print iref_ua idd_ua core_ua shift_pct
.endc
.end
