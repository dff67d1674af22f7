* T_4 moves 7 ns after release, past the end of the run
.param t4_shift_ps = 7000
.param b4_shift_ps = 0
.param t8_shift_ps = 0
.param b8_shift_ps = 0
.param t8_glitch_v = 0
