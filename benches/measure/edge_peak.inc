* ---------------------------------------------------------------------------
* edge_peak.inc                  largest magnitude about each edge
* ---------------------------------------------------------------------------
* Let edge_peak_signal, edge_peak_times and edge_peak_width, the half width
* of the window about each edge. The results are edge_peaks, one for each
* edge, and edge_peak_worst. Callers fill edge_peak_times from a vector of
* -1 (-1 * unitvec(N)), so an edge that was never found stays below zero
* and is refused.

unlet edge_peak_worst
let edge_peak_ok = 1
let edge_peaks = vector(length(edge_peak_times))
if vecmin(edge_peak_times) < 0
  echo "Error: edge_peak: an edge was never found"
  let edge_peak_ok = 0
end
let peak_signal = edge_peak_signal
let edge_peak_number = 0
while edge_peak_ok and edge_peak_number < length(edge_peak_times)
  let peak_from = edge_peak_times[edge_peak_number] - edge_peak_width
  let peak_to = edge_peak_times[edge_peak_number] + edge_peak_width
  .include peak.inc
  if peak_ok
    let edge_peaks[edge_peak_number] = peak_magnitude
  else
    let edge_peak_ok = 0
  end
  let edge_peak_number = edge_peak_number + 1
end
if edge_peak_ok
  let edge_peak_worst = vecmax(edge_peaks)
end
