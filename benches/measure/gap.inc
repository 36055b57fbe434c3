* ---------------------------------------------------------------------------
* gap.inc                        time from one crossing to another
* ---------------------------------------------------------------------------
* Set gap_from_signal, gap_from_edge, gap_to_signal and gap_to_edge, and
* let gap_from_level, gap_from_after, gap_to_level and gap_to_after. The
* result is gap, negative where the second crossing comes first. Both
* crossings are found alone first, so a missing one is named, and the gap
* is then measured whole, because meas rounds each time it prints to seven
* digits, 1 ps at 5 us.

unlet gap
let gap_ok = 0

set crossing_signal = "$gap_from_signal"
set crossing_edge = $gap_from_edge
let crossing_level = gap_from_level
let crossing_after = gap_from_after
.include crossing.inc
if crossing_ok
  set crossing_signal = "$gap_to_signal"
  set crossing_edge = $gap_to_edge
  let crossing_level = gap_to_level
  let crossing_after = gap_to_after
  .include crossing.inc
  if crossing_ok
    meas tran gap_found trig $gap_from_signal val=$&gap_from_level td=$&gap_from_after $gap_from_edge=1 targ $gap_to_signal val=$&gap_to_level td=$&gap_to_after $gap_to_edge=1
    let gap = gap_found
    let gap_ok = 1
  end
end
