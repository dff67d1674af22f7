* reset_split: rst_in to the nor stages' rst and the nand stages' rst_n
.subckt reset_split rst_in rst rst_n VDD VSS
* common input stage
xmp_in rb rst_in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35
xmn_in rb rst_in VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.72 l=0.35
* nor path: three inverters
xmp_c rc rb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
xmn_c rc rb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.14 l=0.35
xmp_d rd rc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.22 l=0.35
xmn_d rd rc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35
xmp_e rst rd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
xmn_e rst rd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.88 l=0.35
* nand path: an always-on pass gate in place of the nor path's first
* inverter, then two inverters. the pass gate's delay moves less with
* temperature than an inverter's, which offsets the nand stage: it leaves
* reset sooner than the nor stage, most of all cold and at ss.
xmp_t rt VSS rb VDD sky130_fd_pr__pfet_01v8_lvt w=1.24 l=0.35
xmn_t rt VDD rb VSS sky130_fd_pr__nfet_01v8_lvt w=2.26 l=0.35
xmp_a ra rt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
xmn_a ra rt VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.12 l=0.35
xmp_b rst_n ra VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.40 l=0.35
xmn_b rst_n ra VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35
.ends reset_split
