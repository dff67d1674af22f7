* tap_buffer: the load on a tapped ring node, non-inverting
.subckt tap_buffer a y VDD VSS
* the first inverter is inv_stage's, so the tapped node sees one stage input
xmp1 ab a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmn1 ab a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmp2 y ab VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35
xmn2 y ab VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35
.ends tap_buffer
