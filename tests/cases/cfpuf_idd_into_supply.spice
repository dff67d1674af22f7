* 80 uA pushed into the supply
.param base_ua = -80
.param slope_ua = 0
.param reset_ua = 0
.param late_ua = 0
