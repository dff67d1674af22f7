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

# t8 of the stand-in ahead of the release, to show that a glitch is there
[[bench]]
name = "reset_skew_glitch"
deck = "tests/cases/reset_skew_glitch.sp"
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
name = "reset_skew_challenge_0"
about = "c0_skew_ps of the stand-in core"
figure = "reset_skew.c0_skew_ps"
cell = "cfpuf_core"
stretch = true
unit = "ps"
at = {temp = [-40, 27, 125], rst_fall = [50e-12, 1e-9]}

[[spec]]
name = "reset_skew_challenge_1"
about = "c1_skew_ps of the stand-in core"
figure = "reset_skew.c1_skew_ps"
cell = "cfpuf_core"
stretch = true
unit = "ps"
at = {temp = [-40, 27, 125], rst_fall = [50e-12, 1e-9]}

[[spec]]
name = "reset_fall"
about = "rst_fall_ps that the deck ran with"
figure = "reset_skew.rst_fall_ps"
cell = "cfpuf_core"
stretch = true
unit = "ps"
at = {temp = [-40, 27, 125], rst_fall = [50e-12, 1e-9]}
