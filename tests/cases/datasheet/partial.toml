include = "signoff/demo.limits.toml"

[library]
cells = ["demo_core", "demo_buffer", "demo_bias"]
schematic = "circuit/{cell}.spice"

[[cell]]
name = "demo_core"
layout = "build/layout/demo_core.gds"
