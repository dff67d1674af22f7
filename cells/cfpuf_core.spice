* cfpuf_core: written by cells/write_cfpuf_core.tcl, do not edit
.subckt cfpuf_core c1 c2 c3 c4 c5 c6 c7 rst resp br_tap ro_tap VDD VSS
* ring elements
xt1 ti1 t1 VDD VSS inv_stage
xb1a bi1 b1a VDD VSS inv_stage
xb1 b1a b1 VDD VSS inv_stage
xt2 ti2 t2 VDD VSS inv_drift
xb2 bi2 b2 VDD VSS inv_drift
xt3 ti3 t3 VDD VSS inv_stage
xb3 bi3 b3 VDD VSS inv_stage
xt4 ti4 rst_nand t4 VDD VSS reset_nand
xb4 bi4 rst_nand b4 VDD VSS reset_nand
xt5 ti5 t5 VDD VSS inv_stage
xb5 bi5 b5 VDD VSS inv_stage
xt6 ti6 t6 VDD VSS inv_drift
xb6 bi6 b6 VDD VSS inv_drift
xt7 ti7 t7 VDD VSS inv_stage
xb7 bi7 b7 VDD VSS inv_stage
xt8 ti8 rst_nor t8 VDD VSS reset_nor
xb8 bi8 rst_nor b8 VDD VSS reset_nor
* switch blocks
xs1 t1 b1 c1 ti2 bi2 VDD VSS switch_block
xs2 t2 b2 c2 ti3 bi3 VDD VSS switch_block
xs3 t3 b3 c3 ti4 bi4 VDD VSS switch_block
xs4 t4 b4 c4 ti5 bi5 VDD VSS switch_block
xs5 t5 b5 c5 ti6 bi6 VDD VSS switch_block
xs6 t6 b6 c6 ti7 bi7 VDD VSS switch_block
xs7 t7 b7 c7 ti8 bi8 VDD VSS switch_block
xs8 t8 b8 parity ti1 bi1 VDD VSS switch_block
* support
xparity c1 c2 c3 c4 c5 c6 c7 parity VDD VSS parity7
xsplit rst rst_nor rst_nand VDD VSS reset_split
xtap_br t1 br VDD VSS tap_buffer
xtap_ro b1 ro VDD VSS tap_buffer
xport_br br br_tap VDD VSS port_buffer
xport_ro ro ro_tap VDD VSS port_buffer
xdff ro br rst resp VDD VSS capture_dff
.ends cfpuf_core
