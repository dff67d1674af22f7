* switch_skew: systematic skew between the two paths of switch_block
* dly_t_ps and dly_b_ps delay the t and b driver inputs. they stay zero
* except in the sense test of this bench.
.param dly_t_ps = 0
.param dly_b_ps = 0
* 50 % level for the control script
.csparam vh = {vdd/2}

vdd VDD 0 {vdd}
vss VSS 0 0
* matched edges at 1, 3, 6 and 8 ns
vsrc_t src_t 0 pwl(0 0 '1n+dly_t_ps*1p' 0 '1.05n+dly_t_ps*1p' {vdd} '3n+dly_t_ps*1p' {vdd} '3.05n+dly_t_ps*1p' 0
+ '6n+dly_t_ps*1p' 0 '6.05n+dly_t_ps*1p' {vdd} '8n+dly_t_ps*1p' {vdd} '8.05n+dly_t_ps*1p' 0)
vsrc_b src_b 0 pwl(0 0 '1n+dly_b_ps*1p' 0 '1.05n+dly_b_ps*1p' {vdd} '3n+dly_b_ps*1p' {vdd} '3.05n+dly_b_ps*1p' 0
+ '6n+dly_b_ps*1p' 0 '6.05n+dly_b_ps*1p' {vdd} '8n+dly_b_ps*1p' {vdd} '8.05n+dly_b_ps*1p' 0)
* straight, then crossed from 4.5 ns
vsel sel 0 pwl(0 0 4.5n 0 4.55n {vdd})

* drivers, switch and ring-node loads
xdrv_t src_t in_t VDD VSS inv_stage
xdrv_b src_b in_b VDD VSS inv_stage
xdut in_t in_b sel out_t out_b VDD VSS switch_block
xload_t out_t load_t VDD VSS inv_stage
xload_b out_b load_b VDD VSS inv_stage

.control
save v(out_t) v(out_b)
* the step is capped at 0.5 ps because the skews are a few ps.
tran 0.1p 10n 0 0.5p
* straight path crossings
meas tran ts_f_t when v(out_t)=$&vh fall=1
meas tran ts_f_b when v(out_b)=$&vh fall=1
meas tran ts_r_t when v(out_t)=$&vh rise=1
meas tran ts_r_b when v(out_b)=$&vh rise=1
* crossed path crossings
meas tran tc_f_t when v(out_t)=$&vh fall=2
meas tran tc_f_b when v(out_b)=$&vh fall=2
meas tran tc_r_t when v(out_t)=$&vh rise=2
meas tran tc_r_b when v(out_b)=$&vh rise=2
* worst of the four skews
let straight_fall = abs(ts_f_t - ts_f_b)
let straight_rise = abs(ts_r_t - ts_r_b)
let crossed_fall = abs(tc_f_t - tc_f_b)
let crossed_rise = abs(tc_r_t - tc_r_b)
* compose leaves sk undefined when a crossing is missing, so skew_ps prints
* empty. a vector(4) filled entry by entry keeps its preset 0 to 3 instead.
compose sk values straight_fall straight_rise crossed_fall crossed_rise
let skew_ps = 1e12 * vecmax(sk)
echo "skew_ps = $&skew_ps"
.endc
.end
