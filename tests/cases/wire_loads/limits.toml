kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {cwire = 0.15e-15}

[[corner]]
name = "slow"
process = "ss"
vdd = 0.665
temp = 125
params = {cwire = 0.15e-15}

[[spec]]
name = "range_high"
figure = "osc.high_ghz"
min = 5.0
unit = "GHz"
at = {temp = [-40, 125]}

[[spec]]
name = "lock_tt"
figure = "loop.phase_error_ps"
max = 20
unit = "ps"
corners = ["tt"]

[[spec]]
name = "lock"
figure = "loop.phase_error_ps"
max = 20
unit = "ps"

[[spec]]
name = "jitter_stretch"
figure = "loop.jitter_ps"
max = 3
unit = "ps rms"
stretch = true
corners = ["slow"]

[[spec]]
name = "phase_spacing"
figure = "spacing.error_ps"
max = 5
unit = "ps"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
