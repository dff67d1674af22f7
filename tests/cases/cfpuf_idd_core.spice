* cfpuf_core stand-in whose supply current is set by the load file's
* parameters: base_ua + slope_ua * n at every time, n being the challenge
* number, reset_ua while rst is high, and late_ua from 55.5 ns, the middle of
* the bench's window
.subckt cfpuf_core c1 c2 c3 c4 c5 c6 c7 rst resp br_tap ro_tap VDD VSS
bchallenge n VSS v = (v(c1) + 2*v(c2) + 4*v(c3) + 8*v(c4) + 16*v(c5) + 32*v(c6) + 64*v(c7)) / v(VDD, VSS)
bload VDD VSS i = 1u * (base_ua + slope_ua * v(n))
breset VDD VSS i = 1u * reset_ua * (1 + tanh(40 * (v(rst, VSS) / v(VDD, VSS) - 0.8))) / 2
blate VDD VSS i = 1u * late_ua * (1 + tanh((time - 55.5n) / 10p)) / 2

* outputs tied low
rresp resp VSS 1k
rbr br_tap VSS 1k
rro ro_tap VSS 1k
.ends cfpuf_core
