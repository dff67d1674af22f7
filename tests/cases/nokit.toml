# A configuration that is whole but for its kit, which does not exist:
# signoff validate must refuse it and say that the kit is wrong. The test
# also validates a copy with the kit of the project's specification, to show
# that the kit is the only fault.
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
layout = ""              # the schematics only: these runs never read a layout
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
