opastim vccd detector bench
* ---------------------------------------------------------------------------
* vccdsense.sp                   supply-loss detector, idle current and trip
* ---------------------------------------------------------------------------
.include ../circuits/opastim_gates.sp
.param vdd=3.3 vccd=1.8

vret vret 0 pwl 0 0 1u {vdd/2}

* held: vccd rises at 2 us and stays, for the idle current
vdd_held  vdd_held  0 pwl 0 0 1u {vdd}
vccd_held vccd_held 0 pwl 0 0 2u 0 3u {vccd}
xheld vccd_held vret ok_held lost_held vdd_held 0 opastim_vccdsense

* swept: vccd rises over 40 us from 5 us, stays, then falls over 40 us
vdd_swept  vdd_swept  0 pwl 0 0 1u {vdd}
vccd_swept vccd_swept 0 pwl 0 0 5u 0 45u {vccd} 60u {vccd} 100u 0
xswept vccd_swept vret ok_swept lost_swept vdd_swept 0 opastim_vccdsense

* loads as in the stage: lost gates three NOR2 and ok one NAND2
xlh0 low lost_held nor_h0 vdd_held 0 opastim_nor2 wn=2 wp=8
xlh1 low lost_held nor_h1 vdd_held 0 opastim_nor2 wn=2 wp=8
xlh2 low lost_held nor_h2 vdd_held 0 opastim_nor2 wn=2 wp=8
xoh  low ok_held   nand_h vdd_held 0 opastim_nand2
xls0 low lost_swept nor_s0 vdd_swept 0 opastim_nor2 wn=2 wp=8
xls1 low lost_swept nor_s1 vdd_swept 0 opastim_nor2 wn=2 wp=8
xls2 low lost_swept nor_s2 vdd_swept 0 opastim_nor2 wn=2 wp=8
xos  low ok_swept   nand_s vdd_swept 0 opastim_nand2
vlow low 0 0
cwire_h lost_held  0 5f
cwire_s lost_swept 0 5f

.tran 10n 100u 0 20n
.save i(vdd_held) i(vccd_held) v(lost_held) v(lost_swept) v(vccd_swept) v(vdd_swept)

.control
run
let half_vdd = v(vdd_swept)[length(time) - 1] / 2

* idle: from vdd and vccd, with vccd present and the detector at ok
let peak_signal = v(lost_held)
let peak_from = 50e-6
let peak_to = 100e-6
.include measure/peak.inc
meas tran idd_held  avg i(vdd_held)  from=50u to=100u
meas tran iccd_held avg i(vccd_held) from=50u to=100u
if peak_ok and peak_magnitude < half_vdd
  let idle_na = (abs(idd_held) + abs(iccd_held)) * 1e9
else
  echo "Error: vccdsense: the held detector is not at ok from 50 to 100 us"
end

* clear on the way up, trip on the way down: vccd where lost crosses vdd/2
let crossing_level = half_vdd
let crossing_after = 5e-6
set crossing_signal = "v(lost_swept)"
set crossing_edge = fall
.include measure/crossing.inc
let across_time = -1
if crossing_ok
  let across_time = crossing_time
end
let across_signal = v(vccd_swept)
.include measure/across.inc
let clear_v = across_magnitude

let crossing_after = 60e-6
set crossing_edge = rise
.include measure/crossing.inc
let across_time = -1
if crossing_ok
  let across_time = crossing_time
end
.include measure/across.inc
let trip_v = across_magnitude

print idle_na clear_v trip_v
.endc
.end
