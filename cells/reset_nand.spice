* reset_nand: ring stage whose output is forced high while rst_n is low
.subckt reset_nand a rst_n y VDD VSS
xmp_a y a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.46 l=0.35
xmp_r y rst_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
* series pair, the wide reset device at VSS
xmn_a y a mid VSS sky130_fd_pr__nfet_01v8_lvt w=0.60 l=0.35
xmn_r mid rst_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.30 l=0.35
.ends reset_nand
