# The project's library and switch_skew bench, with the schematic of
# switch_block pointed at a netlist that does not exist
# (tests/cases/absent/ is never created).
include = "signoff/taffeta.limits.toml"

[library]
cells = ["inv_stage", "switch_block"]
layout = ""              # the schematics only: these runs never read a layout
schematic = "cells/{cell}.spice"

[[cell]]
name = "switch_block"
schematic = "tests/cases/absent/switch_block.spice"

[[bench]]
name = "switch_skew"
deck = "benches/switch_skew.sp"
cell = "switch_block"
