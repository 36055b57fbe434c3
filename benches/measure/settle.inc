* ---------------------------------------------------------------------------
* settle.inc                     settling time into a band about the final
* ---------------------------------------------------------------------------
* Let settle_signal, settle_event, settle_band (a fraction of the final
* value) and the final window settle_final_from to settle_final_to. The
* final value is the signal's mean over the window, or its last sample up
* to settle_final_from where the window has no width. The results are
* settle_final and settle_time, from the event to the first sample after
* the last one outside the band, so the time errs late by at most one
* step. A signal still outside the band at the end of the window is an
* error.

unlet settle_time
unlet settle_final
let settle_ok = 0
let settle_last = length(time) - 1
let settle_index = vector(length(time))
if settle_event < time[0] or settle_final_to > time[settle_last] + 1e-12 or settle_final_from > settle_final_to or settle_event > settle_final_from
  echo "Error: settle: event at $&settle_event s or window $&settle_final_from to $&settle_final_to s lies outside the run"
else
  if settle_final_to > settle_final_from
    meas tran settle_mean avg settle_signal from=$&settle_final_from to=$&settle_final_to
    let settle_final = settle_mean
  else
    let settle_final = settle_signal[vecmax(settle_index * (time le settle_final_from + 1e-12))]
  end
  let settle_outside = abs(settle_signal - settle_final) gt settle_band * abs(settle_final)
  let settle_end = vecmax(settle_index * (time le settle_final_to + 1e-12))
  let settle_after = vecmax(settle_index * settle_outside * (time le settle_final_to + 1e-12)) + 1
  if settle_after > settle_end
    echo "Error: settle: the signal is outside its band at the end of the window, $&settle_final_to s"
  else
    let settle_time = time[settle_after] - settle_event
    if settle_time < 0
      let settle_time = 0
    end
    let settle_ok = 1
  end
end
