# Made-up limits for the crossing report tests
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { cscale = 1.0, rscale = 1.0 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = { cscale = 1.2, rscale = 1.2 }

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = { cscale = 0.8, rscale = 0.8 }

[[spec]]
name = "output_low"
figure = "vco.fmin_ghz"
max = 2.5
unit = "GHz"

[[spec]]
name = "output_high"
figure = "vco.fmax_ghz"
min = 4.5
unit = "GHz"

[[spec]]
name = "static_phase_mismatch"
figure = "pfdcp.offset_ps"
max = 20
unit = "ps"
