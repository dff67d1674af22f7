* cfpuf_core stand-in that draws 40 uA and, with c7 high, stops the run at
* 60 ns: the square root turns negative there
.subckt cfpuf_core c1 c2 c3 c4 c5 c6 c7 rst resp br_tap ro_tap VDD VSS
bload VDD VSS i = 40u
bstop stop VSS v = 1 / sqrt(60n - time * v(c7, VSS) / v(VDD, VSS) + 1e-6 * (1 - v(c7, VSS) / v(VDD, VSS)))
rstop stop VSS 1k
rresp resp VSS 1k
rbr br_tap VSS 1k
rro ro_tap VSS 1k
.ends cfpuf_core
