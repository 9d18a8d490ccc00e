kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 105

[[corner]]
name = "ff"
process = "ff"
vdd = 1.26
temp = -40

[[spec]]
name = "range_low"
figure = "osc.f_low_ghz"
max = 5.12
unit = "GHz"

[[spec]]
name = "quadrature"
figure = "quad.error_deg"
max = 2
samples = 4
unit = "deg"

[[spec]]
name = "quadrature_stretch"
figure = "quad.error_deg"
max = 1
samples = 4
stretch = true
unit = "deg"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 1.5
unit = "ps"

[[spec]]
name = "spur"
figure = "spur.spur_dbc"
max = -42
unit = "dBc"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 90
unit = "mW"
corners = ["tt"]
reason = "typical only"
