source [file join [file dirname [info script]] lib draw.tcl]
source [file join [file dirname [info script]] lib stage.tcl]

# widths (um); the first inverter is inv_stage's, the ring node's load
set first  [list [tf::param tap_wn1 0.42] [tf::param tap_wp1 0.42] 1]
set second [list [tf::param tap_wn2 1.0] [tf::param tap_wp2 1.2] 1]

tf::buffer_cell tap_buffer $first $second [tf::param l 0.35]
quit -noprompt
