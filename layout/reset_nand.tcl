source [file join [file dirname [info script]] lib taffeta.tcl]
source [file join [file dirname [info script]] lib stage.tcl]

# parameters (um): the series nfets r (at VSS) and a (at y), the parallel pfets
set widths [dict create \
    nr [tf::param nand_wnr 1.30] \
    na [tf::param nand_wna 0.60] \
    pr [tf::param nand_wpr 0.42] \
    pa [tf::param nand_wpa 0.46]]
set l [tf::param l 0.35]

tf::new_cell reset_nand
set g [tf::reset_column nand reset_nand $widths $l 0.0]
tf::stage_rails [dict get $g width] [dict get $g height] [dict get $g nwell_y]

# ports
set width [dict get $g width]
set height [dict get $g height]
tf::pin a m1 {*}[dict get $g a_pad] 1
tf::pin rst_n m1 {*}[dict get $g rst_pad] 2
tf::pin y m1 {*}[dict get $g out_strap] 3
tf::pin VDD m1 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}] 4 power
tf::pin VSS m1 0 -0.24 $width 0.24 5 ground
tf::abutment $width $height
tf::save reset_nand
quit -noprompt
