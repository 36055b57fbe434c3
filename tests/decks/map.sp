map unit deck
* ---------------------------------------------------------------------------
* map.sp                         trim map deviation on known staircases
* ---------------------------------------------------------------------------

* Sixteen 1.6 us steps from 1.6 us, each at 100 (0.94 + 0.0075 code). One
* step is off: code 0 by +0.12 % on the first line, code 15 by -0.2 % on
* the last.
vfirst first 0 pwl 0 0
+ 1.6u 0 1.601u 94.1128 3.2u 94.1128 3.201u 94.75 4.8u 94.75 4.801u 95.5 6.4u 95.5
+ 6.401u 96.25 8u 96.25 8.001u 97 9.6u 97 9.601u 97.75 11.2u 97.75 11.201u 98.5 12.8u 98.5
+ 12.801u 99.25 14.4u 99.25 14.401u 100 16u 100 16.001u 100.75 17.6u 100.75
+ 17.601u 101.5 19.2u 101.5 19.201u 102.25 20.8u 102.25 20.801u 103 22.4u 103
+ 22.401u 103.75 24u 103.75 24.001u 104.5 25.6u 104.5 25.601u 105.25 27.2u 105.25
vlast last 0 pwl 0 0
+ 1.6u 0 1.601u 94 3.2u 94 3.201u 94.75 4.8u 94.75 4.801u 95.5 6.4u 95.5
+ 6.401u 96.25 8u 96.25 8.001u 97 9.6u 97 9.601u 97.75 11.2u 97.75 11.201u 98.5 12.8u 98.5
+ 12.801u 99.25 14.4u 99.25 14.401u 100 16u 100 16.001u 100.75 17.6u 100.75
+ 17.601u 101.5 19.2u 101.5 19.201u 102.25 20.8u 102.25 20.801u 103 22.4u 103
+ 22.401u 103.75 24u 103.75 24.001u 104.5 25.6u 104.5 25.601u 105.0395 27.2u 105.0395
rfirst first 0 1k
rlast  last  0 1k

.tran 10n 27.2u 0 20n

.control
run
* last 1 us of each step
set window_bounds = ( "2.2u" "3.2u" "3.8u" "4.8u" "5.4u" "6.4u" "7u" "8u"
+ "8.6u" "9.6u" "10.2u" "11.2u" "11.8u" "12.8u" "13.4u" "14.4u" "15u" "16u"
+ "16.6u" "17.6u" "18.2u" "19.2u" "19.8u" "20.8u" "21.4u" "22.4u" "23u" "24u"
+ "24.6u" "25.6u" "26.2u" "27.2u" )

echo "@@case first"
let window_signal = v(first)
.include ../../benches/measure/window.inc
let code8 = window_mean[8]
let map_current = window_mean
.include ../../benches/measure/map.inc
let first_pct = map_error_pct
print code8 first_pct

echo "@@case last"
let window_signal = v(last)
.include ../../benches/measure/window.inc
let map_current = window_mean
.include ../../benches/measure/map.inc
let last_pct = map_error_pct
print last_pct

echo "@@case short"
let map_current = window_mean[0,14]
.include ../../benches/measure/map.inc
let short_pct = map_error_pct
print short_pct
.endc
.end
