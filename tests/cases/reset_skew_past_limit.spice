* T_8 4 ps ahead and B_8 6.5 ps behind: 10.5 ps apart
.param t4_shift_ps = 0
.param b4_shift_ps = 0
.param t8_shift_ps = -4
.param b8_shift_ps = 6.5
.param t8_glitch_v = 0
