opastim trim map bench
* ---------------------------------------------------------------------------
* trim_map.sp                    mirror ratio of every trim code, one run
* ---------------------------------------------------------------------------
.include ../circuits/opastim_stage.sp
.param vdd=3.3 vccd=1.8

* supplies and bias
vdd  vdd  0 pwl 0 0 1u {vdd}
vccd vccd 0 pwl 0 0 1u {vccd}
xbias iref vdd 0 opastim_bias

* anodic phase at code 31 from 8.2 us, after one wake cycle
ven   en_s   0 pwl 0 0 5u 0 5.001u {vccd}
vanod anod_s 0 pwl 0 0 8.2u 0 8.201u {vccd}
vcode code_s 0 {vccd}
ren   en_s   en   2k
rcath 0      cath 2k
ranod anod_s anod 2k
rc0 code_s code0 2k
rc1 code_s code1 2k
rc2 code_s code2 2k
rc3 code_s code3 2k
rc4 code_s code4 2k

* trim pins step through codes 0 to 15, one 2 us window each from 10 us
vtrim0 trim0_s 0 pwl 0 0 12u 0 12.001u {vdd} 14u {vdd}
+ 14.001u 0 16u 0 16.001u {vdd} 18u {vdd}
+ 18.001u 0 20u 0 20.001u {vdd} 22u {vdd}
+ 22.001u 0 24u 0 24.001u {vdd} 26u {vdd}
+ 26.001u 0 28u 0 28.001u {vdd} 30u {vdd}
+ 30.001u 0 32u 0 32.001u {vdd} 34u {vdd}
+ 34.001u 0 36u 0 36.001u {vdd} 38u {vdd}
+ 38.001u 0 40u 0 40.001u {vdd}
vtrim1 trim1_s 0 pwl 0 0 14u 0 14.001u {vdd} 18u {vdd}
+ 18.001u 0 22u 0 22.001u {vdd} 26u {vdd}
+ 26.001u 0 30u 0 30.001u {vdd} 34u {vdd}
+ 34.001u 0 38u 0 38.001u {vdd}
vtrim2 trim2_s 0 pwl 0 0 18u 0 18.001u {vdd} 26u {vdd}
+ 26.001u 0 34u 0 34.001u {vdd}
vtrim3 trim3_s 0 pwl 0 0 26u 0 26.001u {vdd}
rt0 trim0_s trim0 10k
rt1 trim1_s trim1 10k
rt2 trim2_s trim2 10k
rt3 trim3_s trim3 10k

xstage out iref en cath anod code0 code1 code2 code3 code4
+ trim0 trim1 trim2 trim3 vdd vccd 0 opastim_stage

* tester holds the output at vret
vret vret 0 {vdd/2}
vout out vret 0

.tran 10n 42u 0 200n
.save i(vout)

.control
run

* average current over the last 1.2 us of each window
meas tran i0  avg i(vout) from=10.8u  to=12u
meas tran i1  avg i(vout) from=12.8u  to=14u
meas tran i2  avg i(vout) from=14.8u  to=16u
meas tran i3  avg i(vout) from=16.8u  to=18u
meas tran i4  avg i(vout) from=18.8u  to=20u
meas tran i5  avg i(vout) from=20.8u  to=22u
meas tran i6  avg i(vout) from=22.8u  to=24u
meas tran i7  avg i(vout) from=24.8u  to=26u
meas tran i8  avg i(vout) from=26.8u  to=28u
meas tran i9  avg i(vout) from=28.8u  to=30u
meas tran i10 avg i(vout) from=30.8u  to=32u
meas tran i11 avg i(vout) from=32.8u  to=34u
meas tran i12 avg i(vout) from=34.8u  to=36u
meas tran i13 avg i(vout) from=36.8u  to=38u
meas tran i14 avg i(vout) from=38.8u  to=40u
meas tran i15 avg i(vout) from=40.8u  to=42u

* deviation of each code's ratio to code 8 from 0.94 + 0.0075 code
let current = vector(16)
let current[0]  = i0
let current[1]  = i1
let current[2]  = i2
let current[3]  = i3
let current[4]  = i4
let current[5]  = i5
let current[6]  = i6
let current[7]  = i7
let current[8]  = i8
let current[9]  = i9
let current[10] = i10
let current[11] = i11
let current[12] = i12
let current[13] = i13
let current[14] = i14
let current[15] = i15
let code = vector(16)
let deviation = 100 * (current / current[8] / (0.94 + 0.0075 * code) - 1)
let map_error_pct = vecmax(abs(deviation))
let step_pct = 100 * (current[15] - current[0]) / current[8] / 15
let code0_pct = deviation[0]
let code7_pct = deviation[7]
let code15_pct = deviation[15]
let full_scale_ua = current[8] * 1e6
print full_scale_ua step_pct code0_pct code7_pct code15_pct map_error_pct
.endc
.end
