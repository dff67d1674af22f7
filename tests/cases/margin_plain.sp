* cfpuf_core schematic, one evaluation at tt, 27 C, measured apart from the margin bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/cells/inv_stage.spice
.include $ROOT/cells/inv_drift.spice
.include $ROOT/cells/reset_nand.spice
.include $ROOT/cells/reset_nor.spice
.include $ROOT/cells/switch_block.spice
.include $ROOT/cells/parity7.spice
.include $ROOT/cells/reset_split.spice
.include $ROOT/cells/tap_buffer.spice
.include $ROOT/cells/port_buffer.spice
.include $ROOT/cells/capture_dff.spice
.include $ROOT/cells/cfpuf_core.spice
.temp 27

* challenge 9, c1 the least significant bit
.param vdd = 1.2
.param challenge = 9
.param t_rel = 5.5n

vdd VDD 0 {vdd}
vss VSS 0 0
vrst rst 0 pwl(0 {vdd} {t_rel - 0.5n} {vdd} {t_rel + 0.5n} 0)
vc1 c1 0 {vdd * (floor(challenge) - 2 * floor(challenge / 2))}
vc2 c2 0 {vdd * (floor(challenge / 2) - 2 * floor(challenge / 4))}
vc3 c3 0 {vdd * (floor(challenge / 4) - 2 * floor(challenge / 8))}
vc4 c4 0 {vdd * (floor(challenge / 8) - 2 * floor(challenge / 16))}
vc5 c5 0 {vdd * (floor(challenge / 16) - 2 * floor(challenge / 32))}
vc6 c6 0 {vdd * (floor(challenge / 32) - 2 * floor(challenge / 64))}
vc7 c7 0 {vdd * (floor(challenge / 64) - 2 * floor(challenge / 128))}

xdut c1 c2 c3 c4 c5 c6 c7 rst resp br_tap ro_tap VDD VSS cfpuf_core
cbr br_tap VSS 10f
cro ro_tap VSS 10f

.control
set num_threads=1
save v(br_tap) v(ro_tap) v(resp) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)
tran 20p 205.513n 0 20p

meas tran br_last_cross when v(br_tap)=0.6 cross=last
meas tran br_last_rise when v(br_tap)=0.6 rise=last
meas tran ro_first_rise when v(ro_tap)=0.6 rise=1
meas tran ro_last_rise when v(ro_tap)=0.6 rise=last

* one time column, then the taps, resp and the challenge bits
set wr_singlescale
wrdata $RUN/taps.txt v(br_tap) v(ro_tap) v(resp) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)
.endc
.end
