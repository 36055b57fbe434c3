opastim startup bench
* ---------------------------------------------------------------------------
* startup.sp                     bias start-up after short and long ramps
* ---------------------------------------------------------------------------
.include ../circuits/opastim_stage.sp
.param vdd=3.3 vccd=1.8

* ---------------------------------------------------------------------------
* Short ramp, 1 us, then a dip
* ---------------------------------------------------------------------------
* Once both copies have settled, vdd falls to 2.0 V in 1 us at 1.05 ms,
* stays there for 10 us and is back at 1.062 ms.
vdd_short  vdd_short  0 pwl 0 0 1u {vdd} 1.05m {vdd} 1.051m 2.0 1.061m 2.0 1.062m {vdd}
vccd_short vccd_short 0 pwl 0 0 1u {vccd}
vret_short vret_short 0 pwl 0 0 1u {vdd/2}
xbias_short iref_short vdd_short 0 opastim_bias

* awake, code 0, trim code 8
ren_short   vccd_short en_short    2k
rcath_short 0          cath_short  2k
ranod_short 0          anod_short  2k
rc0_short   0          code0_short 2k
rc1_short   0          code1_short 2k
rc2_short   0          code2_short 2k
rc3_short   0          code3_short 2k
rc4_short   0          code4_short 2k
rt0_short   0          trim0_short 10k
rt1_short   0          trim1_short 10k
rt2_short   0          trim2_short 10k
rt3_short   vdd_short  trim3_short 10k

xstage_short out_short vret_short iref_short en_short cath_short anod_short 0
+ code0_short code1_short code2_short code3_short code4_short
+ trim0_short trim1_short trim2_short trim3_short vdd_short vccd_short 0 opastim_stage
relec_short out_short  elec_short 4k
celec_short elec_short vret_short 25n

* ---------------------------------------------------------------------------
* Long ramp, 1 ms
* ---------------------------------------------------------------------------
vdd_long  vdd_long  0 pwl 0 0 1m {vdd}
vccd_long vccd_long 0 pwl 0 0 1m {vccd}
vret_long vret_long 0 pwl 0 0 1m {vdd/2}
xbias_long iref_long vdd_long 0 opastim_bias

* awake, code 0, trim code 8
ren_long   vccd_long en_long    2k
rcath_long 0         cath_long  2k
ranod_long 0         anod_long  2k
rc0_long   0         code0_long 2k
rc1_long   0         code1_long 2k
rc2_long   0         code2_long 2k
rc3_long   0         code3_long 2k
rc4_long   0         code4_long 2k
rt0_long   0         trim0_long 10k
rt1_long   0         trim1_long 10k
rt2_long   0         trim2_long 10k
rt3_long   vdd_long  trim3_long 10k

xstage_long out_long vret_long iref_long en_long cath_long anod_long 0
+ code0_long code1_long code2_long code3_long code4_long
+ trim0_long trim1_long trim2_long trim3_long vdd_long vccd_long 0 opastim_stage
relec_long out_long  elec_long 4k
celec_long elec_long vret_long 25n

* ---------------------------------------------------------------------------
* Core branch current, time to within 2 % of its final value
* ---------------------------------------------------------------------------
* The current of the core's diode is probed, not iref, because a stage that
* fails to wake would hide a working bias. The final value of each ramp is
* its sample at 1.05 ms, the start of the dip, and after the dip the last
* sample. The dip's recovery counts from the dip's end, and a bias that
* comes back to another current than before the dip reads 1000 us.
* Unchanged devices are bypassed, which moved the slow corner's figure by
* 0.04 us, less than the 0.5 us step.
.options bypass=1

.control
save @m.xbias_short.xn1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xbias_long.xn1.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 10n 1.1m 0 0.5u

let nominal = 2.38e-6
let current_short = @m.xbias_short.xn1.msky130_fd_pr__nfet_g5v0d10v5[id]
let current_long = @m.xbias_long.xn1.msky130_fd_pr__nfet_g5v0d10v5[id]
let settle_band = 0.02

* ramps
let settle_signal = current_short
let settle_event = 1e-6
let settle_final_from = 1.05e-3
let settle_final_to = 1.05e-3
.include measure/settle.inc
let final_short = settle_final
let settle_short_us = settle_time * 1e6

let settle_signal = current_long
let settle_event = 1e-3
.include measure/settle.inc
let final_long = settle_final
let settle_long_us = settle_time * 1e6

* dip
let settle_signal = current_short
let settle_event = 1.062e-3
let settle_final_from = 1.1e-3
let settle_final_to = 1.1e-3
.include measure/settle.inc
let final_dip = settle_final
let dip_recovery_us = settle_time * 1e6

* figures
let core_short_ua = final_short * 1e6
let core_long_ua = final_long * 1e6
let core_dip_ua = final_dip * 1e6
print core_short_ua core_long_ua core_dip_ua settle_short_us settle_long_us
let settle_us = settle_short_us
if settle_long_us > settle_short_us
  let settle_us = settle_long_us
end
let wrong = abs(final_short / nominal - 1) gt 0.3 or abs(final_long / nominal - 1) gt 0.3
if wrong
  echo "settle_us = 1000"
else
  print settle_us
end
let lost = wrong or abs(final_dip / final_short - 1) gt settle_band
if lost
  echo "dip_recovery_us = 1000"
else
  print dip_recovery_us
end
.endc
.end
