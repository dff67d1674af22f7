* 40 uA, and 500 uA more while rst is high
.param base_ua = 40
.param slope_ua = 0
.param reset_ua = 500
.param late_ua = 0
