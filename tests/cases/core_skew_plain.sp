* core_skew stand-in cut at T_3 and B_3 in its text, not by the bench, S_4's path delays at challenge 0, tt, 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/inv_stage.spice
.include $ROOT/tests/cases/core_skew_cut3.spice
.temp 27

vdd VDD 0 1.2
vss VSS 0 0
vrst rst 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
vc7 c7 0 0

* top drive high from 0.2 ns to 9.2 ns, bottom from 18.2 ns to 27.2 ns
vtop top 0 pulse(0 1.2 0.2n 0.1n 0.1n 8.9n 100n)
vbottom bottom 0 pulse(0 1.2 18.2n 0.1n 0.1n 8.9n 100n)
rtop top top_1 1k
rbottom bottom bottom_1 1k
xtop_1 top_1 top_2 VDD VSS inv_stage
xtop_2 top_2 ti3_drive VDD VSS inv_stage
xbottom_1 bottom_1 bottom_2 VDD VSS inv_stage
xbottom_2 bottom_2 bi3_drive VDD VSS inv_stage

xdut c1 c2 c3 c4 c5 c6 c7 rst resp br_tap ro_tap VDD VSS ti3_drive bi3_drive cfpuf_core_cut3
cbr br_tap VSS 10f
cro ro_tap VSS 10f

.control
set num_threads=1
save v(xdut.t4) v(xdut.b4) v(xdut.ti5) v(xdut.bi5)
tran 5p 36.2n 0 5p

* straight: t4 to ti5 and b4 to bi5
meas tran top_rise trig v(xdut.t4) val=0.6 rise=1 targ v(xdut.ti5) val=0.6 rise=1
meas tran top_fall trig v(xdut.t4) val=0.6 fall=1 targ v(xdut.ti5) val=0.6 fall=1
meas tran bottom_rise trig v(xdut.b4) val=0.6 rise=1 targ v(xdut.bi5) val=0.6 rise=1
meas tran bottom_fall trig v(xdut.b4) val=0.6 fall=1 targ v(xdut.bi5) val=0.6 fall=1
let skew_rise = 1e12 * (top_rise - bottom_rise)
let skew_fall = 1e12 * (top_fall - bottom_fall)
echo "plain_skew_rise_ps = $&skew_rise"
echo "plain_skew_fall_ps = $&skew_fall"
.endc
.end
