* reset_skew_glitch: the stand-in's t8 crossings of vdd/2 ahead of the release
.csparam vh = {vdd/2}

vdd VDD 0 {vdd}
vss VSS 0 0
vrst rst 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
xdut VSS VSS VSS VSS VSS VSS VSS rst resp br_tap ro_tap VDD VSS cfpuf_core

.control
save v(rst) v(xdut.t8)
tran 5p 0.3n 0 5p
meas tran t_up when v(xdut.t8)=$&vh rise=1
meas tran t_down when v(xdut.t8)=$&vh fall=1
let glitch_up_ps = 1e12 * t_up
let glitch_down_ps = 1e12 * t_down
echo "glitch_up_ps = $&glitch_up_ps"
echo "glitch_down_ps = $&glitch_down_ps"
.endc
.end
