set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout lib draw.tcl]
source [file join $root layout lib row_array.tcl]

# cells 0.0004 um taller and shorter than their dummies, and a second row
# with an explicit space of 0
set tf::cell_dir [file join $root tests cases]
tf::new_cell ring_heights
set array [tf::row_array {
    {cells {row_height_up_inside row_height_down_inside} dummy row_height_base}
    {cells {row_height_base} dummy row_height_base flip 1 space 0.0}
}]
puts "ring_heights: array: $array"
quit -noprompt
