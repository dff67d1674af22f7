package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ring_dir [tf::run_dir guard_ring]
set ring_outputs [dict create]

# the built cells that the cases place, made up to date
proc ring_cells {} {
    set make [auto_execok make]
    if {$make eq ""} {
        error "make is not on PATH"
    }
    set targets {build/mag/inv_stage.mag build/mag/dummy_end.mag build/mag/switch_block.mag}
    if {[catch {exec {*}$make -s {*}$targets < /dev/null 2>@1} out]} {
        error "make could not build $targets: $out"
    }
}

# output of the Magic case tests/cases/NAME.tcl, run once in the ring folder
proc ring_case {name} {
    if {[dict exists $::ring_outputs $name]} {
        return [dict get $::ring_outputs $name]
    }
    set magic [tf::magic]
    ring_cells
    set work [file join $::ring_dir mag]
    file mkdir $work
    cd $work
    lassign [tf::run {*}$magic [file join $tf::root tests cases $name.tcl]] - out
    cd $tf::root
    dict set ::ring_outputs $name $out
    return $out
}

# the arrayer in an interpreter of its own, cells from DIR; returns its error
proc ring_refusal {dir rows} {
    set child [interp create]
    $child eval [list source [file join $tf::root layout lib draw.tcl]]
    $child eval [list source [file join $tf::root layout lib row_array.tcl]]
    $child eval [list set tf::cell_dir $dir]
    set code [catch {$child eval [list tf::row_array $rows]} message]
    interp delete $child
    if {!$code} {
        return "no error"
    }
    return $message
}

# guard ring alone
test guard_ring-1.1 {the ring round an empty box is clean in Magic's full DRC} -body {
    set out [ring_case ring_box]
    list [string match "*tf::save: ring_box: Magic full DRC errors: 0*" $out] \
        [file exists [file join $ring_dir gds ring_box.gds]]
} -result {1 1}

test guard_ring-1.2 {the ring round one inv_stage, its rails tied, is clean in Magic's full DRC} -body {
    set out [ring_case ring_inv]
    list [string match "*tf::save: ring_inv: Magic full DRC errors: 0*" $out] \
        [file exists [file join $ring_dir gds ring_inv.gds]]
} -result {1 1}

# rows in a ring
test guard_ring-2.1 {two rows of inv_stage, the upper flipped, in a ring are clean in Magic's full DRC} -body {
    set out [ring_case ring_rows]
    string match "*tf::save: ring_rows: Magic full DRC errors: 0*" $out
} -result 1

test guard_ring-2.2 {the arrayer names the instances, ends the rows in dummies and shares the middle rail} -body {
    set out [ring_case ring_rows]
    if {![regexp -line {^ring_rows: array: (.*)$} $out -> array]} {
        error "ring_rows printed no array"
    }
    set names {}
    set rails {}
    foreach row [dict get $array rows] {
        lappend rails [dict get $row rails]
        lappend names [lmap instance [dict get $row instances] {dict get $instance name}]
    }
    set pins [dict get $array pins]
    list $names $rails \
        [expr {[dict get $pins r1_1 VDD box] eq [dict get $pins r2_1 VDD box]}] \
        [dict get $pins r2_2 a layer]
} -result {{{r1_dummy_left r1_1 r1_2 r1_dummy_right} {r2_dummy_left r2_1 r2_2 r2_dummy_right}} {{VSS VDD} {VDD VSS}} 1 metal1}

test guard_ring-2.3 {a row's x moves its left end and its space leaves an empty band under it} -body {
    set out [ring_case ring_space]
    if {![regexp -line {^ring_space: array: (.*)$} $out -> array]} {
        error "ring_space printed no array"
    }
    list [dict get $array box] [lmap row [dict get $array rows] {dict get $row box}] \
        [lindex [dict get $array pins r2_dummy_left VSS box] 0]
} -result {{0.0 0.0 5.76 10.64} {{0.0 0.0 5.76 4.32} {0.36 6.32 4.68 10.64}} 0.36}

# refusals
test guard_ring-3.1 {rows whose touching rails are not one supply are refused} -setup ring_cells -body {
    ring_refusal [file join $tf::root build mag] {{cells inv_stage} {cells inv_stage}}
} -match glob -result {*row 2 puts VSS on the rail at y = * um, where row 1 has VDD*}

test guard_ring-3.2 {cells of one row of two heights are refused} -setup ring_cells -body {
    ring_refusal [file join $tf::root build mag] {{cells {inv_stage switch_block}}}
} -match glob -result {*row 1: switch_block is * um high and dummy_end * um*}

test guard_ring-3.3 {a cell that was not built is refused by name} -body {
    ring_refusal [file join $tf::root build mag] {{cells {inv_stage nocell}}}
} -match glob -result {*cell nocell: *no cell file */build/mag/nocell.mag*}

test guard_ring-3.4 {a cell without an abutment box is refused by name} -body {
    ring_refusal [file join $tf::root tests cases] {{cells no_abutment dummy no_abutment}}
} -match glob -result {*cell no_abutment: *no_abutment.mag has no abutment box*}

test guard_ring-3.5 {a negative space is refused} -body {
    ring_refusal [file join $tf::root build mag] {{cells inv_stage} {cells inv_stage space -0.5}}
} -match glob -result {*row 2: space is -0.5, less than 0*}

test guard_ring-3.6 {an x that is not a number is refused} -body {
    ring_refusal [file join $tf::root build mag] {{cells inv_stage x left}}
} -match glob -result {*row 1: x is 'left', not a number*}

test guard_ring-3.7 {a space one step below 0 is refused, in steps of 0.001 um and of the 0.005 um grid} -body {
    lmap space {-0.001 -0.005} {
        string match "*row 2: space is $space, less than 0*" \
            [ring_refusal [file join $tf::root build mag] [list {cells inv_stage} [list cells inv_stage space $space]]]
    }
} -result {1 1}

test guard_ring-3.8 {a cell 0.0006 um taller or shorter than the dummies of its row is refused} -body {
    set dir [file join $tf::root tests cases]
    lmap {cell high} {row_height_up_past 4.321 row_height_down_past 4.319} {
        string match "*row 1: $cell is $high um high and row_height_base 4.32 um; the cells of a row must be of one height*" \
            [ring_refusal $dir [list [list cells $cell dummy row_height_base]]]
    }
} -result {1 1}

test guard_ring-3.9 {cells 0.0004 um taller and shorter than their dummies are placed, as is a row with a space of 0} -body {
    set out [ring_case ring_heights]
    if {![regexp -line {^ring_heights: array: (.*)$} $out -> array]} {
        error "ring_heights printed no array:\n$out"
    }
    list [lmap instance [dict get [lindex [dict get $array rows] 0] instances] {dict get $instance cell}] \
        [lmap row [dict get $array rows] {dict get $row box}]
} -result {{row_height_base row_height_up_inside row_height_down_inside row_height_base} {{0.0 0.0 5.76 4.32} {0.0 4.32 4.32 8.64}}}

test guard_ring-3.10 {a space or x off the 0.005 um placement grid is refused} -setup ring_cells -body {
    set dir [file join $tf::root build mag]
    list [ring_refusal $dir {{cells inv_stage} {cells inv_stage space 0.001}}] \
        [ring_refusal $dir {{cells inv_stage x 0.362}}]
} -match glob -result {{*row 2: space is 0.001, not on the 0.005 um grid*} {*row 1: x is 0.362, not on the 0.005 um grid*}}

cleanupTests
