set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout lib draw.tcl]
source [file join $root layout lib row_array.tcl]
source [file join $root layout lib guard_ring.tcl]

set tf::cell_dir [file join $root build mag]
tf::new_cell ring_rows
set array [tf::row_array {
    {cells {inv_stage inv_stage}}
    {cells {inv_stage inv_stage} flip 1}
}]

# rails by supply, for the ring
set vss {}
set vdd {}
foreach row [dict get $array rows] {
    lassign [dict get $row box] - bottom - top
    foreach y [list $bottom $top] net [dict get $row rails] {
        if {$net eq "VSS" && $y ni $vss} { lappend vss $y }
        if {$net eq "VDD" && $y ni $vdd} { lappend vdd $y }
    }
}
set ring [tf::guard_ring {*}[dict get $array box] -vss $vss -vdd $vdd]
puts "ring_rows: array: $array"
puts "ring_rows: ring: $ring"
tf::save ring_rows
quit -noprompt
