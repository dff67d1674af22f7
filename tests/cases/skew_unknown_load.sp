* skew_unknown_load: the load on out_b is a cell that no netlist defines
vdd VDD 0 {vdd}
vss VSS 0 0
vsrc src 0 pwl(0 0 0.2n 0 0.25n {vdd})
vsel sel 0 0
xdrv_t src in_t VDD VSS inv_stage
xdrv_b src in_b VDD VSS inv_stage
xdut in_t in_b sel out_t out_b VDD VSS switch_block
xload_t out_t load_t VDD VSS inv_stage
xload_b out_b load_b VDD VSS no_such_load
.control
save v(out_t) v(out_b)
tran 1p 1n 0 1p
meas tran t_t when v(out_t)=0.6 fall=1
meas tran t_b when v(out_b)=0.6 fall=1
let skew_ps = 1e12 * abs(t_t - t_b)
echo "skew_ps = $&skew_ps"
.endc
.end
