opastim order bench
* ---------------------------------------------------------------------------
* order.sp                       edge order, delays and interlock margins
* ---------------------------------------------------------------------------
.include ../circuits/opastim_stage.sp
.param vdd=3.3 vccd=1.8

* supplies, bias
vdd  vdd  0 pwl 0 0 1u {vdd}
vccd vccd 0 pwl 0 0 1u {vccd}
xbias iref vdd 0 opastim_bias

* ---------------------------------------------------------------------------
* Logic inputs
* ---------------------------------------------------------------------------
* Wake at 3 us, cathodic at 4 us, phase change at 5.5 us, anodic end at
* 7 us, sleep at 7.5 us, then en together with anod at 8.5 us. Code 31,
* 1 ns edges through a cell's drive.
ven   en_s   0 pwl 0 0 3u 0 3.001u {vccd} 7.5u {vccd} 7.501u 0 8.5u 0 8.501u {vccd}
vcath cath_s 0 pwl 0 0 4u 0 4.001u {vccd} 5.5u {vccd} 5.501u 0
vanod anod_s 0 pwl 0 0 5.5u 0 5.501u {vccd} 7u {vccd} 7.001u 0 8.5u 0 8.501u {vccd}
vcode code_s 0 {vccd}
ren   en_s   en   2k
rcath cath_s cath 2k
ranod anod_s anod 2k
rc0 code_s code0 2k
rc1 code_s code1 2k
rc2 code_s code2 2k
rc3 code_s code3 2k
rc4 code_s code4 2k

* trim code 8
rt0 0   trim0 10k
rt1 0   trim1 10k
rt2 0   trim2 10k
rt3 vdd trim3 10k

xstage out vret iref en cath anod 0 code0 code1 code2 code3 code4
+ trim0 trim1 trim2 trim3 vdd vccd 0 opastim_stage

* tester holds the output at vret
vret vret 0 pwl 0 0 1u {vdd/2}
vout out vret 0

.tran 0.2n 10u 0 1n
.save i(vout) v(xstage.cath_h) v(xstage.anod_h) v(xstage.steer)
+ v(xstage.cweak) v(xstage.cmain) v(xstage.cmainb) v(xstage.aweak)
+ v(xstage.amain) v(xstage.amainb) v(xstage.arel) v(xstage.s0) v(xstage.s1)
+ v(xstage.s2) v(xstage.s3) v(xstage.s4) v(xstage.b4)

.csparam half = {vdd / 2}
.csparam low  = {0.1 * vdd}
.csparam high = {0.9 * vdd}
.csparam safe = {0.2 * vdd}

.control
run

* ---------------------------------------------------------------------------
* Gaps between edges
* ---------------------------------------------------------------------------
* Every edge is searched for after the event that starts it, because the
* driver's outputs follow vdd during the 1 us supply ramp and a search from
* zero lands there. Each gap is from the first line's edge to the second's.
let gap_from_level = half
let gap_to_level = half

* equalisation
set gap_from_signal = "v(xstage.cweak)"
set gap_from_edge = rise
set gap_to_signal = "v(xstage.cmain)"
set gap_to_edge = rise
let gap_from_after = 4e-6
let gap_to_after = 4e-6
.include measure/gap.inc
let eq_cath_ns = gap * 1e9

set gap_from_signal = "v(xstage.aweak)"
set gap_to_signal = "v(xstage.amain)"
let gap_from_after = 5.5e-6
let gap_to_after = 5.5e-6
.include measure/gap.inc
let eq_anod_ns = gap * 1e9

* phase starts and ends, from the shifted phase inputs to the current path
set gap_from_signal = "v(xstage.cath_h)"
set gap_to_signal = "v(xstage.b4)"
let gap_from_after = 4e-6
let gap_to_after = 4e-6
.include measure/gap.inc
let start_cath_ns = gap * 1e9

set gap_from_signal = "v(xstage.anod_h)"
set gap_to_signal = "v(xstage.arel)"
let gap_from_after = 5.5e-6
let gap_to_after = 5.5e-6
.include measure/gap.inc
let start_anod_ns = gap * 1e9

set gap_from_signal = "v(xstage.cath_h)"
set gap_from_edge = fall
set gap_to_signal = "v(xstage.b4)"
set gap_to_edge = fall
.include measure/gap.inc
let stop_cath_ns = gap * 1e9

set gap_from_signal = "v(xstage.anod_h)"
set gap_to_signal = "v(xstage.arel)"
let gap_from_after = 7e-6
let gap_to_after = 7e-6
.include measure/gap.inc
let stop_anod_ns = gap * 1e9

* cathodic start: DAC on after the main switch closes
set gap_from_signal = "v(xstage.cmain)"
set gap_from_edge = rise
set gap_to_signal = "v(xstage.b4)"
set gap_to_edge = rise
let gap_from_after = 4e-6
let gap_to_after = 4e-6
.include measure/gap.inc
let gap_dacon_ns = gap * 1e9

* cathodic end: steering back, and the anodic weak switch closing
set gap_from_signal = "v(xstage.cmain)"
set gap_from_edge = fall
set gap_to_signal = "v(xstage.steer)"
set gap_to_edge = rise
let gap_from_after = 5.5e-6
let gap_to_after = 5.5e-6
.include measure/gap.inc
let gap_return_ns = gap * 1e9

set gap_to_signal = "v(xstage.aweak)"
.include measure/gap.inc
let gap_cross_ns = gap * 1e9

