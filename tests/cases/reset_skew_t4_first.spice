* T_4 leaves reset 7 ps ahead of the other three
.param t4_shift_ps = -7
.param b4_shift_ps = 0
.param t8_shift_ps = 0
.param b8_shift_ps = 0
.param t8_glitch_v = 0
