# cfpuf_idd on the stand-in core, its currents set by the file given with
# -D load=FILE and its deck by -D deck=PATH
include = "signoff/taffeta.limits.toml"

[vars]
deck = "benches/cfpuf_idd.sp"
core = "tests/cases/cfpuf_idd_core.spice"
load = "tests/cases/cfpuf_idd_rising.spice"

[spice]
include = ["$load"]

[library]
cells = ["cfpuf_core"]
layout = ""
schematic = "cells/{cell}.spice"

[[cell]]
name = "cfpuf_core"
schematic = "$core"

[[bench]]
name = "cfpuf_idd"
deck = "$deck"
cell = "cfpuf_core"
