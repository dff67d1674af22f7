* cfpuf_core stand-in whose load line has lost its value
.subckt cfpuf_core c1 c2 c3 c4 c5 c6 c7 rst resp br_tap ro_tap VDD VSS
rload VDD VSS
rresp resp VSS 1k
rbr br_tap VSS 1k
rro ro_tap VSS 1k
.ends cfpuf_core
