* ---------------------------------------------------------------------------
* opastim_switches.sp            output, weak and steering switches
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Main switch, transmission gate
* ---------------------------------------------------------------------------
* Equal halves, 30/0.5 each: near vret their overlap and channel charges are
* close in size and of opposite sign, so an opening switch leaves little net
* charge on the output. About 250 Ohm with the output at
* vret, and under 45 mV at 100 uA at vret +-0.9 V.
.subckt opastim_main_switch x out on onb vdd vss
xn x on  out vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp x onb out vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends opastim_main_switch

* ---------------------------------------------------------------------------
* Weak switch, small transmission gate and poly resistor
* ---------------------------------------------------------------------------
* res_high_po 0.35 x 60: about 57 kOhm typical and 48 kOhm at the low
* resistor corner, so the equalisation current stays under 65 uA.
.subckt opastim_weak_switch x out on onb vdd vss
xn x on  mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp x onb mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr mid out vss sky130_fd_pr__res_high_po w=0.35 l=60
.ends opastim_weak_switch

* ---------------------------------------------------------------------------
* Steering switch, joins xn to the mirror input outside the cathodic phase
* ---------------------------------------------------------------------------
* Sized for 100 uA near 2.1 V, where the NMOS half is weak.
.subckt opastim_steer_switch xn vg on onb vdd vss
xn xn on  vg vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp xn onb vg vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends opastim_steer_switch

* ---------------------------------------------------------------------------
* Shorting switch, joins the output to the return in Short
* ---------------------------------------------------------------------------
* res_generic_po 1 x 80, about 3.9 kOhm typical and 3.4 to 4.5 kOhm at the
* resistor corners: from an electrode charged to vret +-0.9 V the onset
* current stays under 125 uA. The gate sits at the vret end, where both of
* its halves conduct, so the main switch's halves serve unchanged.
.subckt opastim_short_switch out vret on onb vdd vss
xr out mid sky130_fd_pr__res_generic_po w=1 l=80
xn mid on  vret vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp mid onb vret vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends opastim_short_switch
