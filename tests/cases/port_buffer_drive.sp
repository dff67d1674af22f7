* port_buffer into 10 fF through tap_buffer, schematic, tt, 27 C
* the kit's combined continuous models are read, as in the sign-off runs,
* because the libs.ref lvt corner files of the other cell decks give about
* 4 % shorter delays here, which is half the gap between rise and fall
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include ../../cells/inv_stage.spice
.include ../../cells/tap_buffer.spice
.include ../../cells/port_buffer.spice
.temp 27

* the ring node is shaped by two inv_stage inverters and carries the next
* stage and the tap; the tap carries the flip-flop's clock inverter and the
* port buffer
vdd VDD 0 1.2
vss VSS 0 0
vsrc src 0 pulse(0 1.2 1n 50p 50p 2.95n 6n)
xshape src shaped VDD VSS inv_stage
xring shaped node VDD VSS inv_stage
xnext node next VDD VSS inv_stage
xtap node tap VDD VSS tap_buffer
xclk tap clk VDD VSS inv_stage
xport tap port VDD VSS port_buffer
cport port 0 10f

* the waveforms are written for the test to measure, with one time column
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tap) v(port)
tran 1p 6.5n 0 2p
wrdata port_buffer_drive.txt v(tap) v(port)
.endc
.end
