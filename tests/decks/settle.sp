settle unit deck
* ---------------------------------------------------------------------------
* settle.sp                      settling time on known waveforms
* ---------------------------------------------------------------------------

* overshoot to 1.1 at 1 us, straight down to 1.0 at 3 us: inside 2 % from
* 2.6 us, 1.6 us after the event
vover over 0 pwl 0 0 1u 0 1.001u 1.1 3.001u 1.0 10u 1.0
* sinking, -2 up to -1: inside 2 % from 5.98 us, 0.98 us after the event
vsink sink 0 pwl 0 0 5u 0 5.001u -2 6u -1 10u -1
* still rising through the final window, so it never settles
vramp ramp 0 pwl 0 0 1u 0 10u 2
* the overshoot again, then a dip from 6.5 to 7.5 us that the final
* sample at 6 us must not see; back inside 2 % 0.96 us after the dip
vdip dip 0 pwl 0 0 1u 0 1.001u 1.1 3.001u 1.0 6.5u 1.0 6.6u 0.5 7.5u 0.5 8.5u 1.0 10u 1.0
rdip dip 0 1k
* flat before the event, so it settles at once
vflat flat 0 pwl 0 0 0.5u 0 0.6u 1 10u 1
rover over 0 1k
rsink sink 0 1k
rramp ramp 0 1k
rflat flat 0 1k

.tran 10n 10u 0 10n

.control
run
let settle_band = 0.02

echo "@@case overshoot"
let settle_signal = v(over)
let settle_event = 1e-6
let settle_final_from = 8e-6
let settle_final_to = 10e-6
.include ../../benches/measure/settle.inc
let settle_us = settle_time * 1e6
print settle_final settle_us

echo "@@case last_sample"
let settle_final_from = 10e-6
let settle_final_to = 10e-6
.include ../../benches/measure/settle.inc
let settle_us = settle_time * 1e6
print settle_final settle_us

echo "@@case before_dip"
let settle_signal = v(dip)
let settle_final_from = 6e-6
let settle_final_to = 6e-6
.include ../../benches/measure/settle.inc
let settle_us = settle_time * 1e6
print settle_final settle_us

echo "@@case after_dip"
let settle_event = 7.5e-6
let settle_final_from = 10e-6
let settle_final_to = 10e-6
.include ../../benches/measure/settle.inc
let settle_us = settle_time * 1e6
print settle_final settle_us

echo "@@case sinking"
let settle_signal = v(sink)
let settle_event = 5e-6
let settle_final_from = 8e-6
.include ../../benches/measure/settle.inc
let settle_us = settle_time * 1e6
print settle_final settle_us

echo "@@case settled"
let settle_signal = v(flat)
let settle_event = 1e-6
let settle_final_from = 8e-6
.include ../../benches/measure/settle.inc
let settle_us = settle_time * 1e6
print settle_final settle_us

echo "@@case never"
let settle_signal = v(ramp)
.include ../../benches/measure/settle.inc
let never_us = settle_time * 1e6
print never_us

echo "@@case outside"
let settle_signal = v(over)
let settle_final_to = 12e-6
.include ../../benches/measure/settle.inc
let outside_us = settle_time * 1e6
print outside_us
.endc
.end
