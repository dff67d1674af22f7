# switch_skew on a copy of its deck, given with -D deck=PATH
include = "signoff/taffeta.limits.toml"

[vars]
deck = "benches/switch_skew.sp"

[library]
cells = ["inv_stage", "switch_block"]
layout = ""
schematic = "cells/{cell}.spice"

[[bench]]
name = "switch_skew"
deck = "$deck"
cell = "switch_block"
