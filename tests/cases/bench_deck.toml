# The project's library, with the switch_skew bench read from the deck that
# -D deck=PATH names: the broken decks of tests/cases run through this.
include = "signoff/taffeta.limits.toml"

[vars]
deck = "tests/cases/skew_small.sp"

[library]
cells = ["inv_stage", "switch_block"]
layout = ""              # the schematics only: these runs never read a layout
schematic = "cells/{cell}.spice"

[[bench]]
name = "switch_skew"
deck = "$deck"
cell = "switch_block"
