include = "signoff/quasip.limits.toml"

[[spec]]
name = "band_centre_low"
figure = "vco.centre_low_ghz"
max = 2.7
unit = "GHz"
corners = ["ff"]

[[spec]]
name = "lock"
figure = "loop.locked"
min = 1

[[spec]]
name = "static_phase_range"
figure = "pumps.offset_range_ps"
max = 20
unit = "ps"

[[spec]]
name = "band_centre_high"
figure = "vco.centre_high_ghz"
min = 4.1
unit = "GHz"
corners = ["ss"]

[[spec]]
name = "static_phase"
figure = "loop.static_phase_ps"
max = 20
unit = "ps"
