* ---------------------------------------------------------------------------
* charge.inc                     phase charge and net charge in a window
* ---------------------------------------------------------------------------
* Let charge_signal, positive leaving the stage, and the window charge_from
* to charge_to. The results are charge_cathodic, the magnitude of the
* negative part's charge, charge_net and charge_share_pct, the net charge's
* magnitude as a share of the cathodic charge.

unlet charge_share_pct
let charge_ok = 0
let charge_last = length(time) - 1
if charge_from < time[0] or charge_to > time[charge_last] + 1e-12 or charge_from >= charge_to
  echo "Error: charge: window $&charge_from to $&charge_to s lies outside the run"
else
  let charge_sink = (charge_signal - abs(charge_signal)) / 2
  meas tran charge_sunk integ charge_sink from=$&charge_from to=$&charge_to
  meas tran charge_net integ charge_signal from=$&charge_from to=$&charge_to
  let charge_cathodic = abs(charge_sunk)
  if charge_cathodic eq 0
    echo "Error: charge: no cathodic charge from $&charge_from to $&charge_to s"
  else
    let charge_share_pct = 100 * abs(charge_net) / charge_cathodic
    let charge_ok = 1
  end
end
