* switch_block: the MUX pair between two ring positions, straight or crossed.
* sel = 0: straight (out_t = in_t, out_b = in_b); sel = 1: crossed
* (out_t = in_b, out_b = in_t). Transmission gates keep the block
* non-inverting, so the loop parities are set by the stages alone.
* Each mux has its own select buffer (sel -> sel_b -> sel_t, 0.84 um
* devices), so the user's select driver does not set the gates' drive and
* the layout can draw mux t as the exact 180-degree image of mux b. A
* minimum inverter on one shared sel_b gave 1.4 ps of cross-talk between the
* paths for edges 10 ps apart (schematic, tt); 0.84 um buffers, 0.6 ps.
.subckt switch_block in_t in_b sel out_t out_b VDD VSS
* mux t and its select buffer
xt_selb_p tsel_b sel VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xt_selb_n tsel_b sel VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
xt_selt_p tsel_t tsel_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xt_selt_n tsel_t tsel_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
* straight gate (on at sel = 0), cross gate (on at sel = 1)
xt_sn out_t tsel_b in_t VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xt_sp out_t tsel_t in_t VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xt_cn out_t tsel_t in_b VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xt_cp out_t tsel_b in_b VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
* mux b and its select buffer: the image of mux t
xb_selb_p bsel_b sel VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xb_selb_n bsel_b sel VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
xb_selt_p bsel_t bsel_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xb_selt_n bsel_t bsel_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
xb_sn out_b bsel_b in_b VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xb_sp out_b bsel_t in_b VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xb_cn out_b bsel_t in_t VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xb_cp out_b bsel_b in_t VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends switch_block
