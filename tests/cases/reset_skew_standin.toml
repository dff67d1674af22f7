# reset_skew on the stand-in core, its reset nets shifted by the file given
# with -D shifts=FILE
include = "signoff/taffeta.limits.toml"

[vars]
shifts = "tests/cases/reset_skew_even.spice"

[spice]
include = ["$shifts"]

[library]
cells = ["cfpuf_core"]
layout = ""
schematic = "cells/{cell}.spice"

[[cell]]
name = "cfpuf_core"
schematic = "tests/cases/reset_skew_core.spice"

[[bench]]
name = "reset_skew"
deck = "benches/reset_skew.sp"
cell = "cfpuf_core"

[[spec]]
name = "reset_release_skew"
about = "release_skew_ps of the stand-in core"
figure = "reset_skew.release_skew_ps"
cell = "cfpuf_core"
max = 10
unit = "ps"
at = {temp = [-40, 27, 125], rst_fall = [50e-12, 1e-9]}

[[spec]]
name = "reset_start_skew"
about = "start_skew_ps of the stand-in core, without B_4"
figure = "reset_skew.start_skew_ps"
cell = "cfpuf_core"
stretch = true
unit = "ps"
at = {temp = [-40, 27, 125], rst_fall = [50e-12, 1e-9]}
