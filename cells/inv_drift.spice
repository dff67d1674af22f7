* inv_drift: inv_stage with a wider nfet, the ring elements of positions 2 and 6
.subckt inv_drift a y VDD VSS
* the nfet is widened alone, so the stage falls faster than it rises and the
* bistable ring gets a drift. T and B of a position take the same cell, so
* neither path is favoured.
xmp y a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmn y a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.35
.ends inv_drift
