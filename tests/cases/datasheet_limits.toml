# Limits of the datasheet generator's test configuration

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.71
temp    = 125

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.89
temp    = -40

[[spec]]
name   = "band_low"
figure = "vco.fmin_ghz"
max    = 4.68
unit   = "GHz"
about  = "lowest frequency of all bands"

[[spec]]
name   = "jitter"
figure = "model.rj_ps"
max    = 1.5
unit   = "ps"
about  = "integrated random jitter (model)"

[[spec]]
name   = "bandwidth"
figure = "model.bw_mhz"
min    = 3
max    = 6
unit   = "MHz"
about  = "closed-loop bandwidth (model)"

[[spec]]
name    = "quadrature"
figure  = "quad.quad_err_deg"
min     = -3
max     = 3
unit    = "deg"
samples = 3
about   = "I to Q phase error"

[[spec]]
name    = "power"
figure  = "loop.power_mw"
max     = 40
unit    = "mW"
corners = ["tt"]
reason  = "typical only"
about   = "supply power"

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
corners = ["tt"]
reason  = "RTL"
about   = "failed checks of the logic bench"
