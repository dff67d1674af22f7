* port_buffer: drives br_tap or ro_tap, up to 10 fF, non-inverting
.subckt port_buffer a y VDD VSS
* one line a finger. the pfets are about twice the nfets because the wide
* lvt pfet is the weaker device at ss, 125 C, where the rise sets the size.
* first inverter, two fingers
xmp1a ab a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.38 l=0.35
xmp1b ab a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.38 l=0.35
xmn1a ab a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35
xmn1b ab a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35
* output inverter, four fingers
xmp2a y ab VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.38 l=0.35
xmp2b y ab VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.38 l=0.35
xmp2c y ab VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.38 l=0.35
xmp2d y ab VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.38 l=0.35
xmn2a y ab VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.35
xmn2b y ab VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.35
xmn2c y ab VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.35
xmn2d y ab VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.35
.ends port_buffer
