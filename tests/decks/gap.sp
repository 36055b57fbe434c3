gap unit deck
* ---------------------------------------------------------------------------
* gap.sp                         crossings and gaps on known edges
* ---------------------------------------------------------------------------

* A bump during the supply ramp (0.5 us) ahead of the real edges: a rises
* at 4 us, b at 4.03 us; both fall at 6 us, b first by 20 ns. Level 0.5,
* edges of 10 ns, so each crossing sits 5 ns into its edge.
va a 0 pwl 0 0 0.4u 0 0.5u 1 0.6u 0 4u 0 4.01u 1 6u 1 6.01u 0 8u 0
vb b 0 pwl 0 0 0.4u 0 0.5u 1 0.6u 0 4.03u 0 4.04u 1 5.98u 1 5.99u 0 8u 0
* three lines falling at 5, 5.2 and 5.1 us, and the same with the latest
* first
vs0 s0 0 pwl 0 1 5u 1 5.01u 0 8u 0
vs1 s1 0 pwl 0 1 5.2u 1 5.21u 0 8u 0
vs2 s2 0 pwl 0 1 5.1u 1 5.11u 0 8u 0
* never falls
vstay stay 0 pwl 0 1 8u 1
ra    a    0 1k
rb    b    0 1k
rs0   s0   0 1k
rs1   s1   0 1k
rs2   s2   0 1k
rstay stay 0 1k

.tran 1n 8u 0 1n

.control
run
let gap_from_level = 0.5
let gap_to_level = 0.5

echo "@@case rise"
set gap_from_signal = "v(a)"
set gap_from_edge = rise
set gap_to_signal = "v(b)"
set gap_to_edge = rise
let gap_from_after = 1e-6
let gap_to_after = 1e-6
.include ../../benches/measure/gap.inc
let rise_ns = gap * 1e9
print rise_ns

echo "@@case fall"
set gap_from_edge = fall
set gap_to_edge = fall
let gap_from_after = 5e-6
let gap_to_after = 5e-6
.include ../../benches/measure/gap.inc
let fall_ns = gap * 1e9
print fall_ns

echo "@@case ramp"
set gap_from_edge = rise
set gap_to_edge = rise
let gap_from_after = 0
let gap_to_after = 0
.include ../../benches/measure/gap.inc
let ramp_ns = gap * 1e9
print ramp_ns

echo "@@case never"
set gap_to_signal = "v(stay)"
set gap_to_edge = fall
let gap_from_after = 1e-6
let gap_to_after = 1e-6
.include ../../benches/measure/gap.inc
let never_ns = gap * 1e9
print never_ns

echo "@@case latest_middle"
set latest_lines = ( s0 s1 s2 )
set latest_edge = fall
let latest_level = 0.5
let latest_after = 1e-6
.include ../../benches/measure/latest.inc
let latest_us = latest_time * 1e6
print latest_us

echo "@@case latest_first"
set latest_lines = ( s1 s0 s2 )
.include ../../benches/measure/latest.inc
let latest_us = latest_time * 1e6
print latest_us

echo "@@case latest_last"
set latest_lines = ( s0 s2 s1 )
.include ../../benches/measure/latest.inc
let latest_us = latest_time * 1e6
print latest_us

echo "@@case latest_never"
set latest_lines = ( s0 stay s1 )
.include ../../benches/measure/latest.inc
let never_us = latest_time * 1e6
print never_us
.endc
.end
