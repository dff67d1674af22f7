# whole but for its kit
kind = "analog"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.2
temp = -40

[library]
cells = ["inv_stage", "switch_block"]
layout = ""
schematic = "cells/{cell}.spice"

[[bench]]
name = "switch_skew"
deck = "benches/switch_skew.sp"
cell = "switch_block"

[[spec]]
name = "skew"
figure = "switch_skew.skew_ps"
cell = "switch_block"
max = 2
unit = "ps"
