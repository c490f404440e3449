include = "signoff/limits.toml"

[[bench]]
name = "vco"
command = "tclsh benches/quasip.tcl vco"

[[bench]]
name = "loop"
command = "tclsh benches/quasip.tcl loop"

[[bench]]
name = "logic"
command = "tclsh benches/quasip.tcl logic"
no_corners = "the logic bench runs no analog corner"

[[fault]]
name = "pump_slip"
patch = "tests/faults/pump_slip.patch"
fails = "spec:static_phase"

[[fault]]
name = "logic_sign"
patch = "tests/faults/logic_sign.patch"
fails = "spec:logic_bench"
