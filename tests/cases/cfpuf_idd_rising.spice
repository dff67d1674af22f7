* 40 uA and 0.5 uA for each step of the challenge number
.param base_ua = 40
.param slope_ua = 0.5
.param reset_ua = 0
.param late_ua = 0
