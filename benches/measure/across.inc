* ---------------------------------------------------------------------------
* across.inc                     magnitude of a difference at one time
* ---------------------------------------------------------------------------
* Let across_signal, a difference of two voltages, and across_time, preset
* below zero by the caller where its event may not come. The result is
* across_magnitude.

unlet across_magnitude
let across_ok = 0
let across_last = length(time) - 1
if across_time < time[0] or across_time > time[across_last]
  echo "Error: across: time $&across_time s lies outside the run"
else
  meas tran across_found find across_signal at=$&across_time
  let across_magnitude = abs(across_found)
  let across_ok = 1
end
