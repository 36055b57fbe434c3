* ---------------------------------------------------------------------------
* peak.inc                       largest magnitude within a window
* ---------------------------------------------------------------------------
* Let peak_signal, peak_from and peak_to. The result is peak_magnitude, the
* larger magnitude of the window's maximum and minimum.

unlet peak_magnitude
unlet peak_high
unlet peak_low
let peak_ok = 0
let peak_last = length(time) - 1
if peak_from < time[0] or peak_to > time[peak_last] + 1e-12 or peak_from >= peak_to
  echo "Error: peak: window $&peak_from to $&peak_to s lies outside the run"
else
  meas tran peak_high max peak_signal from=$&peak_from to=$&peak_to
  meas tran peak_low min peak_signal from=$&peak_from to=$&peak_to
  let peak_magnitude = abs(peak_high)
  if abs(peak_low) > abs(peak_high)
    let peak_magnitude = abs(peak_low)
  end
  let peak_ok = 1
end
