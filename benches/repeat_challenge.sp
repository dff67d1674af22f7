* repeat_challenge: one challenge evaluated twice after two different predecessors
* vdd and t_rst have no default here. signoff writes their .param lines,
* and the spec row gives t_rst.
.csparam v_high = {vdd}
.csparam vh = {vdd/2}
.csparam hold = {t_rst}

* the repeated challenge and its two predecessors, c1 the least significant
* bit. B is evaluated 7 ns longer than A, about half an RO period at ss,
* so the RO meets the second assertion of X in the other phase as well.
.csparam challenge = 45
.csparam first_predecessor = 0
.csparam second_predecessor = 127
.csparam t_first_predecessor = 40n
.csparam t_second_predecessor = 47n
.csparam t_watch = 200n

* a BR tap quiet for the last 50 ns of a watch counts as converged, about
* three RO periods at ss, 125 C
.csparam t_quiet = 50n

* every edge of rst and the challenge bits is a 1 ns ramp centred on its
* instant, the controller's dac_bridge edges. the sources are written in the
* control section.
vdd VDD 0 {vdd}
vss VSS 0 0
vrst rst 0 {vdd}
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
vc7 c7 0 0

xdut c1 c2 c3 c4 c5 c6 c7 rst resp br_tap ro_tap VDD VSS cfpuf_core
cbr br_tap VSS 10f
cro ro_tap VSS 10f

.control
save v(br_tap) v(ro_tap) v(resp)
* the middle nodes of the reset stages' series pairs, named as the
* extraction names them. in reset each is reached only through a device
* gated by the ring, or not at all, so it may keep some of its past.
save v(xdut.xt4_mid) v(xdut.xb4_mid) v(xdut.xt8_mid) v(xdut.xb8_mid)

* schedule: A released, X asserted and released, B asserted and released,
* X asserted and released again
let release_a = 5.5e-9
let assert_x1 = release_a + t_first_predecessor
let release_x1 = assert_x1 + hold
let assert_b = release_x1 + t_watch
let release_b = assert_b + hold
let assert_x2 = release_b + t_second_predecessor
let release_x2 = assert_x2 + hold
* off the 20 ps step grid, because a stop on the grid can end the run on
* "Timestep too small"
let t_stop = release_x2 + t_watch + 0.013e-9

let ramp = 0.5e-9
let r1 = release_a - ramp
let r2 = release_a + ramp
let r3 = assert_x1 - ramp
let r4 = assert_x1 + ramp
let r5 = release_x1 - ramp
let r6 = release_x1 + ramp
let r7 = assert_b - ramp
let r8 = assert_b + ramp
let r9 = release_b - ramp
let r10 = release_b + ramp
let r11 = assert_x2 - ramp
let r12 = assert_x2 + ramp
let r13 = release_x2 - ramp
let r14 = release_x2 + ramp
alter @vrst[pwl] = [ 0 $&v_high $&r1 $&v_high $&r2 0 $&r3 0 $&r4 $&v_high $&r5 $&v_high $&r6 0 $&r7 0 $&r8 $&v_high $&r9 $&v_high $&r10 0 $&r11 0 $&r12 $&v_high $&r13 $&v_high $&r14 0 ]

let rest_a = first_predecessor
let rest_b = second_predecessor
let rest_x = challenge
foreach bit 1 2 3 4 5 6 7
  let level_a = v_high * (rest_a - 2 * floor(rest_a / 2))
  let level_b = v_high * (rest_b - 2 * floor(rest_b / 2))
  let level_x = v_high * (rest_x - 2 * floor(rest_x / 2))
  alter @vc{$bit}[pwl] = [ 0 $&level_a $&r3 $&level_a $&r4 $&level_x $&r7 $&level_x $&r8 $&level_b $&r11 $&level_b $&r12 $&level_x ]
  let rest_a = floor(rest_a / 2)
  let rest_b = floor(rest_b / 2)
  let rest_x = floor(rest_x / 2)
end

let resp_at_first = assert_b - 2 * ramp
let resp_at_second = t_stop - 0.013e-9

tran 20p $&t_stop 0 20p

* last BR tap edge of each watch. a measure that finds no edge keeps the
* value set before it and gives no figure below
let t_br_last1 = -1
let t_br_last2 = -1
meas tran t_br_last1 when v(br_tap)=$&vh cross=last from=$&release_x1 to=$&assert_b
meas tran t_br_last2 when v(br_tap)=$&vh cross=last from=$&release_x2 to=$&t_stop
meas tran resp_first find v(resp) at=$&resp_at_first
meas tran resp_second find v(resp) at=$&resp_at_second
let response_first = resp_first gt vh
let response_second = resp_second gt vh

let t_br_first = -1
let t_br_second = -1
let converged = 0
if t_br_last1 gt 0
  let t_br_first = t_br_last1 - release_x1
end
if t_br_last2 gt 0
  let t_br_second = t_br_last2 - release_x2
end
if t_br_first gt 0 and t_br_second gt 0 and t_br_first le t_watch - t_quiet and t_br_second le t_watch - t_quiet
  let converged = 1
end

* no equals sign, because signoff reads every "name = number" as a figure
foreach stage t4 b4 t8 b8
  meas tran mid_first find v(xdut.x{$stage}_mid) at=$&r5
  meas tran mid_second find v(xdut.x{$stage}_mid) at=$&r13
  let mid_first_mv = floor(mid_first * 1e4 + 0.5) / 10
  let mid_second_mv = floor(mid_second * 1e4 + 0.5) / 10
  echo "stack,$stage,$&mid_first_mv,$&mid_second_mv"
end
let release_first_ps = floor(release_x1 * 1e12 + 0.5)
let release_second_ps = floor(release_x2 * 1e12 + 0.5)
let t_br_first_ps = floor(t_br_first * 1e12 + 0.5)
let t_br_second_ps = floor(t_br_second * 1e12 + 0.5)
let hold_ps = floor(hold * 1e12 + 0.5)
echo "repeat,$&challenge,$&first_predecessor,$&second_predecessor,$&hold_ps,$&release_first_ps,$&t_br_first_ps,$&response_first,$&release_second_ps,$&t_br_second_ps,$&response_second,$&converged"

* figures only where both watches converged
if converged eq 1
  let t_br_first_ns = t_br_first * 1e9
  let t_br_second_ns = t_br_second * 1e9
  let t_br_diff_ps = (t_br_second - t_br_first) * 1e12
  let t_br_spread_ps = abs(t_br_diff_ps)
end
echo "t_br_first_ns = $&t_br_first_ns"
echo "t_br_second_ns = $&t_br_second_ns"
echo "t_br_diff_ps = $&t_br_diff_ps"
echo "t_br_spread_ps = $&t_br_spread_ps"
.endc
.end
