* inv_stage: matched inverter stage of the rings
.subckt inv_stage a y VDD VSS
* widths are equal because the lvt pfet at l = 0.35 um is as strong as the
* nfet at tt (88 ps rise and fall in a loaded chain, schematic, tt, 27 C).
* minimum devices are kept for the mismatch that the PUF reads.
xmp y a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmn y a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends inv_stage
