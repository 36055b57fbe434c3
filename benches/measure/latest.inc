* ---------------------------------------------------------------------------
* latest.inc                     last of several lines to cross a level
* ---------------------------------------------------------------------------
* Set latest_lines (a list of nodes) and latest_edge, and let latest_level
* and latest_after. Each line must cross after latest_after. The result
* is latest_time.

unlet latest_time
let latest_ok = 1
let latest_found = 0
set crossing_edge = $latest_edge
let crossing_level = latest_level
let crossing_after = latest_after
foreach latest_line $latest_lines
  set crossing_signal = "v($latest_line)"
  .include crossing.inc
  if crossing_ok
    if crossing_time > latest_found
      let latest_found = crossing_time
    end
  else
    let latest_ok = 0
  end
end
if latest_ok
  let latest_time = latest_found
end
