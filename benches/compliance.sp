opastim compliance bench
* ---------------------------------------------------------------------------
* compliance.sp                  code-31 current against output voltage
* ---------------------------------------------------------------------------
.include ../circuits/opastim_stage.sp
.param vdd=3.3 vccd=1.8

* supplies and bias
vdd  vdd  0 pwl 0 0 1u {vdd}
vccd vccd 0 pwl 0 0 1u {vccd}
xbias iref vdd 0 opastim_bias

* one cathodic and one anodic phase of 26 us each, after one wake cycle
ven   en_s   0 pwl 0 0 10u 0 10.001u {vccd} 65.2u {vccd} 65.201u 0
vcath cath_s 0 pwl 0 0 13.2u 0 13.201u {vccd} 39.2u {vccd} 39.201u 0
vanod anod_s 0 pwl 0 0 39.2u 0 39.201u {vccd} 65.2u {vccd} 65.201u 0
vcode code_s 0 {vccd}
ren   en_s   en   2k
rcath cath_s cath 2k
ranod anod_s anod 2k
rc0 code_s code0 2k
rc1 code_s code1 2k
rc2 code_s code2 2k
rc3 code_s code3 2k
rc4 code_s code4 2k

* trim code 8
rt0 0   trim0 10k
rt1 0   trim1 10k
rt2 0   trim2 10k
rt3 vdd trim3 10k

xstage out vret iref en cath anod 0 code0 code1 code2 code3 code4
+ trim0 trim1 trim2 trim3 vdd vccd 0 opastim_stage

* tester holds the output at vret, then steps it 0.3 V at a time
* Each phase sweeps away from vret on the side where its own devices keep
* their headroom first, so the +-0.9 V points are never reached from a
* point where the output devices have left saturation.
vret vret 0 {vdd/2}
vstep force vret pwl 0 0
+ 23u 0        23.1u 0.3    25u 0.3      25.1u 0.6    27u 0.6      27.1u 0.9
+ 29u 0.9      29.1u 1.2    31u 1.2      31.1u -0.3   33u -0.3     33.1u -0.6
+ 35u -0.6     35.1u -0.9   37u -0.9     37.1u -1.2   39u -1.2     39.1u 0
+ 49u 0        49.1u -0.3   51u -0.3     51.1u -0.6   53u -0.6     53.1u -0.9
+ 55u -0.9     55.1u -1.2   57u -1.2     57.1u 0.3    59u 0.3      59.1u 0.6
+ 61u 0.6      61.1u 0.9    63u 0.9      63.1u 1.2    65.2u 1.2
vout out force 0

.tran 5n 66u 0 100n
.save i(vout)

.control
run

* at vret, 6.8 us into each phase
meas tran cath_mid avg i(vout) from=20u to=22.8u
meas tran anod_mid avg i(vout) from=46u to=48.8u

* sweep, 1 to 1.8 us into each 2 us step
meas tran cath_p300  avg i(vout) from=24u to=24.8u
meas tran cath_p600  avg i(vout) from=26u to=26.8u
meas tran cath_p900  avg i(vout) from=28u to=28.8u
meas tran cath_p1200 avg i(vout) from=30u to=30.8u
meas tran cath_m300  avg i(vout) from=32u to=32.8u
meas tran cath_m600  avg i(vout) from=34u to=34.8u
meas tran cath_m900  avg i(vout) from=36u to=36.8u
meas tran cath_m1200 avg i(vout) from=38u to=38.8u
meas tran anod_m300  avg i(vout) from=50u to=50.8u
meas tran anod_m600  avg i(vout) from=52u to=52.8u
meas tran anod_m900  avg i(vout) from=54u to=54.8u
meas tran anod_m1200 avg i(vout) from=56u to=56.8u
meas tran anod_p300  avg i(vout) from=58u to=58.8u
meas tran anod_p600  avg i(vout) from=60u to=60.8u
meas tran anod_p900  avg i(vout) from=62u to=62.8u
meas tran anod_p1200 avg i(vout) from=64u to=64.8u

* limit figure: the +-0.9 V points against vret
let change_values = vector(4)
let change_values[0] = cath_p900
let change_values[1] = cath_m900
let change_values[2] = anod_p900
let change_values[3] = anod_m900
let change_references = vector(4)
let change_references[0] = cath_mid
let change_references[1] = cath_mid
let change_references[2] = anod_mid
let change_references[3] = anod_mid
.include measure/change.inc
let error_pct = change_worst_pct
print error_pct

* current magnitudes along the sweep, for the datasheet
let cathodic_minus1200mv_ua = abs(cath_m1200) * 1e6
let cathodic_minus900mv_ua  = abs(cath_m900)  * 1e6
let cathodic_minus600mv_ua  = abs(cath_m600)  * 1e6
let cathodic_minus300mv_ua  = abs(cath_m300)  * 1e6
let cathodic_0mv_ua         = abs(cath_mid)   * 1e6
let cathodic_plus300mv_ua   = abs(cath_p300)  * 1e6
let cathodic_plus600mv_ua   = abs(cath_p600)  * 1e6
let cathodic_plus900mv_ua   = abs(cath_p900)  * 1e6
let cathodic_plus1200mv_ua  = abs(cath_p1200) * 1e6
let anodic_minus1200mv_ua   = abs(anod_m1200) * 1e6
let anodic_minus900mv_ua    = abs(anod_m900)  * 1e6
let anodic_minus600mv_ua    = abs(anod_m600)  * 1e6
let anodic_minus300mv_ua    = abs(anod_m300)  * 1e6
let anodic_0mv_ua           = abs(anod_mid)   * 1e6
let anodic_plus300mv_ua     = abs(anod_p300)  * 1e6
let anodic_plus600mv_ua     = abs(anod_p600)  * 1e6
let anodic_plus900mv_ua     = abs(anod_p900)  * 1e6
let anodic_plus1200mv_ua    = abs(anod_p1200) * 1e6
print cathodic_minus1200mv_ua cathodic_minus900mv_ua cathodic_minus600mv_ua
print cathodic_minus300mv_ua cathodic_0mv_ua cathodic_plus300mv_ua
print cathodic_plus600mv_ua cathodic_plus900mv_ua cathodic_plus1200mv_ua
print anodic_minus1200mv_ua anodic_minus900mv_ua anodic_minus600mv_ua
print anodic_minus300mv_ua anodic_0mv_ua anodic_plus300mv_ua
print anodic_plus600mv_ua anodic_plus900mv_ua anodic_plus1200mv_ua
.endc
.end
