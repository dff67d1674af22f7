set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout lib draw.tcl]
source [file join $root layout lib row_array.tcl]
source [file join $root layout lib guard_ring.tcl]

# one inv_stage from the build, its rails tied to the ring
set cells [file join $root build mag]
set info [tf::mag_info [file join $cells inv_stage.mag]]
lassign [dict get $info abutment] x1 y1 x2 y2

tf::new_cell ring_inv
box values 0 0 0 0
getcell [file join $cells inv_stage] 0 child 0 0 parent 0 0
identify inv
select clear
set ring [tf::guard_ring $x1 $y1 $x2 $y2 -vss $y1 -vdd $y2]
puts "ring_inv: ring: $ring"
tf::save ring_inv
quit -noprompt
