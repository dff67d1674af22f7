source [file join [file dirname [info script]] lib taffeta.tcl]
source [file join [file dirname [info script]] lib stage.tcl]

# widths (um) a finger, and fingers
set l   [tf::param l 0.35]
set wn1 [tf::param port_wn1 1.0]
set wp1 [tf::param port_wp1 1.38]
set nf1 [tf::param port_nf1 2]
set wn2 [tf::param port_wn2 0.7]
set wp2 [tf::param port_wp2 1.38]
set nf2 [tf::param port_nf2 4]

tf::new_cell port_buffer
set first [tf::stage_column port_buffer_1 $wn1 $wp1 $l $nf1 0.0]
set second [tf::stage_column port_buffer_2 $wn2 $wp2 $l $nf2 [dict get $first width]]
set width [expr {[dict get $first width] + [dict get $second width]}]
set height [dict get $first height]
tf::stage_rails $width $height [dict get $first nwell_y]

# first output to second gate, across the gap
set yg [dict get $first yg]
set x1 [lindex [dict get $first out_strap] 0]
set x2 [lindex [dict get $second in_pad] 2]
tf::rect m1 $x1 [expr {$yg - 0.07}] $x2 [expr {$yg + 0.07}]

# ports
# y is labelled on the strap over the pfets, so that a via1 at the label's
# centre keeps clear of the drain join in the gap
lassign [dict get $second out_strap] x1 - x2 ptop
set pbot [expr {[dict get $second yg] + $tf::gap_p}]
tf::pin a m1 {*}[dict get $first in_pad] 1
tf::pin y m1 $x1 $pbot $x2 $ptop 2
tf::pin VDD m1 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}] 3 power
tf::pin VSS m1 0 -0.24 $width 0.24 4 ground
tf::abutment $width $height
tf::save port_buffer
quit -noprompt
