across unit deck
* ---------------------------------------------------------------------------
* across.sp                      difference at a gate's edge, known waveforms
* ---------------------------------------------------------------------------

* gates rise through 1.5 V at 2 us and at 6 us; the stay gate never does
vfirst_gate  first_gate  0 pwl 0 0 1.9u 0 2.1u 3 8u 3
vsecond_gate second_gate 0 pwl 0 0 5.9u 0 6.1u 3 8u 3
vstay        stay        0 pwl 0 0 8u 1
* out at 1.6 V; x sits 0.3 V above it at 2 us and 0.2 V below at 6 us,
* and y 0.05 V below at 2 us and 0.4 V above at 6 us
vout out 0 1.6
vx   x   0 pwl 0 2.2 1u 2.2 2u 1.9 4u 1.9 6u 1.4 8u 1.4
vy   y   0 pwl 0 1.55 2u 1.55 4u 1.7 6u 2.0 8u 2.0
rout out 0 1k
rx   x   0 1k
ry   y   0 1k

.tran 10n 8u 0 10n

.control
run
let crossing_level = 1.5
let crossing_after = 0

echo "@@case first"
let across_time = -1
set crossing_signal = "v(first_gate)"
set crossing_edge = rise
.include ../../benches/measure/crossing.inc
if crossing_ok
  let across_time = crossing_time
end
let across_signal = v(x) - v(out)
.include ../../benches/measure/across.inc
let first_mv = across_magnitude * 1e3
let across_signal = v(y) - v(out)
.include ../../benches/measure/across.inc
let other_mv = across_magnitude * 1e3
let worst_mv = max(first_mv, other_mv)
print first_mv other_mv worst_mv

echo "@@case last"
let across_time = -1
set crossing_signal = "v(second_gate)"
.include ../../benches/measure/crossing.inc
if crossing_ok
  let across_time = crossing_time
end
let across_signal = v(x) - v(out)
.include ../../benches/measure/across.inc
let first_mv = across_magnitude * 1e3
let across_signal = v(y) - v(out)
.include ../../benches/measure/across.inc
let last_mv = across_magnitude * 1e3
let worst_mv = max(first_mv, last_mv)
print first_mv last_mv worst_mv

echo "@@case never"
let across_time = -1
set crossing_signal = "v(stay)"
.include ../../benches/measure/crossing.inc
if crossing_ok
  let across_time = crossing_time
end
let across_signal = v(x) - v(out)
.include ../../benches/measure/across.inc
let never_mv = across_magnitude * 1e3
print never_mv
.endc
.end
