change unit deck
* ---------------------------------------------------------------------------
* change.sp                      worst relative change on known plateaus
* ---------------------------------------------------------------------------

* plateaus of 2 us: reference -100, then -97 (3 %) and -99 (1 %); the
* second line has its largest change last, +104 against +100
vfirst first 0 pwl 0 -100 2u -100 2.001u -97 4u -97 4.001u -99 6u -99
vlast  last  0 pwl 0 100 2u 100 2.001u 101 4u 101 4.001u 104 6u 104
rfirst first 0 1k
rlast  last  0 1k

.tran 10n 6u 0 10n

.control
run
set window_bounds = ( "1u" "1.8u" "3u" "3.8u" "5u" "5.8u" )

echo "@@case first"
let window_signal = v(first)
.include ../../benches/measure/window.inc
let change_values = window_mean[1,2]
let change_references = window_mean[0] * unitvec(2)
.include ../../benches/measure/change.inc
let first_pct = change_worst_pct
print first_pct

echo "@@case last"
let window_signal = v(last)
.include ../../benches/measure/window.inc
let change_values = window_mean[1,2]
let change_references = window_mean[0] * unitvec(2)
.include ../../benches/measure/change.inc
let last_pct = change_worst_pct
print last_pct

echo "@@case unequal"
let change_references = window_mean[0] * unitvec(3)
.include ../../benches/measure/change.inc
let unequal_pct = change_worst_pct
print unequal_pct

echo "@@case zero"
let change_references = vector(2)
.include ../../benches/measure/change.inc
let zero_pct = change_worst_pct
print zero_pct

echo "@@case outside"
set window_bounds = ( "1u" "1.8u" "5u" "7u" )
.include ../../benches/measure/window.inc
let outside_mean = window_mean[1]
print outside_mean

echo "@@case unpaired"
set window_bounds = ( "1u" "1.8u" "5u" )
.include ../../benches/measure/window.inc
let unpaired_mean = window_mean[0]
print unpaired_mean
.endc
.end
