* 151 uA, just past the row's 150 uA
.param base_ua = 151
.param slope_ua = 0
.param reset_ua = 0
.param late_ua = 0
