* deliberate test bug: parity7 with c7 left out of the tree (x5 takes VSS in its place), for tests/parity7.test
* parity7: p = c1 xor c2 xor ... xor c7, static while the rings are in reset
.subckt parity7 c1 c2 c3 c4 c5 c6 c7 p VDD VSS
x1 c1 c2 p12 VDD VSS parity7_xor2
x2 c3 c4 p34 VDD VSS parity7_xor2
x3 c5 c6 p56 VDD VSS parity7_xor2
x4 p12 p34 p14 VDD VSS parity7_xor2
x5 p56 VSS p57 VDD VSS parity7_xor2
x6 p14 p57 p VDD VSS parity7_xor2
.ends parity7

* y = a xor b: each pass gate is driven by an inverter and the output is
* restored by one, so no node is passed through two gates in a row
.subckt parity7_xor2 a b y VDD VSS
xmp_an an a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmn_an an a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmp_ap ap an VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmn_ap ap an VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmp_bn bn b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmn_bn bn b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
* x = a xnor b: an while b is low, ap while b is high
xmn_t0 x bn an VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmp_t0 x b an VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmn_t1 x b ap VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmp_t1 x bn ap VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmp_y y x VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmn_y y x VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends parity7_xor2
