* ---------------------------------------------------------------------------
* window.inc                     mean of a signal over each of some windows
* ---------------------------------------------------------------------------
* Let window_signal and the vectors window_from and window_to. The result
* is window_mean, one mean for each window.

unlet window_mean
let window_ok = 1
let window_last = length(time) - 1
let window_means = vector(length(window_from))
let window_number = 0
while window_number < length(window_from)
  let window_start = window_from[window_number]
  let window_end = window_to[window_number]
  if window_start < time[0] or window_end > time[window_last] + 1e-12 or window_start >= window_end
    echo "Error: window: $&window_start to $&window_end s lies outside the run"
    let window_ok = 0
  else
    meas tran window_value avg window_signal from=$&window_start to=$&window_end
    let window_means[window_number] = window_value
  end
  let window_number = window_number + 1
end
if window_ok
  let window_mean = window_means
end
