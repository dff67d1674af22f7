* reset_skew: spread of the reset stages' outputs after one release of rst
* rst_fall has no default here. ngspice evaluates the source below where it
* stands, so a default in the deck would win over the value that signoff sets.
.csparam vh = {vdd/2}

vdd VDD 0 {vdd}
vss VSS 0 0
* held high from the start, released once at 2 ns
vrst rst 0 pwl(0 {vdd} 2n {vdd} '2n+rst_fall' 0)

* challenge 0, the maximum port loads
xdut VSS VSS VSS VSS VSS VSS VSS rst resp br_tap ro_tap VDD VSS cfpuf_core
cbr br_tap VSS 10f
cro ro_tap VSS 10f

.control
save v(rst) v(xdut.t4) v(xdut.b4) v(xdut.t8) v(xdut.b8)
* the stop time is off the 0.5 ps grid, so the run cannot end on a step
* that is too small
tran 0.1p 8.0103n 0 0.5p
meas tran t_release when v(rst)=$&vh fall=1
meas tran t_t4 when v(xdut.t4)=$&vh cross=1
meas tran t_b4 when v(xdut.b4)=$&vh cross=1
meas tran t_t8 when v(xdut.t8)=$&vh cross=1
meas tran t_b8 when v(xdut.b8)=$&vh cross=1
let t4_ps = 1e12 * (t_t4 - t_release)
let b4_ps = 1e12 * (t_b4 - t_release)
let t8_ps = 1e12 * (t_t8 - t_release)
let b8_ps = 1e12 * (t_b8 - t_release)
* compose leaves a vector undefined when a crossing is missing, so its skew
* prints empty rather than taking a preset entry of vector(N)
compose crossing values t4_ps b4_ps t8_ps b8_ps
let release_skew_ps = vecmax(crossing) - vecmin(crossing)
* with challenge 0 the RO's NAND stage (b4) has a low input in reset, so it
* is not held against its input and first falls when the RO's first edge
* arrives. start_skew_ps leaves it out.
compose moving values t4_ps t8_ps b8_ps
let start_skew_ps = vecmax(moving) - vecmin(moving)
echo "t4_ps = $&t4_ps"
echo "b4_ps = $&b4_ps"
echo "t8_ps = $&t8_ps"
echo "b8_ps = $&b8_ps"
echo "release_skew_ps = $&release_skew_ps"
echo "start_skew_ps = $&start_skew_ps"
.endc
.end
