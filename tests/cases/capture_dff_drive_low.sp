* capture_dff through tap_buffer, a clock low pulse before each capture, schematic, tt, 27 C
* the kit's combined continuous models are read, as in the sign-off runs
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include ../../cells/tap_buffer.spice
.include ../../cells/port_buffer.spice
.include ../../cells/capture_dff.spice
.temp 27

* clock low time before each rising edge at the tap buffer's input, 50 % to 50 %
.param clk_low=2n

* clk starts high and rises at 2.5 ns and 7 ns whatever the low time, so q is
* read at the same times as in capture_dff_drive.sp. clr falls at 0.3 ns, d
* rises at 1 ns and falls at 5.5 ns, every edge 100 ps from rail to rail.
vdd VDD 0 1.2
vss VSS 0 0
vclr clr 0 pwl(0 1.2 0.25n 1.2 0.35n 0)
vclk clk_in 0 pulse(1.2 0 {2.45n-clk_low} 100p 100p {clk_low-100p} 4.5n)
vd d_in 0 pwl(0 0 0.95n 0 1.05n 1.2 5.45n 1.2 5.55n 0)

* each tap buffer also drives a port buffer into 10 fF, as in the core
xtap_clk clk_in clk VDD VSS tap_buffer
xport_clk clk clk_port VDD VSS port_buffer
cport_clk clk_port 0 10f
xtap_d d_in d VDD VSS tap_buffer
xport_d d d_port VDD VSS port_buffer
cport_d d_port 0 10f
xdut d clk clr q VDD VSS capture_dff
cq q 0 10f

* the waveforms are written for the test to measure, with one time column
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(d) v(q)
tran 1p 11.213n 0 2p
wrdata capture_dff_drive_low.txt v(clk) v(d) v(q)
.endc
.end
