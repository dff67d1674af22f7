* each reset net shifted by its own amount, so that each figure names its net
.param t4_shift_ps = 1
.param b4_shift_ps = 2
.param t8_shift_ps = 3
.param b8_shift_ps = 4
.param t8_glitch_v = 0
