* capture_dff through tap_buffer, a capture of a 1 and then of a 0, schematic, tt, 27 C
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

* clock high time and the d edges at the tap buffers' inputs, 50 % points
.param clk_high=2n
.param d_rise=1n
.param d_fall=5.5n

* clr falls at 0.3 ns, clk rises at 2.5 ns and 7 ns, every edge 100 ps from
* rail to rail
vdd VDD 0 1.2
vss VSS 0 0
vclr clr 0 pwl(0 1.2 0.25n 1.2 0.35n 0)
vclk clk_in 0 pulse(0 1.2 2.45n 100p 100p {clk_high-100p} 4.5n)
vd d_in 0 pwl(0 0 {d_rise-50p} 0 {d_rise+50p} 1.2 {d_fall-50p} 1.2 {d_fall+50p} 0)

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
wrdata capture_dff_drive.txt v(clk) v(d) v(q)
.endc
.end
