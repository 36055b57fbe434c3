* ---------------------------------------------------------------------------
* opastim_stage.sp               one stimulator channel, shifters to output
* ---------------------------------------------------------------------------
.subckt opastim_stage out vret iref en cath anod short code0 code1 code2 code3
+ code4 trim0 trim1 trim2 trim3 vdd vccd vss

* level shifters
xshift_en   en    en_h    en_hb    vccd vdd vss opastim_lshift
xshift_cath cath  cath_h  cath_hb  vccd vdd vss opastim_lshift
xshift_anod anod  anod_h  anod_hb  vccd vdd vss opastim_lshift
xshift_c0   code0 code0_h code0_hb vccd vdd vss opastim_lshift
xshift_c1   code1 code1_h code1_hb vccd vdd vss opastim_lshift
xshift_c2   code2 code2_h code2_hb vccd vdd vss opastim_lshift
xshift_c3   code3 code3_h code3_hb vccd vdd vss opastim_lshift
xshift_c4   code4 code4_h code4_hb vccd vdd vss opastim_lshift

* edge order
xdriver en_h cath_h anod_h code0_h code1_h code2_h code3_h code4_h
+ steer steerb cweak cweakb cmain cmainb aweak aweakb amain amainb arel arelb
+ b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 s0 s1 s2 s3 s4 ready awake awakeb vdd vss
+ opastim_driver

* biases
xcbias iref awake awakeb vbn vcn vpc ready vdd vss opastim_cbias

* output stage
xcore out vbn vcn vpc en_h b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 s0 s1 s2 s3 s4
+ trim0 trim1 trim2 trim3 steer steerb cweak cweakb cmain cmainb
+ aweak aweakb amain amainb arel arelb vdd vss opastim_core

.ends opastim_stage
