# ---------------------------------------------------------------------------
# results.toml                   own rows of the results table tests
# ---------------------------------------------------------------------------
include = "tests/cases/results_limits.toml"

[[spec]]
name    = "margin"
figure  = "order.margin_ns"
min     = 0
unit    = "ns"
about   = "Off before steering opens"

[[spec]]
name      = "spread"
figure    = "map.error_pct"
max       = 0.15
unit      = "%"
samples   = 3
statistic = "3sigma"
corners   = ["typical"]
about     = "Map error"

[[spec]]
name    = "drive"
figure  = "ramp.drive_v"
stretch = true
unit    = "V"
about   = "Gate drive in the ramp"

[[spec]]
name    = "shorting"
figure  = "shorting.onset_ua"
max     = 125
unit    = "uA"
about   = "Shorting onset current"
