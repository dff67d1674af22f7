* port_buffer_load: port_buffer into the 10 fF port load, through tap_buffer
* load_ff stays 10, the stated maximum port load, except to read the slope
.param load_ff = 10
.csparam vh = {vdd/2}
.csparam vlo = {0.1*vdd}
.csparam vhi = {0.9*vdd}

vdd VDD 0 {vdd}
vss VSS 0 0
vsrc src 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)

* a ring node: inv_stage shaper and driver, the next stage and the tap
xpre src p VDD VSS inv_stage
xdrv p node VDD VSS inv_stage
xnext node next VDD VSS inv_stage
xtap node tap VDD VSS tap_buffer
* the flip-flop's clock input is one inverter of inv_stage's size
xclk tap clk VDD VSS inv_stage
xport tap port VDD VSS port_buffer
cport port VSS {load_ff*1f}

.control
save v(node) v(tap) v(port)
tran 0.1p 7.013n 0 1p
meas tran in_r when v(tap)=$&vh rise=1
meas tran in_f when v(tap)=$&vh fall=1
meas tran out_r when v(port)=$&vh rise=1
meas tran out_f when v(port)=$&vh fall=1
meas tran r_lo when v(port)=$&vlo rise=1
meas tran r_hi when v(port)=$&vhi rise=1
meas tran f_hi when v(port)=$&vhi fall=1
meas tran f_lo when v(port)=$&vlo fall=1
let delay_rise_ps = 1e12 * (out_r - in_r)
let delay_fall_ps = 1e12 * (out_f - in_f)
let trans_rise_ps = 1e12 * (r_hi - r_lo)
let trans_fall_ps = 1e12 * (f_lo - f_hi)
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "trans_rise_ps = $&trans_rise_ps"
echo "trans_fall_ps = $&trans_fall_ps"
.endc
.end
