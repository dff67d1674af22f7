set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout lib draw.tcl]
source [file join $root layout lib row_array.tcl]

# a second row moved right by one contact step, over an empty band that
# would otherwise put its VSS rail on the first row's VDD
set tf::cell_dir [file join $root build mag]
tf::new_cell ring_space
set array [tf::row_array {
    {cells {inv_stage inv_stage}}
    {cells {inv_stage} x 0.36 space 2.0}
}]
puts "ring_space: array: $array"
quit -noprompt
