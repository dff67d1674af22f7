source [file join [file dirname [info script]] lib taffeta.tcl]
source [file join [file dirname [info script]] lib stage.tcl]

# parameters (um): the series pfets r (at VDD) and a (at y), the parallel nfets
set widths [dict create \
    pr [tf::param nor_wpr 1.35] \
    pa [tf::param nor_wpa 0.68] \
    nr [tf::param nor_wnr 0.42] \
    na [tf::param nor_wna 0.56]]
set l [tf::param l 0.35]

tf::new_cell reset_nor
set g [tf::reset_column nor reset_nor $widths $l 0.0]
tf::stage_rails [dict get $g width] [dict get $g height] [dict get $g nwell_y]

# ports
set width [dict get $g width]
set height [dict get $g height]
tf::pin a m1 {*}[dict get $g a_pad] 1
tf::pin rst m1 {*}[dict get $g rst_pad] 2
tf::pin y m1 {*}[dict get $g out_strap] 3
tf::pin VDD m1 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}] 4 power
tf::pin VSS m1 0 -0.24 $width 0.24 5 ground
tf::abutment $width $height
tf::save reset_nor
quit -noprompt
