* dummy_end: end cell of the stage rows, one shorted inv_stage column
.subckt dummy_end VDD VSS
xmp VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmn VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends dummy_end
