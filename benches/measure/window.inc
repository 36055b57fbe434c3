* ---------------------------------------------------------------------------
* window.inc                     mean of a signal over each of some windows
* ---------------------------------------------------------------------------
* Let window_signal and set window_bounds, a list of quoted times taken in
* pairs, each window's start and end ( "8.6u" "9.6u" "10.2u" ... ). The
* result is window_mean, one mean for each window. The times reach meas as
* written, because a vector's value passes through $& with six digits
* only, which can move a window's end past a breakpoint that it meets.

unlet window_mean
let window_ok = 1
let window_last = length(time) - 1
let window_count = 0
foreach window_bound $window_bounds
  let window_count = window_count + 0.5
end
if window_count eq 0 or floor(window_count) ne window_count
  echo "Error: window: the bounds do not pair into windows"
  let window_ok = 0
  let window_count = 1
end
let window_means = vector(window_count)
let window_number = 0
let window_side = 0
foreach window_bound $window_bounds
  if window_side eq 0
    set window_start = "$window_bound"
    let window_side = 1
  else
    let window_from = $window_start
    let window_to = $window_bound
    if window_from < time[0] or window_to > time[window_last] + 1e-12 or window_from >= window_to
      echo "Error: window: $window_start to $window_bound lies outside the run"
      let window_ok = 0
    else
      meas tran window_value avg window_signal from=$window_start to=$window_bound
      let window_means[window_number] = window_value
    end
    let window_number = window_number + 1
    let window_side = 0
  end
end
if window_ok
  let window_mean = window_means
end
