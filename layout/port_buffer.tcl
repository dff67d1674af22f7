source [file join [file dirname [info script]] lib draw.tcl]
source [file join [file dirname [info script]] lib stage.tcl]

# widths (um) a finger, and fingers
set first  [list [tf::param port_wn1 1.0] [tf::param port_wp1 1.38] [tf::param port_nf1 2]]
set second [list [tf::param port_wn2 0.7] [tf::param port_wp2 1.38] [tf::param port_nf2 4]]

tf::buffer_cell port_buffer $first $second [tf::param l 0.35]
quit -noprompt
