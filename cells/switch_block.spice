* switch_block: straight or crossed mux pair between two ring positions
.subckt switch_block in_t in_b sel out_t out_b VDD VSS
* each mux has its own select buffer, so the sel driver does not set the
* gate drive and the layout can draw mux t as the exact 180-degree image of
* mux b. for edges 10 ps apart the cross-talk between the paths is 0.6 ps
* with 0.84 um buffers and was 1.4 ps with one minimum inverter on a shared
* sel_b (schematic, tt).
* mux t select buffer
xt_selb_p tsel_b sel VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xt_selb_n tsel_b sel VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
xt_selt_p tsel_t tsel_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xt_selt_n tsel_t tsel_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
* mux t straight and crossed gates
xt_sn out_t tsel_b in_t VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xt_sp out_t tsel_t in_t VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xt_cn out_t tsel_t in_b VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xt_cp out_t tsel_b in_b VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
* mux b, image of mux t
xb_selb_p bsel_b sel VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xb_selb_n bsel_b sel VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
xb_selt_p bsel_t bsel_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xb_selt_n bsel_t bsel_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
xb_sn out_b bsel_b in_b VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xb_sp out_b bsel_t in_b VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xb_cn out_b bsel_t in_t VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xb_cp out_b bsel_b in_t VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends switch_block
