* reset nets of the stand-in core, none shifted
.param t4_shift_ps = 0
.param b4_shift_ps = 0
.param t8_shift_ps = 0
.param b8_shift_ps = 0
.param t8_glitch_v = 0
