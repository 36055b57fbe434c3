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

* logic inputs through a cell's drive: a cathodic phase of 31 cycles with en
* at 4 us, sleep at 103.2 us, an anodic phase of 31 cycles with en at
* 107.2 us
ven   en_s   0 pwl 0 0 4u 0 4.001u {vccd} 103.2u {vccd} 103.201u 0 107.2u 0 107.201u {vccd}
vcath cath_s 0 pwl 0 0 4u 0 4.001u {vccd} 103.2u {vccd} 103.201u 0
vanod anod_s 0 pwl 0 0 107.2u 0 107.201u {vccd}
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

* The edges need fine steps: with a 5 ns maximum step the DAC's turn-on
* transient read 6 % high. Tighter truncation and Newton tolerances
* (trtol=1, reltol=1e-4) shrink the steps at the edges alone, so the flat
* phases run at 100 ns. At slow the wake transient's peak read 0.07 % below
* a run with 0.25 ns steps, and 0.04 % below with 2 ns steps throughout.
.options trtol=1 reltol=1e-4
.tran 1n 206.4u 0 100n
.save i(vout)

.control
run

* settling from en to 2 % of the mean over the last 5 us of each phase
let settle_signal = i(vout)
let settle_band = 0.02
let settle_event = 4e-6
let settle_final_from = 98.2e-6
let settle_final_to = 103.2e-6
.include measure/settle.inc
let settle_cath_us = settle_time * 1e6

let settle_event = 107.2e-6
let settle_final_from = 201.4e-6
let settle_final_to = 206.4e-6
.include measure/settle.inc
let settle_anod_us = settle_time * 1e6

let settle_us = settle_cath_us
if settle_anod_us > settle_cath_us
  let settle_us = settle_anod_us
end

* largest output current, both phases
let peak_signal = i(vout)
let peak_from = 2e-6
let peak_to = 206.4e-6
.include measure/peak.inc
let peak_ua = peak_magnitude * 1e6
print settle_cath_us settle_anod_us settle_us peak_ua
.endc
.end
