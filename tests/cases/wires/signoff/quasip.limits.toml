# Made-up limits for the wire-load tests
[[spec]]
name = "output_high"
figure = "vco.fmax_ghz"
min = 4.5
unit = "GHz"
about = "highest frequency of the highest band"

[[spec]]
name = "swing_variation"
figure = "vco.swing_var_pct"
max = 10
unit = "%"
about = "spread of the differential swing, as a share of its mean"

[[spec]]
name = "pushing"
figure = "push.pushing"
max = 0.2
unit = "%/%"

[[spec]]
name = "static_phase"
figure = "loop.static_phase_ps"
max = 20
unit = "ps"
at = { ndiv = 18 }
about = "mean reference-to-feedback edge offset in lock, before trim"

[[spec]]
name = "bandwidth_n10"
figure = "model.f3db_n10_mhz"
min = 6.25
max = 12.5
unit = "MHz"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the logic bench simulates no analog corner"

[[spec]]
name = "random_jitter_stretch"
figure = "model.rj_ps"
max = 3
unit = "ps"
stretch = true

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 20
unit = "mW"
at = { ndiv = 18 }
corners = ["tt"]
reason = "the specification states whole-loop power at the typical corner"
