# Test configuration of the datasheet generator

include = "tests/cases/datasheet_limits.toml"
name    = "core"

[library]
cells     = ["vco", "cml_div2", "cp_prop"]
schematic = "spice/{cell}.sp"

[[cell]]
name       = "cml_div2"
layout     = "build/layout/cml_div2.gds"
parasitics = "c"

[[bench]]
name    = "vco"
command = "python3 benches/vco.py"
cell    = ["vco", "cml_div2"]

[[bench]]
name    = "model"
command = "python3 benches/pll.py --model"
cell    = ["vco", "cml_div2", "cp_prop"]

[[bench]]
name = "quad"
deck = "benches/quad.sp"
cell = ["cml_div2"]

[[bench]]
name    = "loop"
command = "python3 benches/pll.py --loop"
cell    = ["vco", "cml_div2", "cp_prop"]

[[bench]]
name = "cp"
deck = "benches/cp.sp"
cell = ["cp_prop"]

[[bench]]
name       = "logic"
command    = "python3 tb/logic_bench.py"
no_corners = "RTL"

[[spec]]
name   = "tap_buffer_impedance"
figure = "cp.zbuf_30mhz_ohm"
max    = 250
unit   = "Ohm"
about  = "tap buffer output impedance"

[[spec]]
name   = "settling_agreement"
figure = "loop.settle_agree_pct"
max    = 20
unit   = "%"
about  = "settling run against the model"
