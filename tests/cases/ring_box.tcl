set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout lib draw.tcl]
source [file join $root layout lib guard_ring.tcl]

tf::new_cell ring_box
set ring [tf::guard_ring 0.0 0.0 2.0 2.0]
puts "ring_box: ring: $ring"
tf::save ring_box
quit -noprompt
