* capture_dff sequence of captures, holds and clears, schematic, tt, 27 C
* only the kit's lvt model files of the tt corner are read, because the whole
* sky130.lib.spice takes about 12 s to parse
.option scale=1.0u
.param mc_mm_switch=0 mc_pr_switch=0
.include $PDK_ROOT/sky130A/libs.tech/ngspice/parameters/lod.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8_lvt__tt.corner.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8_lvt__mismatch.corner.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8_lvt__tt.corner.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8_lvt__mismatch.corner.spice
.include ../../cells/capture_dff.spice
.temp 27

* clk rises at 3, 6, 9, 12 and 15 ns and falls half a period later; d and clk
* move in 100 ps and clr in 1 ns, as the core's controller drives rst
vdd VDD 0 1.2
vss VSS 0 0
vclk clk 0 pulse(0 1.2 3n 100p 100p 1.4n 3n)
vd d 0 pwl(0 0 2n 0 2.1n 1.2 5n 1.2 5.1n 0 7n 0 7.1n 1.2)
vclr clr 0 pwl(0 1.2 1n 1.2 2n 0 10.4n 0 11.4n 1.2 13.6n 1.2 14.6n 0)
xdut d clk clr q VDD VSS capture_dff
cq q 0 10f

.control
set num_threads=1
save v(q)
tran 5p 16.513n
* q read at each check time against its expected level:
* 4.4 ns 1 (captures 1), 5.9 ns 1 (holds while d falls with clk low),
* 7.4 ns 0 (captures 0, holds while d rises with clk high), 10.4 ns 1,
* 11.95 ns 0 (clear with clk low), 13.4 ns 0 (clear holds through an edge),
* 16.4 ns 1 (captures after the clear is released)
* a meas that finds nothing leaves its vector as it was, so each reading is
* preset to -1 and counted only when the meas replaced it
let checked = 0
let wrong = 0
let q0 = -1
meas tran q0 find v(q) at=4.4n
let checked = checked + (q0 ne -1)
let wrong = wrong + (q0 lt 0.9)
let q1 = -1
meas tran q1 find v(q) at=5.9n
let checked = checked + (q1 ne -1)
let wrong = wrong + (q1 lt 0.9)
let q2 = -1
meas tran q2 find v(q) at=7.4n
let checked = checked + (q2 ne -1)
let wrong = wrong + (q2 gt 0.3)
let q3 = -1
meas tran q3 find v(q) at=10.4n
let checked = checked + (q3 ne -1)
let wrong = wrong + (q3 lt 0.9)
let q4 = -1
meas tran q4 find v(q) at=11.95n
let checked = checked + (q4 ne -1)
let wrong = wrong + (q4 gt 0.3)
let q5 = -1
meas tran q5 find v(q) at=13.4n
let checked = checked + (q5 ne -1)
let wrong = wrong + (q5 gt 0.3)
let q6 = -1
meas tran q6 find v(q) at=16.4n
let checked = checked + (q6 ne -1)
let wrong = wrong + (q6 lt 0.9)
echo "dff_checked = $&checked"
echo "dff_wrong = $&wrong"
.endc
.end
