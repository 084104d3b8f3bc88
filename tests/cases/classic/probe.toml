include = "probe.limits.toml"

[library]
cells = ["probe_cell"]
layout = ""
schematic = "probe_cell.spice"

[[bench]]
name = "probe"
deck = "probe.sp"
