include = "signoff/cfc_loop.limits.toml"
name = "fvc_caps_variant"

[vars]
variant = "coupled"

[library]
cells = ["fvc_caps"]
layout = "build/cases/$variant/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "fvc_caps"
ports = "C1 C2 VSS"

[[bench]]
name = "caps_ac"
deck = "benches/caps_ac.sp"
