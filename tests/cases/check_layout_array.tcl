set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout lib draw.tcl]
source [file join $root layout lib row_array.tcl]
source [file join $root layout lib guard_ring.tcl]

set case $env(CHECK_CASE)
set tf::cell_dir $env(CHECK_CELLS)
tf::new_cell check_array

# two rows of inv_stage sharing VDD, the upper one flipped
set cells {inv_stage inv_stage inv_stage inv_stage}
set upper [dict create flip 1]
if {$case eq "single"} {
    set cells inv_stage
}
if {$case eq "mixed"} {
    set cells {reset_nand inv_stage inv_stage reset_nor}
    set upper [dict create flip 1 mirror 1]
}
set vss {}
set vdd {}
if {$case eq "ring_only"} {
    set box {0 0 5.52 6.8}
} else {
    set array [tf::row_array [list [dict create cells $cells] [dict merge $upper [dict create cells $cells]]]]
    set box [dict get $array box]
    foreach row [dict get $array rows] {
        lassign [dict get $row box] - y1 - y2
        foreach y [list $y1 $y2] supply [dict get $row rails] {
            if {$supply eq "VSS"} { lappend vss $y } else { lappend vdd $y }
        }
    }
    set bottom [lindex [dict get $array rows] 0]
    puts "row 1 box [dict get $bottom box]"
    foreach instance [dict get $bottom instances] {
        puts "instance [dict get $instance name] [dict get $instance box]"
    }
}
set ring [tf::guard_ring {*}$box -vss [lsort -unique -real $vss] -vdd [lsort -unique -real $vdd]]
lassign [dict get $ring outer] ox1 oy1 ox2 oy2
lassign [dict get $ring inner] ix1 iy1 ix2 iy2

# planted faults
proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}
switch $case {
    no_dummy_left - no_dummy_right - dummy_far_left - dummy_far_right {
        set instances [dict get $bottom instances]
        set side [lindex [split $case _] end]
        set name [dict get [lindex $instances [expr {$side eq "left" ? 0 : "end"}]] name]
        select cell $name
        if {[string match no_* $case]} {
            delete
        } else {
            # one grid step (0.005 um) away from the row
            move $side 1i
        }
        select clear
        puts "changed $name"
    }
    gap_bottom - gap_top - gap_left - gap_right {
        set xm [grid [expr {($ox1 + $ox2) / 2.0}]]
        set ym [grid [expr {($oy1 + $oy2) / 2.0}]]
        switch $case {
            gap_bottom { set slice [list $xm [expr {$oy1 - 0.01}] [expr {$xm + 0.005}] [expr {$iy1 + 0.01}]] }
            gap_top    { set slice [list $xm [expr {$iy2 - 0.01}] [expr {$xm + 0.005}] [expr {$oy2 + 0.01}]] }
            gap_left   { set slice [list [expr {$ox1 - 0.01}] $ym [expr {$ix1 + 0.01}] [expr {$ym + 0.005}]] }
            gap_right  { set slice [list [expr {$ix2 - 0.01}] $ym [expr {$ox2 + 0.01}] [expr {$ym + 0.005}]] }
        }
        box values {*}[lmap value $slice {tf::u $value}]
        foreach layer {psd psc li viali m1} {
            erase $layer
        }
        puts "slice [lmap value $slice {format %.3f $value}]"
    }
    no_contacts_left - no_metal_left {
        box values [tf::u $ox1] [tf::u $iy1] [tf::u $ix1] [tf::u $iy2]
        set layers [expr {$case eq "no_metal_left" ? "m1" : "psc viali"}]
        foreach layer $layers {
            erase $layer
        }
        puts "erased $layers from [format "%.3f %.3f %.3f %.3f" $ox1 $iy1 $ix1 $iy2]"
    }
}

# magic's own rules on the whole array
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "array DRC errors: [drc list count total]"

gds write check_array
quit -noprompt
