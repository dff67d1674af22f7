* reset_nor: ring stage whose output is forced low while rst is high
.subckt reset_nor a rst y VDD VSS
* series pair, the wide reset device at VDD
xmp_a y a mid VDD sky130_fd_pr__pfet_01v8_lvt w=0.68 l=0.35
xmp_r mid rst VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.35 l=0.35
xmn_a y a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.56 l=0.35
xmn_r y rst VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends reset_nor
