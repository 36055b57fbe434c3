* ---------------------------------------------------------------------------
* change.inc                     largest relative change against references
* ---------------------------------------------------------------------------
* Let change_values and change_references, of equal length. The results
* are change_pct, each value's change in percent, and change_worst_pct.

unlet change_worst_pct
let change_ok = 0
let change_count = length(change_values)
let change_reference_count = length(change_references)
if change_count ne change_reference_count
  echo "Error: change: $&change_count values against $&change_reference_count references"
else
  if vecmin(abs(change_references)) eq 0
    echo "Error: change: a reference is zero"
  else
    let change_pct = 100 * abs(change_values / change_references - 1)
    let change_worst_pct = vecmax(change_pct)
    let change_ok = 1
  end
end
