include = "tests/cases/datasheet_limits.toml"
name = "synth"

[[cell]]
name = "osc"
schematic = "ip/osc.sp"

[[cell]]
name = "div"
schematic = "ip/div.sp"
layout = "build/layout/div.gds"

[[cell]]
name = "lf"
schematic = "ip/lf.sp"

[[bench]]
name = "osc"
command = "python3 benches/osc.py"
cell = ["osc", "div"]

[[bench]]
name = "quad"
command = "python3 benches/quad.py"
cell = ["osc", "div"]

[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["osc", "div", "lf"]

[[bench]]
name = "spur"
command = "python3 benches/spur.py"
cell = ["osc", "div", "lf"]

[[bench]]
name = "power"
command = "python3 benches/power.py"
cell = ["osc", "div", "lf"]

[[bench]]
name = "lf"
deck = "benches/lf.sp"

[[spec]]
name = "swing"
figure = "osc.swing_mv"
min = 280
unit = "mV"

[[spec]]
name = "trip"
figure = "lf.trip_v"
min = 0.33
max = 0.37
unit = "V"
