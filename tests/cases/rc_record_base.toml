include = "signoff/mastertrim.limits.toml"

[library]
cells     = ["cell", "other"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name       = "cell"
layout     = "build/layout/cell.gds"
schematic  = "build/lvs/cell.spice"
parasitics = "c"

[[cell]]
name      = "other"
schematic = "build/netlist/other.spice"

[[bench]]
name = "tone"
deck = "benches/tone.sp"
