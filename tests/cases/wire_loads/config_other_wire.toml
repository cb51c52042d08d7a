include = "tests/cases/wire_loads/limits_other_wire.toml"

[[bench]]
name = "osc"
command = "python3 osc.py"
cell = ["osc"]

[[bench]]
name = "loop"
command = "python3 loop.py"
cell = ["osc"]

[[bench]]
name = "logic"
command = "python3 logic.py"
no_corners = "RTL"

[[spec]]
name = "gm_linearity"
figure = "osc.gm_linearity_pct"
max = 30
unit = "%"
at = {temp = [-40, 125]}
