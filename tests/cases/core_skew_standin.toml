# core_skew on the flat stand-in core, or on the copy given with
# -D netlist=FILE
include = "signoff/taffeta.limits.toml"

[vars]
netlist = "tests/cases/core_skew_standin.spice"

[library]
cells = ["cfpuf_core"]
layout = ""
schematic = "cells/{cell}.spice"

[[cell]]
name = "cfpuf_core"
schematic = "$netlist"

[[bench]]
name = "core_skew"
command = "tclsh benches/core_skew.tcl"
cell = "cfpuf_core"

[[spec]]
name = "core_skew"
about = "skew_ps of the stand-in core"
figure = "core_skew.skew_ps"
cell = "cfpuf_core"
max = 2
unit = "ps"
at = {temp = [-40, 27, 125]}
