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
xshift_sh   short short_h short_hb vccd vdd vss opastim_lshift

* logic supply loss
* The shifters keep their last state when vccd falls, so en and the phases
* are forced low and shorting is requested from the vdd domain.
xvccdsense  vccd vret vccdok vccdlost vdd vss opastim_vccdsense
xen_q       en_hb vccdlost   en_q    vdd vss opastim_nor2 wn=2 wp=8
xcath_q     cath_hb vccdlost cath_q  vdd vss opastim_nor2 wn=2 wp=8
xanod_q     anod_hb vccdlost anod_q  vdd vss opastim_nor2 wn=2 wp=8
xshort_q    short_hb vccdok  short_q vdd vss opastim_nand2

* edge order
xdriver en_q cath_q anod_q code0_h code1_h code2_h code3_h code4_h short_q
+ steer steerb cweak cweakb cmain cmainb aweak aweakb amain amainb arel arelb
+ shortg shortgb
+ b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 s0 s1 s2 s3 s4 ready awake awakeb mirroren
+ vdd vss opastim_driver

* biases
xcbias iref awake awakeb vbn vcn vpc ready vdd vss opastim_cbias

* output stage
xcore out vbn vcn vpc mirroren b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 s0 s1 s2 s3 s4
+ trim0 trim1 trim2 trim3 steer steerb cweak cweakb cmain cmainb
+ aweak aweakb amain amainb arel arelb vret shortg shortgb vdd vss opastim_core

* estimated wire loads
* Until the stage is drawn, each net between blocks carries metal 1 and 2
* at about 0.1 fF/um: 50 um from a shifter or the detector to the driver,
* 100 um from the cascode bias to the core and the driver, and 200 um for
* iref from the shared bias. The core's extraction holds its own trunks
* from its ports.
cwire_en    en_q    vss 5f
cwire_cath  cath_q  vss 5f
cwire_anod  anod_q  vss 5f
cwire_short short_q vss 5f
cwire_c0    code0_h vss 5f
cwire_c1    code1_h vss 5f
cwire_c2    code2_h vss 5f
cwire_c3    code3_h vss 5f
cwire_c4    code4_h vss 5f
cwire_vbn   vbn     vss 10f
cwire_vcn   vcn     vss 10f
cwire_vpc   vpc     vss 10f
cwire_ready ready   vss 10f
cwire_awake awake   vss 10f
cwire_awakb awakeb  vss 10f
cwire_iref  iref    vss 20f

.ends opastim_stage
