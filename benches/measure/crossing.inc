* ---------------------------------------------------------------------------
* crossing.inc                   first crossing of a level after a time
* ---------------------------------------------------------------------------
* Set crossing_signal (an expression) and crossing_edge (rise, fall or
* cross), and let crossing_level and crossing_after. The result is
* crossing_time. A failed measure keeps the value set before it, so the
* time is preset below zero and a crossing that never comes is an error.

unlet crossing_time
let crossing_ok = 0
let crossing_found = -1
meas tran crossing_found when $crossing_signal=$&crossing_level td=$&crossing_after $crossing_edge=1
if crossing_found < 0
  echo "Error: crossing: $crossing_signal does not $crossing_edge through $&crossing_level after $&crossing_after s"
else
  let crossing_time = crossing_found
  let crossing_ok = 1
end
