* cfpuf_core stand-in: t4, b4, t8 and b8 follow rst through equal ideal lines,
* each lengthened by its own *_shift_ps from the test's shifts file
.param path_ps = 100

.subckt cfpuf_core c1 c2 c3 c4 c5 c6 c7 rst resp br_tap ro_tap VDD VSS
* nor stages leave reset rising, nand stages falling
erst_n rst_n VSS VDD rst 1

* a line for each reset stage, matched at its far end
tt4 rst VSS t4 VSS z0=50 td={(path_ps + t4_shift_ps) * 1p}
tb4 rst VSS b4 VSS z0=50 td={(path_ps + b4_shift_ps) * 1p}
tt8 rst_n VSS t8_line VSS z0=50 td={(path_ps + t8_shift_ps) * 1p}
tb8 rst_n VSS b8 VSS z0=50 td={(path_ps + b8_shift_ps) * 1p}
rt4 t4 VSS 50
rb4 b4 VSS 50
rt8 t8_line VSS 50
rb8 b8 VSS 50

* t8 pulses to t8_glitch_v from 100 ps to 170 ps, before rst starts to fall
vt8_glitch t8 t8_line pulse(0 {t8_glitch_v} 100p 10p 10p 50p)

* outputs tied low
rresp resp VSS 1k
rbr br_tap VSS 1k
rro ro_tap VSS 1k
.ends cfpuf_core
