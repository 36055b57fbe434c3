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

* anodic phase at code 31 from 6.7 us, after one wake cycle
ven   en_s   0 pwl 0 0 3.5u 0 3.501u {vccd}
vanod anod_s 0 pwl 0 0 6.7u 0 6.701u {vccd}
vcode code_s 0 {vccd}
ren   en_s   en   2k
rcath 0      cath 2k
ranod anod_s anod 2k
rc0 code_s code0 2k
rc1 code_s code1 2k
rc2 code_s code2 2k
rc3 code_s code3 2k
rc4 code_s code4 2k

* trim pins step through codes 0 to 15, one 1.6 us window each from 8 us
vtrim0 trim0_s 0 pwl 0 0 9.6u 0 9.601u {vdd} 11.2u {vdd}
+ 11.201u 0 12.8u 0 12.801u {vdd} 14.4u {vdd}
+ 14.401u 0 16u 0 16.001u {vdd} 17.6u {vdd}
+ 17.601u 0 19.2u 0 19.201u {vdd} 20.8u {vdd}
+ 20.801u 0 22.4u 0 22.401u {vdd} 24u {vdd}
+ 24.001u 0 25.6u 0 25.601u {vdd} 27.2u {vdd}
+ 27.201u 0 28.8u 0 28.801u {vdd} 30.4u {vdd}
+ 30.401u 0 32u 0 32.001u {vdd}
vtrim1 trim1_s 0 pwl 0 0 11.2u 0 11.201u {vdd} 14.4u {vdd}
+ 14.401u 0 17.6u 0 17.601u {vdd} 20.8u {vdd}
+ 20.801u 0 24u 0 24.001u {vdd} 27.2u {vdd}
+ 27.201u 0 30.4u 0 30.401u {vdd}
vtrim2 trim2_s 0 pwl 0 0 14.4u 0 14.401u {vdd} 20.8u {vdd}
+ 20.801u 0 27.2u 0 27.201u {vdd}
vtrim3 trim3_s 0 pwl 0 0 20.8u 0 20.801u {vdd}
rt0 trim0_s trim0 10k
rt1 trim1_s trim1 10k
rt2 trim2_s trim2 10k
rt3 trim3_s trim3 10k

xstage out vret iref en cath anod 0 code0 code1 code2 code3 code4
+ trim0 trim1 trim2 trim3 vdd vccd 0 opastim_stage

* tester holds the output at vret
vret vret 0 {vdd/2}
vout out vret 0

.tran 10n 33.6u 0 200n
.save i(vout)

.control
run

* average current over the last 1 us of each window
let window_signal = i(vout)
set window_bounds = ( "8.6u" "9.6u" "10.2u" "11.2u" "11.8u" "12.8u" "13.4u" "14.4u"
+ "15u" "16u" "16.6u" "17.6u" "18.2u" "19.2u" "19.8u" "20.8u" "21.4u" "22.4u"
+ "23u" "24u" "24.6u" "25.6u" "26.2u" "27.2u" "27.8u" "28.8u" "29.4u" "30.4u"
+ "31u" "32u" "32.6u" "33.6u" )
.include measure/window.inc
let current = window_mean

* deviation of each code's ratio to code 8 from 0.94 + 0.0075 code
let map_current = current
.include measure/map.inc
let deviation = map_deviation_pct
let step_pct = 100 * (current[15] - current[0]) / current[8] / 15
let code0_pct = deviation[0]
let code7_pct = deviation[7]
let code15_pct = deviation[15]
let full_scale_ua = current[8] * 1e6
print full_scale_ua step_pct code0_pct code7_pct code15_pct map_error_pct

* every code's ratio to code 8, for the datasheet
let ratio_code0  = current[0]  / current[8]
let ratio_code1  = current[1]  / current[8]
let ratio_code2  = current[2]  / current[8]
let ratio_code3  = current[3]  / current[8]
let ratio_code4  = current[4]  / current[8]
let ratio_code5  = current[5]  / current[8]
let ratio_code6  = current[6]  / current[8]
let ratio_code7  = current[7]  / current[8]
let ratio_code8  = current[8]  / current[8]
let ratio_code9  = current[9]  / current[8]
let ratio_code10 = current[10] / current[8]
let ratio_code11 = current[11] / current[8]
let ratio_code12 = current[12] / current[8]
let ratio_code13 = current[13] / current[8]
let ratio_code14 = current[14] / current[8]
let ratio_code15 = current[15] / current[8]
print ratio_code0 ratio_code1 ratio_code2 ratio_code3
print ratio_code4 ratio_code5 ratio_code6 ratio_code7
print ratio_code8 ratio_code9 ratio_code10 ratio_code11
print ratio_code12 ratio_code13 ratio_code14 ratio_code15
.endc
.end
