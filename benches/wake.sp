opastim wake bench
* ---------------------------------------------------------------------------
* wake.sp                        settling from enable, bias running
* ---------------------------------------------------------------------------
.include ../circuits/opastim_stage.sp
.param vdd=3.3 vccd=1.8

* supplies, bias already running
vdd  vdd  0 pwl 0 0 1u {vdd}
vccd vccd 0 pwl 0 0 1u {vccd}
xbias iref vdd 0 opastim_bias

* logic inputs through a cell's drive: cathodic request with en at 4 us,
* sleep at 11.5 us, anodic request with en at 15.5 us
ven   en_s   0 pwl 0 0 4u 0 4.001u {vccd} 11.5u {vccd} 11.501u 0 15.5u 0 15.501u {vccd}
vcath cath_s 0 pwl 0 0 4u 0 4.001u {vccd} 11.5u {vccd} 11.501u 0
vanod anod_s 0 pwl 0 0 15.5u 0 15.501u {vccd}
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

* tester holds the output at vret
vret vret 0 {vdd/2}
vout out vret 0

* 2 ns steps at most: with 5 ns the DAC's turn-on transient reads 6 % high
.tran 1n 23u 0 2n
.save i(vout)

.control
run
meas tran final_cath avg i(vout) from=9u to=11u
meas tran final_anod avg i(vout) from=20.5u to=22.5u
let err_cath = abs(i(vout) - final_cath) - 0.02 * abs(final_cath)
let err_anod = abs(i(vout) - final_anod) - 0.02 * abs(final_anod)
meas tran cross_cath when err_cath=0 cross=last from=4u to=9u
meas tran cross_anod when err_anod=0 cross=last from=15.5u to=20.5u
let settle_cath_us = (cross_cath - 4e-6) * 1e6
let settle_anod_us = (cross_anod - 15.5e-6) * 1e6
let settle_us = settle_cath_us
if settle_anod_us > settle_cath_us
  let settle_us = settle_anod_us
end

* largest output current, both phases
meas tran imax max i(vout) from=2u to=23u
meas tran imin min i(vout) from=2u to=23u
let peak_ua = abs(imax) * 1e6
if abs(imin) > abs(imax)
  let peak_ua = abs(imin) * 1e6
end
print settle_cath_us settle_anod_us settle_us peak_ua
.endc
.end
