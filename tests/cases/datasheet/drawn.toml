include = "signoff/demo.limits.toml"

[library]
cells = ["demo_core"]
layout = "build/layout/{cell}.gds"
schematic = "circuit/{cell}.spice"
