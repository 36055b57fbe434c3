peak unit deck
* ---------------------------------------------------------------------------
* peak.sp                        largest magnitude on known waveforms
* ---------------------------------------------------------------------------

* spikes at 2 us and 6 us, the larger of 5 first or last, of either sign
vpositive_first positive_first 0 pwl 0 0 1.9u 0 2u 5  2.1u 0 5.9u 0 6u -3 6.1u 0 8u 0
vnegative_first negative_first 0 pwl 0 0 1.9u 0 2u -5 2.1u 0 5.9u 0 6u 3  6.1u 0 8u 0
vpositive_last  positive_last  0 pwl 0 0 1.9u 0 2u -3 2.1u 0 5.9u 0 6u 5  6.1u 0 8u 0
vnegative_last  negative_last  0 pwl 0 0 1.9u 0 2u 3  2.1u 0 5.9u 0 6u -5 6.1u 0 8u 0
rpositive_first positive_first 0 1k
rnegative_first negative_first 0 1k
rpositive_last  positive_last  0 1k
rnegative_last  negative_last  0 1k

.tran 10n 8u 0 10n

.control
run
let peak_from = 0
let peak_to = 8e-6

echo "@@case positive_first"
let peak_signal = v(positive_first)
.include ../../benches/measure/peak.inc
print peak_magnitude

echo "@@case negative_first"
let peak_signal = v(negative_first)
.include ../../benches/measure/peak.inc
print peak_magnitude

echo "@@case positive_last"
let peak_signal = v(positive_last)
.include ../../benches/measure/peak.inc
print peak_magnitude

echo "@@case negative_last"
let peak_signal = v(negative_last)
.include ../../benches/measure/peak.inc
print peak_magnitude

echo "@@case window"
let peak_to = 4e-6
.include ../../benches/measure/peak.inc
print peak_magnitude

echo "@@case outside"
let peak_to = 9e-6
.include ../../benches/measure/peak.inc
print peak_magnitude
.endc
.end