set gap_from_signal = "v(xstage.amain)"
set gap_from_edge = rise
set gap_to_signal = "v(xstage.arel)"
.include measure/gap.inc
let gap_arel_ns = gap * 1e9

* anodic end
set gap_from_signal = "v(xstage.arel)"
set gap_from_edge = fall
set gap_to_signal = "v(xstage.amain)"
set gap_to_edge = fall
let gap_from_after = 7e-6
let gap_to_after = 7e-6
.include measure/gap.inc
let gap_hold_ns = gap * 1e9

* en together with anod
set gap_from_signal = "v(xstage.anod_h)"
set gap_from_edge = rise
set gap_to_signal = "v(xstage.arel)"
set gap_to_edge = rise
let gap_from_after = 8.5e-6
let gap_to_after = 8.5e-6
.include measure/gap.inc
let wake_anod_ns = gap * 1e9

* ---------------------------------------------------------------------------
* Main switch gate edges, 10 to 90 %
* ---------------------------------------------------------------------------
set gap_from_signal = "v(xstage.cmain)"
set gap_to_signal = "v(xstage.cmain)"
set gap_from_edge = rise
set gap_to_edge = rise
let gap_from_level = low
let gap_to_level = high
let gap_from_after = 4e-6
let gap_to_after = 4e-6
.include measure/gap.inc
let cmain_rise_ns = gap * 1e9

set gap_from_edge = fall
set gap_to_edge = fall
let gap_from_level = high
let gap_to_level = low
let gap_from_after = 5e-6
let gap_to_after = 5e-6
.include measure/gap.inc
let cmain_fall_ns = gap * 1e9

set gap_from_signal = "v(xstage.cmainb)"
set gap_to_signal = "v(xstage.cmainb)"
let gap_from_after = 4e-6
let gap_to_after = 4e-6
.include measure/gap.inc
let cmainb_fall_ns = gap * 1e9

set gap_from_edge = rise
set gap_to_edge = rise
let gap_from_level = low
let gap_to_level = high
let gap_from_after = 5e-6
let gap_to_after = 5e-6
.include measure/gap.inc
let cmainb_rise_ns = gap * 1e9

set gap_from_signal = "v(xstage.amain)"
set gap_to_signal = "v(xstage.amain)"
let gap_from_after = 5.5e-6
let gap_to_after = 5.5e-6
.include measure/gap.inc
let amain_rise_ns = gap * 1e9

set gap_from_edge = fall
set gap_to_edge = fall
let gap_from_level = high
let gap_to_level = low
let gap_from_after = 7e-6
let gap_to_after = 7e-6
.include measure/gap.inc
let amain_fall_ns = gap * 1e9

set gap_from_signal = "v(xstage.amainb)"
set gap_to_signal = "v(xstage.amainb)"
let gap_from_after = 5.5e-6
let gap_to_after = 5.5e-6
.include measure/gap.inc
let amainb_fall_ns = gap * 1e9

set gap_from_edge = rise
set gap_to_edge = rise
let gap_from_level = low
let gap_to_level = high
let gap_from_after = 7e-6
let gap_to_after = 7e-6
.include measure/gap.inc
let amainb_rise_ns = gap * 1e9

let edges = vector(8)
let edges[0] = cmain_rise_ns
let edges[1] = cmain_fall_ns
let edges[2] = cmainb_rise_ns
let edges[3] = cmainb_fall_ns
let edges[4] = amain_rise_ns
let edges[5] = amain_fall_ns
let edges[6] = amainb_rise_ns
let edges[7] = amainb_fall_ns
let edge_min_ns = vecmin(edges)
let edge_max_ns = vecmax(edges)

* ---------------------------------------------------------------------------
* Interlock margins
* ---------------------------------------------------------------------------
* cathodic start: filtered lines down, then steering opens
set latest_lines = ( xstage.s0 xstage.s1 xstage.s2 xstage.s3 xstage.s4 )
set latest_edge = fall
let latest_level = safe
let latest_after = 4e-6
.include measure/latest.inc
let lines_down = latest_time
set crossing_signal = "v(xstage.steer)"
set crossing_edge = fall
let crossing_level = half
let crossing_after = 4e-6
.include measure/crossing.inc
let margin_dacoff_ns = (crossing_time - lines_down) * 1e9

* cathodic end: filtered lines down, then the switches open
let latest_after = 5.5e-6
.include measure/latest.inc
let lines_end = latest_time
set crossing_signal = "v(xstage.cmain)"
let crossing_level = half
let crossing_after = 5.5e-6
.include measure/crossing.inc
let margin_release_ns = (crossing_time - lines_end) * 1e9

* largest output current
let peak_signal = i(vout)
let peak_from = 2e-6
let peak_to = 10e-6
.include measure/peak.inc
let peak_ua = peak_magnitude * 1e6

print margin_dacoff_ns margin_release_ns eq_cath_ns eq_anod_ns
print start_cath_ns start_anod_ns stop_cath_ns stop_anod_ns
print gap_dacon_ns gap_return_ns gap_cross_ns gap_arel_ns gap_hold_ns
print wake_anod_ns
print cmain_rise_ns cmain_fall_ns cmainb_rise_ns cmainb_fall_ns
print amain_rise_ns amain_fall_ns amainb_rise_ns amainb_fall_ns
print edge_min_ns edge_max_ns peak_ua
.endc
.end
