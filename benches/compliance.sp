opastim compliance bench
* ---------------------------------------------------------------------------
* compliance.sp                  code-31 current at vret and vret +-0.9 V
* ---------------------------------------------------------------------------
.include ../circuits/opastim_stage.sp
.param vdd=3.3 vccd=1.8

* supplies and bias
vdd  vdd  0 pwl 0 0 1u {vdd}
vccd vccd 0 pwl 0 0 1u {vccd}
xbias iref vdd 0 opastim_bias

* one cathodic and one anodic phase of 30 us each, after one wake cycle
ven   en_s   0 pwl 0 0 10u 0 10.001u {vccd} 73.2u {vccd} 73.201u 0
vcath cath_s 0 pwl 0 0 13.2u 0 13.201u {vccd} 43.2u {vccd} 43.201u 0
vanod anod_s 0 pwl 0 0 43.2u 0 43.201u {vccd} 73.2u {vccd} 73.201u 0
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

xstage out iref en cath anod code0 code1 code2 code3 code4
+ trim0 trim1 trim2 trim3 vdd vccd 0 opastim_stage

* tester steps the output through vret, +0.9 V and -0.9 V in each phase
vret vret 0 {vdd/2}
vstep force vret pwl 0 0 23u 0 23.1u 0.9 33u 0.9 33.1u -0.9 43u -0.9 43.1u 0
+ 53u 0 53.1u 0.9 63u 0.9 63.1u -0.9 73.2u -0.9
vout out force 0

.tran 5n 74u 0 100n
.save i(vout)

.control
run
meas tran cath_mid  avg i(vout) from=20u to=22.8u
meas tran cath_high avg i(vout) from=30u to=32.8u
meas tran cath_low  avg i(vout) from=40u to=42.8u
meas tran anod_mid  avg i(vout) from=50u to=52.8u
meas tran anod_high avg i(vout) from=60u to=62.8u
meas tran anod_low  avg i(vout) from=70u to=72.8u
let errors = vector(4)
let errors[0] = 100 * abs(cath_high / cath_mid - 1)
let errors[1] = 100 * abs(cath_low / cath_mid - 1)
let errors[2] = 100 * abs(anod_high / anod_mid - 1)
let errors[3] = 100 * abs(anod_low / anod_mid - 1)
let error_pct = vecmax(errors)
print error_pct
.endc
.end
