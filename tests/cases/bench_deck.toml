# switch_skew read from the deck that -D deck=PATH names
include = "signoff/taffeta.limits.toml"

[vars]
deck = "tests/cases/skew_small.sp"

[library]
cells = ["inv_stage", "switch_block"]
layout = ""
schematic = "cells/{cell}.spice"

[[bench]]
name = "switch_skew"
deck = "$deck"
cell = "switch_block"
