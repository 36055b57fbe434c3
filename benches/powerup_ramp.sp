opastim power-up ramp bench
* ---------------------------------------------------------------------------
* powerup_ramp.sp                charge into the electrode from t = 0
* ---------------------------------------------------------------------------
.include ../circuits/opastim_stage.sp
.param vdd=3.3 vccd=1.8

* Two stages, vdd ramped in 1 us and in 1 ms, vccd absent until 10 us
* after each ramp, logic outputs low as a logic block without its supply
* gives them.
vdd_fast vdd_fast 0 pwl 0 0 1u {vdd}
vdd_slow vdd_slow 0 pwl 0 0 1m {vdd}
vccd_fast vccd_fast 0 pwl 0 0 11u 0 12u {vccd}
vccd_slow vccd_slow 0 pwl 0 0 1.01m 0 1.011m {vccd}
vret_fast vret_fast 0 pwl 0 0 1u {vdd/2}
vret_slow vret_slow 0 pwl 0 0 1m {vdd/2}

* logic inputs low, trim code 8
rlow0 0 en    2k
rlow1 0 cath  2k
rlow2 0 anod  2k
rlow3 0 short 2k
rlow4 0 code  2k

xbias_fast iref_fast vdd_fast 0 opastim_bias
xfast out_fast vret_fast iref_fast en cath anod short code code code code code
+ 0 0 0 vdd_fast vdd_fast vccd_fast 0 opastim_stage
vprobe_fast out_fast probe_fast 0
relec_fast probe_fast electrode_fast 4k
celec_fast electrode_fast vret_fast 25n

xbias_slow iref_slow vdd_slow 0 opastim_bias
xslow out_slow vret_slow iref_slow en cath anod short code code code code code
+ 0 0 0 vdd_slow vdd_slow vccd_slow 0 opastim_stage
vprobe_slow out_slow probe_slow 0
relec_slow probe_slow electrode_slow 4k
celec_slow electrode_slow vret_slow 25n

.tran 5n 1.02m 0 1u
.save i(vprobe_fast) i(vprobe_slow) v(out_fast) v(out_slow)
+ v(xfast.cweak) v(xfast.cmain) v(xfast.aweak) v(xfast.amain)
+ v(xfast.cweakb) v(xfast.cmainb) v(xfast.aweakb) v(xfast.amainb)
+ v(xslow.cweak) v(xslow.cmain) v(xslow.aweak) v(xslow.amain)
+ v(xslow.cweakb) v(xslow.cmainb) v(xslow.aweakb) v(xslow.amainb)

.control
run

* charge into the electrode from t = 0 until vccd rises
let qfast = abs(i(vprobe_fast))
let qslow = abs(i(vprobe_slow))
meas tran q_fast integ qfast from=0 to=11u
meas tran q_slow integ qslow from=0 to=1.01m
let charge_fast_pc = q_fast * 1e12
let charge_slow_pc = q_slow * 1e12
let charge_pc = max(charge_fast_pc, charge_slow_pc)

* Largest gate drive of any output switch's half while vccd is absent:
* true gate above out for the NMOS halves, out above the complement for
* the PMOS halves. max() of two vectors gives a scalar in ngspice, so the
* running maximum is taken point by point.
let drive_fast = v(xfast.cweak) - v(out_fast)
let next = v(xfast.cmain) - v(out_fast)
let drive_fast = (drive_fast + next + abs(drive_fast - next)) / 2
let next = v(xfast.aweak) - v(out_fast)
let drive_fast = (drive_fast + next + abs(drive_fast - next)) / 2
let next = v(xfast.amain) - v(out_fast)
let drive_fast = (drive_fast + next + abs(drive_fast - next)) / 2
let next = v(out_fast) - v(xfast.cweakb)
let drive_fast = (drive_fast + next + abs(drive_fast - next)) / 2
let next = v(out_fast) - v(xfast.cmainb)
let drive_fast = (drive_fast + next + abs(drive_fast - next)) / 2
let next = v(out_fast) - v(xfast.aweakb)
let drive_fast = (drive_fast + next + abs(drive_fast - next)) / 2
let next = v(out_fast) - v(xfast.amainb)
let drive_fast = (drive_fast + next + abs(drive_fast - next)) / 2
let drive_slow = v(xslow.cweak) - v(out_slow)
let next = v(xslow.cmain) - v(out_slow)
let drive_slow = (drive_slow + next + abs(drive_slow - next)) / 2
let next = v(xslow.aweak) - v(out_slow)
let drive_slow = (drive_slow + next + abs(drive_slow - next)) / 2
let next = v(xslow.amain) - v(out_slow)
let drive_slow = (drive_slow + next + abs(drive_slow - next)) / 2
let next = v(out_slow) - v(xslow.cweakb)
let drive_slow = (drive_slow + next + abs(drive_slow - next)) / 2
let next = v(out_slow) - v(xslow.cmainb)
let drive_slow = (drive_slow + next + abs(drive_slow - next)) / 2
let next = v(out_slow) - v(xslow.aweakb)
let drive_slow = (drive_slow + next + abs(drive_slow - next)) / 2
let next = v(out_slow) - v(xslow.amainb)
let drive_slow = (drive_slow + next + abs(drive_slow - next)) / 2
meas tran gate_fast_v max drive_fast from=0 to=11u
meas tran gate_slow_v max drive_slow from=0 to=1.01m
let gate_drive_v = max(gate_fast_v, gate_slow_v)
print charge_pc charge_fast_pc charge_slow_pc gate_drive_v
.endc
.end
