kind = "analog"
kit = "sky130"

[library]
cells = ["ring_box", "ring_inv"]
layout = "build/tests/guard_ring/gds/{cell}.gds"
schematic = ""
