* stage_balance: reset stages against inv_stage, each driving a ring node's load
* extra_*_ff add a capacitor at one stage's output. they stay zero except in
* the sense test of this bench.
.param extra_inv_ff = 0
.param extra_nor_ff = 0
.param extra_nand_ff = 0
.csparam vh = {vdd/2}

vdd VDD 0 {vdd}
vss VSS 0 0
vsrc src 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)
vsel sel 0 0

* one chain a stage kind: shaper, driver, switch, stage, switch, loads.
* the other input of each switch is held by an inv_stage at a steady level.
xpre_i src p_i VDD VSS inv_stage
xdrv_i p_i d_i VDD VSS inv_stage
xqin_i VSS q_i VDD VSS inv_stage
xsin_i d_i q_i sel a_i ab_i VDD VSS switch_block
xdut_i a_i y_i VDD VSS inv_stage
xqout_i VSS r_i VDD VSS inv_stage
xsout_i y_i r_i sel o_i ob_i VDD VSS switch_block
xl1_i ab_i l1_i VDD VSS inv_stage
xl2_i o_i l2_i VDD VSS inv_stage
xl3_i ob_i l3_i VDD VSS inv_stage
cx_i y_i VSS {extra_inv_ff*1f}

xpre_r src p_r VDD VSS inv_stage
xdrv_r p_r d_r VDD VSS inv_stage
xqin_r VSS q_r VDD VSS inv_stage
xsin_r d_r q_r sel a_r ab_r VDD VSS switch_block
xdut_r a_r VSS y_r VDD VSS reset_nor
xqout_r VSS r_r VDD VSS inv_stage
xsout_r y_r r_r sel o_r ob_r VDD VSS switch_block
xl1_r ab_r l1_r VDD VSS inv_stage
xl2_r o_r l2_r VDD VSS inv_stage
xl3_r ob_r l3_r VDD VSS inv_stage
cx_r y_r VSS {extra_nor_ff*1f}

xpre_n src p_n VDD VSS inv_stage
xdrv_n p_n d_n VDD VSS inv_stage
xqin_n VSS q_n VDD VSS inv_stage
xsin_n d_n q_n sel a_n ab_n VDD VSS switch_block
xdut_n a_n VDD y_n VDD VSS reset_nand
xqout_n VSS r_n VDD VSS inv_stage
xsout_n y_n r_n sel o_n ob_n VDD VSS switch_block
xl1_n ab_n l1_n VDD VSS inv_stage
xl2_n o_n l2_n VDD VSS inv_stage
xl3_n ob_n l3_n VDD VSS inv_stage
cx_n y_n VSS {extra_nand_ff*1f}

.control
save v(p_i) v(a_i) v(y_i) v(p_r) v(a_r) v(y_r) v(p_n) v(a_n) v(y_n)
* the step is capped at 0.5 ps because the differences are a few ps.
tran 0.1p 7n 0 0.5p
* stage input rises at the first edge, falls at the second
foreach k i r n
  meas tran in_r_$k when v(a_$k)=$&vh rise=1
  meas tran in_f_$k when v(a_$k)=$&vh fall=1
  meas tran out_f_$k when v(y_$k)=$&vh fall=1
  meas tran out_r_$k when v(y_$k)=$&vh rise=1
  meas tran pre_f_$k when v(p_$k)=$&vh fall=1
  meas tran pre_r_$k when v(p_$k)=$&vh rise=1
end
* own delays and the delay of the stage before, against inv_stage
let fall_i = out_f_i - in_r_i
let rise_i = out_r_i - in_f_i
let load_r_i = in_r_i - pre_f_i
let load_f_i = in_f_i - pre_r_i
let nor_fall_ps = 1e12 * ((out_f_r - in_r_r) - fall_i)
let nor_rise_ps = 1e12 * ((out_r_r - in_f_r) - rise_i)
let nor_load_rise_ps = 1e12 * ((in_r_r - pre_f_r) - load_r_i)
let nor_load_fall_ps = 1e12 * ((in_f_r - pre_r_r) - load_f_i)
let nand_fall_ps = 1e12 * ((out_f_n - in_r_n) - fall_i)
let nand_rise_ps = 1e12 * ((out_r_n - in_f_n) - rise_i)
let nand_load_rise_ps = 1e12 * ((in_r_n - pre_f_n) - load_r_i)
let nand_load_fall_ps = 1e12 * ((in_f_n - pre_r_n) - load_f_i)
let inv_fall_ps = 1e12 * fall_i
let inv_rise_ps = 1e12 * rise_i
echo "inv_rise_ps = $&inv_rise_ps"
echo "inv_fall_ps = $&inv_fall_ps"
echo "nor_rise_ps = $&nor_rise_ps"
echo "nor_fall_ps = $&nor_fall_ps"
echo "nor_load_rise_ps = $&nor_load_rise_ps"
echo "nor_load_fall_ps = $&nor_load_fall_ps"
echo "nand_rise_ps = $&nand_rise_ps"
echo "nand_fall_ps = $&nand_fall_ps"
echo "nand_load_rise_ps = $&nand_load_rise_ps"
echo "nand_load_fall_ps = $&nand_load_fall_ps"
.endc
.end
