* reset_split: rst_in to the nor stages' rst and the nand stages' rst_n
.subckt reset_split rst_in rst rst_n VDD VSS
* common input stage
xmp_in rb rst_in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35
xmn_in rb rst_in VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.72 l=0.35
* nor path: a replica of the nand reset stage (ring input tied high), then
* two inverters
xmp_c1r rc rb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmp_c1a rc VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmn_c1a rc VDD cm1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.07 l=0.35
xmn_c1r cm1 rb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.07 l=0.35
xmp_c2r rc rb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xmp_c2a rc VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmn_c2a rc VDD cm2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.07 l=0.35
xmn_c2r cm2 rb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.07 l=0.35
xmp_d rd rc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
xmn_d rd rc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35
xmp_e rst rd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
xmn_e rst rd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.96 l=0.35
* nand path: an always-on pass gate, an inverter, then a replica of the nor
* reset stage (ring input tied low) in four columns
xmp_t rt VSS rb VDD sky130_fd_pr__pfet_01v8_lvt w=1.38 l=0.35
xmn_t rt VDD rb VSS sky130_fd_pr__nfet_01v8_lvt w=2.26 l=0.35
xmp_a ra rt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
xmn_a ra rt VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.20 l=0.35
xmp_b1r bm1 ra VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.10 l=0.35
xmp_b1a rst_n VSS bm1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=0.35
xmn_b1r rst_n ra VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmn_b1a rst_n VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmp_b2r bm2 ra VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.10 l=0.35
xmp_b2a rst_n VSS bm2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=0.35
xmn_b2r rst_n ra VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmn_b2a rst_n VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmp_b3r bm3 ra VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.10 l=0.35
xmp_b3a rst_n VSS bm3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=0.35
xmn_b3r rst_n ra VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmn_b3a rst_n VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmp_b4r bm4 ra VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.10 l=0.35
xmp_b4a rst_n VSS bm4 VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=0.35
xmn_b4r rst_n ra VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmn_b4a rst_n VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends reset_split
