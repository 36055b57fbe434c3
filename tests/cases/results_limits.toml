# ---------------------------------------------------------------------------
# results_limits.toml            limits of the results table tests
# ---------------------------------------------------------------------------
kind = "models"
kit  = "nokit"

[[corner]]
name    = "typical"
process = "tt"
vdd     = 3.3
temp    = 37
params  = {vccd = 1.8}

[[corner]]
name    = "slow"
process = "ss"
vdd     = 3.3
temp    = 0
res     = "high"
cap     = "high"

[[corner]]
name    = "fast"
process = "ff"
vdd     = 3.6
temp    = 70

[[spec]]
name    = "charge"
figure  = "channel.charge_nc"
min     = 9
max     = 11
unit    = "nC"
about   = "Phase charge"

[[spec]]
name    = "peak"
figure  = "channel.peak_ua"
max     = 125
unit    = "uA"
about   = "Peak current"

[[spec]]
name    = "balance"
figure  = "trim.balance_pct"
max     = 1
unit    = "%"
samples = 3
corners = ["typical", "slow", "fast"]
about   = "Net charge after trim"

[[spec]]
name    = "count"
figure  = "logic.failures"
max     = 0
corners = ["typical"]
reason  = "no corner bears on the logic bench"
about   = "Failed checks"
