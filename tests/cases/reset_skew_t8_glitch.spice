* none shifted, and T_8 pulses to 1.2 V and back before the release
.param t4_shift_ps = 0
.param b4_shift_ps = 0
.param t8_shift_ps = 0
.param b8_shift_ps = 0
.param t8_glitch_v = 1.2
