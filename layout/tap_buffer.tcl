source [file join [file dirname [info script]] lib taffeta.tcl]
source [file join [file dirname [info script]] lib stage.tcl]

# widths (um); the first inverter is inv_stage's, the ring node's load
set l   [tf::param l 0.35]
set wn1 [tf::param tap_wn1 0.42]
set wp1 [tf::param tap_wp1 0.42]
set wn2 [tf::param tap_wn2 1.0]
set wp2 [tf::param tap_wp2 1.2]

tf::new_cell tap_buffer
set first [tf::stage_column tap_buffer_1 $wn1 $wp1 $l 1 0.0]
set second [tf::stage_column tap_buffer_2 $wn2 $wp2 $l 1 [dict get $first width]]
set width [expr {[dict get $first width] + [dict get $second width]}]
set height [dict get $first height]
tf::stage_rails $width $height [dict get $first nwell_y]

# first output to second gate, across the gap
set yg [dict get $first yg]
set x1 [lindex [dict get $first out_strap] 0]
set x2 [lindex [dict get $second in_pad] 2]
tf::rect m1 $x1 [expr {$yg - 0.07}] $x2 [expr {$yg + 0.07}]

# ports
tf::pin a m1 {*}[dict get $first in_pad] 1
tf::pin y m1 {*}[dict get $second out_strap] 2
tf::pin VDD m1 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}] 3 power
tf::pin VSS m1 0 -0.24 $width 0.24 4 ground
tf::abutment $width $height
tf::save tap_buffer
quit -noprompt
