# switch_block pointed at a schematic that does not exist
include = "signoff/taffeta.limits.toml"

[library]
cells = ["inv_stage", "switch_block"]
layout = ""
schematic = "cells/{cell}.spice"

[[cell]]
name = "switch_block"
schematic = "tests/cases/absent/switch_block.spice"

[[bench]]
name = "switch_skew"
deck = "benches/switch_skew.sp"
cell = "switch_block"
