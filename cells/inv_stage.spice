* inv_stage: the matched inverter stage of the rings, lvt devices at 1.2 V.
* nfet and pfet both 0.42/0.35 um: at tt the lvt pfet at L = 0.35 um is as
* strong as the nfet, so equal widths give equal rise and fall (88 ps each in
* a loaded chain, schematic, tt, 27 C). Minimum devices keep the mismatch
* that the PUF reads.
.subckt inv_stage a y VDD VSS
xmp y a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmn y a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends inv_stage
