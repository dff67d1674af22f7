* cfpuf_core stand-in without the ro_tap port
.subckt cfpuf_core c1 c2 c3 c4 c5 c6 c7 rst resp br_tap VDD VSS
bload VDD VSS i = 40u
rresp resp VSS 1k
rbr br_tap VSS 1k
.ends cfpuf_core
