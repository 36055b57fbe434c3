* ---------------------------------------------------------------------------
* opastim_core.sp                DAC, trimmed mirror and output switches
* ---------------------------------------------------------------------------
.subckt opastim_core out vbn vcn vpc en b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4
+ s0 s1 s2 s3 s4
+ trim0 trim1 trim2 trim3 steer steerb cweak cweakb cmain cmainb
+ aweak aweakb amain amainb arel arelb vret short shortb vdd vss

* current sink and source
xdac xn vbn vcn b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 s0 s1 s2 s3 s4 vdd vss opastim_dac
xmirror vg xp vpc en arel arelb trim0 trim1 trim2 trim3 vdd vss opastim_mirror

* steering
xsteer xn vg steer steerb vdd vss opastim_steer_switch

* cathodic path
xcweak xn out cweak cweakb vdd vss opastim_weak_switch
xcmain xn out cmain cmainb vdd vss opastim_main_switch

* anodic path
xaweak xp out aweak aweakb vdd vss opastim_weak_switch
xamain xp out amain amainb vdd vss opastim_main_switch

* shorting path
xshort out vret short shortb vdd vss opastim_short_switch

.ends opastim_core
