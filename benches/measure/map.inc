* ---------------------------------------------------------------------------
* map.inc                        trim codes against the mirror ratio map
* ---------------------------------------------------------------------------
* Let map_current, the output current at trim codes 0 to 15. The results
* are map_deviation_pct, each code's ratio to code 8 against
* 0.94 + 0.0075 code, and map_error_pct, the largest magnitude.

unlet map_error_pct
let map_ok = 0
let map_count = length(map_current)
if map_count ne 16
  echo "Error: map: $&map_count currents where 16 trim codes are needed"
else
  if map_current[8] eq 0
    echo "Error: map: no current at trim code 8"
  else
    let map_code = vector(16)
    let map_deviation_pct = 100 * (map_current / map_current[8] / (0.94 + 0.0075 * map_code) - 1)
    let map_error_pct = vecmax(abs(map_deviation_pct))
    let map_ok = 1
  end
end
