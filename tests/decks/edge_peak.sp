edge peak unit deck
* ---------------------------------------------------------------------------
* edge_peak.sp                   largest magnitude about known edges
* ---------------------------------------------------------------------------

* phase lines: cathodic 2 to 4 us, anodic 4.5 to 6.5 us; the second anodic
* line never falls
vcath     cath     0 pwl 0 0 2u 0 2.001u 1 4u 1 4.001u 0 10u 0
vanod     anod     0 pwl 0 0 4.5u 0 4.501u 1 6.5u 1 6.501u 0 10u 0
vanod_on  anod_on  0 pwl 0 0 4.5u 0 4.501u 1 10u 1
rcath     cath     0 1k
ranod     anod     0 1k
ranod_on  anod_on  0 1k

* spikes 0.2 us after each edge, and a larger one at 9 us, 2.5 us from any
* edge, which no window may take
vfirst first 0 pwl 0 0 2.1u 0 2.2u 7  2.3u 0 4.1u 0 4.2u -2 4.3u 0
+ 4.6u 0 4.7u 3 4.8u 0 6.6u 0 6.7u 4  6.8u 0 8.9u 0 9u 20 9.1u 0 10u 0
vlast  last  0 pwl 0 0 2.1u 0 2.2u 2  2.3u 0 4.1u 0 4.2u 3  4.3u 0
+ 4.6u 0 4.7u 4 4.8u 0 6.6u 0 6.7u -9 6.8u 0 8.9u 0 9u 20 9.1u 0 10u 0
rfirst first 0 1k
rlast  last  0 1k

.tran 10n 10u 0 10n

.control
run
let crossing_level = 0.5
let crossing_after = 1e-6
let edge_peak_times = -1 * unitvec(4)
let edge_peak_width = 1e-6

set crossing_signal = "v(cath)"
set crossing_edge = rise
.include ../../benches/measure/crossing.inc
let edge_peak_times[0] = crossing_time
set crossing_edge = fall
.include ../../benches/measure/crossing.inc
let edge_peak_times[1] = crossing_time
set crossing_signal = "v(anod)"
set crossing_edge = rise
.include ../../benches/measure/crossing.inc
let edge_peak_times[2] = crossing_time
set crossing_edge = fall
.include ../../benches/measure/crossing.inc
let edge_peak_times[3] = crossing_time

echo "@@case first"
let edge_peak_signal = v(first)
.include ../../benches/measure/edge_peak.inc
let first_peak = edge_peak_worst
print first_peak

echo "@@case last"
let edge_peak_signal = v(last)
.include ../../benches/measure/edge_peak.inc
let last_peak = edge_peak_worst
print last_peak

echo "@@case never"
set crossing_signal = "v(anod_on)"
set crossing_edge = fall
.include ../../benches/measure/crossing.inc
let found_times = edge_peak_times
let edge_peak_times = -1 * unitvec(4)
let edge_peak_times[0] = found_times[0]
let edge_peak_times[1] = found_times[1]
let edge_peak_times[2] = found_times[2]
let edge_peak_times[3] = crossing_time
.include ../../benches/measure/edge_peak.inc
let never_peak = edge_peak_worst
print never_peak
.endc
.end
