* reset_skew: spread of the released reset stages' outputs, by role, at challenges 0 and 1
* rst_fall and vdd have no default here. signoff writes its own .param lines
* for them, and the deck prints the rst_fall that it ran with.
.csparam v_high = {vdd}
.csparam vh = {vdd/2}
.csparam rst_fall_ps = {rst_fall * 1e12}

* rst is high from the start and falls once, from 0.3 ns. the last reset
* output crosses at most about 1.37 ns after the release on the extracted core
* (ss, -40 C, 1 ns fall), so the run ends 2 ns after the end of the fall,
* off the 5 ps step grid, because a stop on the grid can end the run on
* "Timestep too small".
.csparam t_stop = {0.3n + rst_fall + 2.0013n}

vdd VDD 0 {vdd}
vss VSS 0 0
vrst rst 0 pwl(0 {vdd} 0.3n {vdd} '0.3n + rst_fall' 0)
* c1 is set before each transient; c2 to c7 stay 0
vc1 c1 0 0

* the maximum port loads
xdut c1 VSS VSS VSS VSS VSS VSS rst resp br_tap ro_tap VDD VSS cfpuf_core
cbr br_tap VSS 10f
cro ro_tap VSS 10f

.control
echo "rst_fall_ps = $&rst_fall_ps"
save v(rst) v(xdut.t4) v(xdut.b4) v(xdut.t8) v(xdut.b8)

* challenge 0: the BR runs through T_1 to T_8, so its NAND stage is T_4 and
* its NOR stage T_8, and the RO's NOR stage is B_8. the RO's NAND stage B_4
* has a low input in reset and first moves with the RO's first edge, so the
* deck never waits for it.
alter vc1 dc = 0
tran 5p $&t_stop 0 5p
meas tran t_release when v(rst)=$&vh fall=1
* each output's first crossing after the release, never one before it
meas tran t_br_nand when v(xdut.t4)=$&vh td=$&t_release cross=1
meas tran t_br_nor when v(xdut.t8)=$&vh td=$&t_release cross=1
meas tran t_ro_nor when v(xdut.b8)=$&vh td=$&t_release cross=1
let c0_br_nand_ps = 1e12 * (t_br_nand - t_release)
let c0_br_nor_ps = 1e12 * (t_br_nor - t_release)
let c0_ro_nor_ps = 1e12 * (t_ro_nor - t_release)
* compose leaves the vector undefined when a crossing is missing, so the
* skew prints without a number rather than from a preset entry
compose c0_outputs values c0_br_nand_ps c0_br_nor_ps c0_ro_nor_ps
let c0_skew_ps = vecmax(c0_outputs) - vecmin(c0_outputs)
echo "c0_br_nand_ps = $&c0_br_nand_ps"
echo "c0_br_nor_ps = $&c0_br_nor_ps"
echo "c0_ro_nor_ps = $&c0_ro_nor_ps"
echo "c0_skew_ps = $&c0_skew_ps"
* the next transient makes a plot of its own, so the figure is kept in a
* variable; an undefined figure leaves it empty, and then c0_kept below
* is undefined too
set c0_skew_kept = "$&c0_skew_ps"

* challenge 1: the BR runs through T_1 and B_2 to B_8, so its NAND stage is
* B_4 and its NOR stage B_8, and the RO's NOR stage is T_8
alter vc1 dc = $&v_high
tran 5p $&t_stop 0 5p
meas tran t_release when v(rst)=$&vh fall=1
meas tran t_br_nand when v(xdut.b4)=$&vh td=$&t_release cross=1
meas tran t_br_nor when v(xdut.b8)=$&vh td=$&t_release cross=1
meas tran t_ro_nor when v(xdut.t8)=$&vh td=$&t_release cross=1
let c1_br_nand_ps = 1e12 * (t_br_nand - t_release)
let c1_br_nor_ps = 1e12 * (t_br_nor - t_release)
let c1_ro_nor_ps = 1e12 * (t_ro_nor - t_release)
compose c1_outputs values c1_br_nand_ps c1_br_nor_ps c1_ro_nor_ps
let c1_skew_ps = vecmax(c1_outputs) - vecmin(c1_outputs)
echo "c1_br_nand_ps = $&c1_br_nand_ps"
echo "c1_br_nor_ps = $&c1_br_nor_ps"
echo "c1_ro_nor_ps = $&c1_ro_nor_ps"
echo "c1_skew_ps = $&c1_skew_ps"

* the row's figure, the larger of the two challenges' spreads
let c0_kept = $c0_skew_kept
compose skews values c0_kept c1_skew_ps
let release_skew_ps = vecmax(skews)
echo "release_skew_ps = $&release_skew_ps"
.endc
.end
