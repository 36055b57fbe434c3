charge unit deck
* ---------------------------------------------------------------------------
* charge.sp                      phase and net charge on known pulses
* ---------------------------------------------------------------------------

* -100 uA for 10 us, then +99 uA or +101 uA for 10 us: 1 nC and 1 % either
* way; a lone anodic phase has no cathodic charge
vlow  low  0 pwl 0 0 1u 0 1.001u -100u 11u -100u 11.001u 0 12u 0 12.001u 99u  22u 99u  22.001u 0 24u 0
vhigh high 0 pwl 0 0 1u 0 1.001u -100u 11u -100u 11.001u 0 12u 0 12.001u 101u 22u 101u 22.001u 0 24u 0
vanod anod 0 pwl 0 0 12u 0 12.001u 99u 22u 99u 22.001u 0 24u 0
rlow  low  0 1k
rhigh high 0 1k
ranod anod 0 1k

.tran 10n 24u 0 10n

.control
run
let charge_from = 0
let charge_to = 24e-6

echo "@@case anodic_lower"
let charge_signal = v(low)
.include ../../benches/measure/charge.inc
let phase_nc = charge_cathodic * 1e9
let share_pct = charge_share_pct
print phase_nc share_pct

echo "@@case anodic_higher"
let charge_signal = v(high)
.include ../../benches/measure/charge.inc
let phase_nc = charge_cathodic * 1e9
let share_pct = charge_share_pct
print phase_nc share_pct

echo "@@case cathodic_only"
let charge_to = 11.5e-6
.include ../../benches/measure/charge.inc
let share_pct = charge_share_pct
print share_pct

echo "@@case no_cathodic"
let charge_signal = v(anod)
let charge_to = 24e-6
.include ../../benches/measure/charge.inc
let never_pct = charge_share_pct
print never_pct

echo "@@case outside"
let charge_signal = v(low)
let charge_to = 30e-6
.include ../../benches/measure/charge.inc
let outside_pct = charge_share_pct
print outside_pct
.endc
.end
