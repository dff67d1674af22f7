* 40 uA, and 100 uA more over the second half of the window
.param base_ua = 40
.param slope_ua = 0
.param reset_ua = 0
.param late_ua = 100
