package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set array_script [file join $tf::root tests cases check_layout_array.tcl]
source [file join $tf::root tests cases check_layout_shapes.tcl]

# the cells of generators (inv_stage and dummy_end unless named), then a case of
# check_layout_array.tcl, all in the test's own folder; returns the GDS path
# and what the array script printed
proc build_array {name case {generators {inv_stage dummy_end}}} {
    set dir [tf::run_dir $name]
    set cells [file normalize [file join $dir cells]]
    file mkdir $cells
    cd $cells
    foreach cell $generators {
        set generator [file join $tf::root layout $cell.tcl]
        lassign [tf::run {*}[tf::magic] $generator] - out
        if {![string match "*tf::save: $cell: Magic full DRC errors: 0*" $out]} {
            cd $tf::root
            error "the $cell generator failed in $cells:\n[join [lrange [split $out \n] end-10 end] \n]"
        }
    }

    cd [file join $tf::root $dir]
    set ::env(CHECK_CASE) $case
    set ::env(CHECK_CELLS) $cells
    lassign [tf::run {*}[tf::magic] $::array_script] failed out
    cd $tf::root
    unset ::env(CHECK_CASE) ::env(CHECK_CELLS)
    set gds [file join $dir check_array.gds]
    if {$failed || ![file exists $gds]} {
        error "array case $case did not build $gds:\n$out"
    }
    return [list $gds $out]
}

proc check_layout {gds args} {
    set klayout [auto_execok klayout]
    if {$klayout eq ""} {
        error "klayout is not on PATH"
    }
    tf::run {*}$klayout -b -r checks/check_layout.py \
        -rd block=check_array -rd gds=$gds -rd cells=inv_stage {*}$args
}

# the check's finding lines and its last line
proc findings {out} {
    set lines [lsearch -all -inline [split $out \n] "check_layout: *"]
    return [list [lrange $lines 0 end-1] [lindex $lines end]]
}

# what the array script printed: a box of the bottom row or an instance
proc printed {out key} {
    if {![regexp -line "^$key (\\S+) (\\S+) (\\S+) (\\S+)\$" $out -> x1 y1 x2 y2]} {
        error "the array script printed no '$key'"
    }
    return [list $x1 $y1 $x2 $y2]
}

# the bottom row's instances as the array script printed them, left to right
proc instances {out} {
    regexp -all -inline -line {^instance \S+ \S+ \S+ \S+ \S+$} $out
}

# a missing dummy or one too far: the bottom row's nfet and pfet rows are
# named, at the end gate of their first or last cell (its centre), and the
# y range of each lies in the bottom row
proc row_miss {out side} {
    lassign [findings $out] lines last
    lassign [printed $out "row 1 box"] - row_y1 - row_y2
    set placed [instances $out]
    lassign [lindex $placed [expr {$side eq "left" ? 1 : "end-1"}]] - - x1 - x2 -
    set end [format %.3f [expr {($x1 + $x2) / 2.0}]]
    set pitch [format %.3f [expr {$x2 - $x1}]]
    set kinds {}
    foreach line $lines {
        if {[regexp {: (nfet|pfet) row y (\S+) to (\S+) um, (left|right) end gate at x (\S+) um: no dummy_end gate within the pitch of (\S+) um} \
                $line -> kind y1 y2 at x within]
                && $at eq $side && $x eq $end && $within eq $pitch && $y1 >= $row_y1 && $y2 <= $row_y2} {
            lappend kinds $kind
        }
    }
    list [llength $lines] [lsort $kinds] [string match "*: fail (*" $last]
}

# findings that put the nearest dummy one grid step past the pitch
proc one_step_past {out} {
    lassign [lindex [instances $out] 1] - - x1 - x2 -
    set past [format %.3f [expr {$x2 - $x1 + 0.005}]]
    llength [lsearch -all [lindex [findings $out] 0] "*(the nearest is $past um past it)"]
}

# an open ring: the side is named, with the slice's place along it and the
# ring's centre line across it (the slice spans the ring by 0.01 both ways)
proc ring_miss {out side} {
    lassign [findings $out] lines last
    lassign [printed $out slice] x1 y1 x2 y2
    if {$side in {bottom top}} {
        set where [format "x %s to %s, y %.3f um" $x1 $x2 [expr {($y1 + $y2) / 2.0}]]
    } else {
        set where [format "x %.3f, y %s to %s um" [expr {($x1 + $x2) / 2.0}] $y1 $y2]
    }
    list [llength $lines] \
        [string match "*: guard ring: tap open on the $side side at $where (gap of 0.005 um)" [lindex $lines 0]] \
        [string match "*: fail (*" $last]
}

# a GDS of check_array, written straight from its shapes into DIR; the other
# cells are inv_stage and dummy_end, one nfet each, unless given
proc shapes_gds {dir file top {others ""}} {
    if {$others eq ""} {
        set others [dict create inv_stage [shapes::device] dummy_end [shapes::device]]
    }
    file mkdir $dir
    shapes::write [file join $dir $file.gds] [dict merge [dict create check_array $top] $others]
}

# a row of four inv_stage with dummies at one pitch, and a contacted ring
# round it
proc clean_row {} {
    concat [shapes::row dummy_end {-1 4}] [shapes::row inv_stage {0 1 2 3}]
}

proc clean_ring {} {
    shapes::ring -2.0 -0.5 5.0 2.0
}

# the check's exit code, its finding lines without the block prefix, and its
# verdict
proc verdict {gds} {
    lassign [check_layout $gds] code out
    lassign [findings $out] lines last
    set texts [lmap line $lines {regsub {^check_layout: check_array: } $line {}}]
    list $code $texts [lindex [split $last] 2]
}

# the verdict of the clean row in each ring of layouts, a list of file and
# ring shapes
proc ring_verdicts {name layouts} {
    set dir [tf::run_dir $name]
    set verdicts {}
    foreach {file ring} $layouts {
        lappend verdicts [verdict [shapes_gds $dir $file [concat [clean_row] $ring]]]
    }
    return $verdicts
}

test check-layout-1.1 {a clean array with its dummies at one pitch passes} -body {
    lassign [build_array check-layout-1.1 clean] gds
    lassign [check_layout $gds] code out
    lassign [findings $out] lines last
    list $code [llength $lines] [string match "check_layout: check_array: pass (4 rows, * gates)" $last]
} -result {0 0 1}

test check-layout-1.7 {rows of reset stages and inverters, the upper one flipped and mirrored, are clean in Magic's rules and pass} -body {
    lassign [build_array check-layout-1.7 mixed {inv_stage reset_nor reset_nand dummy_end}] gds printed
    set klayout [auto_execok klayout]
    lassign [tf::run {*}$klayout -b -r checks/check_layout.py -rd block=check_array -rd gds=$gds] code out
    lassign [findings $out] lines last
    list [regexp -line {^array DRC errors: 0$} $printed] $code [llength $lines] \
        [string match "check_layout: check_array: pass (4 rows, * gates)" $last]
} -result {1 0 0 1}

test check-layout-1.2 {an array without its left dummy fails on that end} -body {
    lassign [build_array check-layout-1.2 no_dummy_left] gds printed
    lassign [check_layout $gds] code out
    list $code [row_miss $printed\n$out left]
} -result {1 {2 {nfet pfet} 1}}

test check-layout-1.3 {an array without its right dummy fails on that end} -body {
    lassign [build_array check-layout-1.3 no_dummy_right] gds printed
    lassign [check_layout $gds] code out
    list $code [row_miss $printed\n$out right]
} -result {1 {2 {nfet pfet} 1}}

test check-layout-1.4 {a left dummy one grid step past the pitch fails} -body {
    lassign [build_array check-layout-1.4 dummy_far_left] gds printed
    lassign [check_layout $gds] code out
    list $code [row_miss $printed\n$out left] [one_step_past $printed\n$out]
} -result {1 {2 {nfet pfet} 1} 2}

test check-layout-1.5 {a right dummy one grid step past the pitch fails} -body {
    lassign [build_array check-layout-1.5 dummy_far_right] gds printed
    lassign [check_layout $gds] code out
    list $code [row_miss $printed\n$out right] [one_step_past $printed\n$out]
} -result {1 {2 {nfet pfet} 1} 2}

test check-layout-1.6 {rows of a single instance fail with an undefined pitch} -body {
    lassign [build_array check-layout-1.6 single] gds
    lassign [check_layout $gds] code out
    list $code [regexp -all {row y \S+ to \S+ um: a single instance \(\S+, inv_stage\), the pitch is undefined} $out]
} -result {1 4}

# rows spaced 1.0 then 1.5 um and the other way round, with dummies placed
# past the end gates by the given distance; returns the verdict of each order
proc uneven_rows {name past} {
    set dir [tf::run_dir $name]
    set verdicts {}
    foreach {order centres} {narrow_first {0 1.0 2.5} wide_first {0 1.5 2.5}} {
        set top [concat [shapes::row inv_stage $centres] \
            [shapes::row dummy_end [list [expr {-$past}] [expr {2.5 + $past}]]] \
            [shapes::ring -3.0 -0.5 5.5 2.0]]
        lappend verdicts [verdict [shapes_gds $dir $order $top]]
    }
    return $verdicts
}

test check-layout-1.8 {dummies one tolerance step (0.001 um) past the least of two unequal gaps pass in both orders} -body {
    uneven_rows check-layout-1.8 1.001
} -result {{0 {} pass} {0 {} pass}}

test check-layout-1.9 {dummies two tolerance steps past the least of two unequal gaps fail at both ends in both orders, naming the least} -body {
    set end {no dummy_end gate within the pitch of 1.000 um (the nearest is 1.002 um past it)}
    set expected [list 1 [list \
        "nfet row y 0.500 to 1.000 um, left end gate at x 0.000 um: $end" \
        "nfet row y 0.500 to 1.000 um, right end gate at x 2.500 um: $end"] fail]
    set verdicts [uneven_rows check-layout-1.9 1.002]
    list [expr {[lindex $verdicts 0] eq $expected}] [expr {[lindex $verdicts 1] eq $expected}]
} -result {1 1}

test check-layout-1.10 {of two dummies past the pitch, the nearer is named at each end, whichever is written first} -body {
    set dir [tf::run_dir check-layout-1.10]
    set top [concat [shapes::row inv_stage {0 1 2 3}] \
        [shapes::row dummy_end {-1.2 -1.6}] [shapes::row dummy_end {4.6 4.2}] \
        [shapes::ring -3.0 -0.5 6.0 2.0]]
    lassign [verdict [shapes_gds $dir check_array $top]] code lines
    list $code [llength $lines] \
        [llength [lsearch -all $lines "*, left end gate at x 0.000 um: * (the nearest is 1.200 um past it)"]] \
        [llength [lsearch -all $lines "*, right end gate at x 3.000 um: * (the nearest is 1.200 um past it)"]]
} -result {1 2 1 1}

foreach {number side} {1 bottom 2 top 3 left 4 right} {
    test check-layout-2.$number "a ring with a gap of one grid step on the $side side fails there" -body {
        lassign [build_array check-layout-2.$number gap_$side] gds printed
        lassign [check_layout $gds] code out
        list $code [ring_miss $printed\n$out $side]
    } -result {1 {1 1 1}}
}

test check-layout-2.5 {a ring side without licon and mcon fails naming the side} -body {
    lassign [build_array check-layout-2.5 no_contacts_left] gds
    lassign [check_layout $gds] code out
    list $code [lindex [findings $out] 0]
} -result {1 {{check_layout: check_array: guard ring: no licon on the tap on the left side} {check_layout: check_array: guard ring: no mcon on the tap on the left side}}}

test check-layout-2.6 {a ring side without met1 fails naming the side} -body {
    lassign [build_array check-layout-2.6 no_metal_left] gds printed
    lassign [check_layout $gds] code out
    lassign [printed $printed "erased m1 from"] - y1 - y2
    lassign [findings $out] lines
    list $code [llength $lines] \
        [string match "*: guard ring: met1 over the tap open on the left side at x *, y $y1 to $y2 um*" [lindex $lines 0]] \
        [string match "*: guard ring: no mcon on the tap on the left side" [lindex $lines 1]]
} -result {1 2 1 1}

# ring picks

test check-layout-2.7 {of two closed rings round the devices, one complete is enough, inside or outside the other} -body {
    ring_verdicts check-layout-2.7 [list \
        complete_inside [concat [clean_ring] [shapes::ring -3.0 -1.5 6.0 3.0 0.34 {tap psdm}]] \
        complete_outside [concat [shapes::ring -2.0 -0.5 5.0 2.0 0.34 {tap psdm}] [shapes::ring -3.0 -1.5 6.0 3.0]]]
} -result {{0 {} pass} {0 {} pass}}

test check-layout-2.8 {a complete ring round only some devices does not stand for the ring round all} -body {
    set top [concat [clean_row] [shapes::row dummy_end {-1 4} 2.0] [shapes::row inv_stage {0 1 2 3} 2.0]]
    set dir [tf::run_dir check-layout-2.8]
    set verdicts {}
    foreach {file inner outer} {
        no_metal_round_all {tap psdm licon li mcon met1} {tap psdm licon li mcon}
        no_metal_round_some {tap psdm licon li mcon} {tap psdm licon li mcon met1}
    } {
        set rings [concat [shapes::ring -2.0 -0.5 5.0 1.6 0.34 $inner] [shapes::ring -3.0 -1.5 6.0 4.5 0.34 $outer]]
        lappend verdicts [verdict [shapes_gds $dir $file [concat $top $rings]]]
    }
    set expected [lmap side {bottom top left right} {string cat "guard ring: no met1 over the tap on the $side side"}]
    list [expr {[lindex $verdicts 0] eq [list 1 $expected fail]}] [lindex $verdicts 1]
} -result {1 {0 {} pass}}

test check-layout-2.9 {of two incomplete closed rings the innermost is reported, whichever has the wider tap} -body {
    set verdicts [ring_verdicts check-layout-2.9 [list \
        wide_inside [concat [shapes::ring -2.5 -1.0 5.5 2.5 1.0 {tap psdm licon li mcon}] \
            [shapes::ring -3.0 -1.5 6.0 3.0 0.2 {tap psdm licon mcon met1}]] \
        thin_inside [concat [shapes::ring -2.0 -0.5 5.0 2.0 0.2 {tap psdm licon li mcon}] \
            [shapes::ring -3.5 -2.0 6.5 3.5 1.0 {tap psdm licon mcon met1}]]]]
    set expected [lmap side {bottom top left right} {string cat "guard ring: no met1 over the tap on the $side side"}]
    lmap verdict $verdicts {expr {$verdict eq [list 1 $expected fail]}}
} -result {1 1}

# the left side of every ring layer cut across at y 0.75 um by one grid step
proc open_left {} {
    set items {}
    foreach item [clean_ring] {
        lassign $item - layer x1 y1 x2 y2
        if {$layer in {tap psdm li met1} && $x1 == -2.0 && $x2 < -1.5} {
            lappend items [list box $layer $x1 $y1 $x2 0.75] [list box $layer $x1 0.755 $x2 $y2]
        } else {
            lappend items $item
        }
    }
    return $items
}

test check-layout-2.10 {an open ring is reported, not a tap strip inside it or beside it} -body {
    ring_verdicts check-layout-2.10 [list \
        strip_inside [concat [open_left] {{box tap -1.5 -0.1 4.5 0.1} {box psdm -1.5 -0.1 4.5 0.1}}] \
        strip_beside [concat [open_left] {{box tap -2.6 -0.5 -2.3 1.9} {box psdm -2.6 -0.5 -2.3 1.9}}]]
} -result [lrepeat 2 {1 {{guard ring: tap open on the left side at x -1.830, y 0.750 to 0.755 um (gap of 0.005 um)}} fail}]

test check-layout-2.11 {an open ring with a pinhole in its tap is not taken for a closed ring} -body {
    set items {}
    foreach item [open_left] {
        lassign $item - layer x1 y1 x2 y2
        if {$layer eq "tap" && $y1 == -0.5 && $x2 == 5.0} {
            lappend items [list box tap $x1 $y1 1.0 $y2] [list box tap 1.1 $y1 $x2 $y2] \
                [list box tap 1.0 $y1 1.1 -0.4] [list box tap 1.0 -0.3 1.1 $y2]
        } else {
            lappend items $item
        }
    }
    ring_verdicts check-layout-2.11 [list pinhole $items]
} -result {{1 {{guard ring: tap open on the left side at x -1.830, y 0.750 to 0.755 um (gap of 0.005 um)}} fail}}

# the top side of the given layers starts one ring width in, so that it meets
# the left side at a single point
proc corner_point {layers} {
    set items {}
    foreach item [clean_ring] {
        lassign $item - layer x1 y1 x2 y2
        if {$layer in $layers && $x1 == -2.0 && $y2 == 2.0} {
            lappend items [list box $layer -1.66 $y1 $x2 $y2]
        } else {
            lappend items $item
        }
    }
    return $items
}

test check-layout-2.12 {a ring whose sides meet only at a corner point is open} -body {
    ring_verdicts check-layout-2.12 [list tap [corner_point {tap psdm}] li [corner_point li]]
} -result {{1 {{guard ring: the substrate tap from x -2.000, y -0.500 um to x 5.000, y 2.000 um does not enclose the devices, and no gap was located}} fail} {1 {{guard ring: li over the tap does not enclose the devices}} fail}}

test check-layout-3.1 {a missing GDS is an error naming it} -body {
    set gds [file join [tf::run_dir check-layout-3.1] check_array.gds]
    lassign [check_layout $gds] code out
    list $code [string match "*error: no GDS file at $gds*" $out]
} -result {2 1}

test check-layout-3.2 {a junk file is an error naming it} -body {
    set junk tests/cases/garbled_layout.txt
    lassign [check_layout $junk] code out
    list $code [string match "*error: $junk is not a GDS file*" $out]
} -result {2 1}

test check-layout-3.3 {a truncated GDS is an error naming it} -body {
    lassign [build_array check-layout-3.3 clean] gds
    set f [open $gds rb]
    set data [read $f]
    close $f
    set cut [file join [file dirname $gds] truncated.gds]
    set f [open $cut wb]
    puts -nonewline $f [string range $data 0 [expr {[string length $data] / 2}]]
    close $f
    lassign [check_layout $cut] code out
    list $code [string match "*error: $cut cannot be read as GDS*" $out]
} -result {2 1}

test check-layout-3.4 {a row cell not in the GDS is an error naming it} -body {
    lassign [build_array check-layout-3.4 clean] gds
    lassign [check_layout $gds -rd cells=inv_stage,nocell] code out
    list $code [string match "*error: row cell nocell is not in $gds*" $out]
} -result {2 1}

test check-layout-3.5 {a block not in the GDS is an error naming it} -body {
    lassign [build_array check-layout-3.5 clean] gds
    lassign [check_layout $gds -rd block=nocell] code out
    list $code [string match "*error: block cell nocell is not in $gds*" $out]
} -result {2 1}

test check-layout-3.6 {a block with no devices is an error} -body {
    lassign [build_array check-layout-3.6 ring_only] gds
    lassign [check_layout $gds] code out
    list $code [string match "*error: block check_array in $gds has no devices*" $out]
} -result {2 1}

test check-layout-3.7 {a GDS without the dummy cell is an error naming it} -body {
    set dir [tf::run_dir check-layout-3.7]
    set top [concat [shapes::row inv_stage {0 1 2 3}] [clean_ring]]
    set gds [shapes_gds $dir check_array $top [dict create inv_stage [shapes::device]]]
    lassign [check_layout $gds] code out
    list $code [string match "*error: dummy cell dummy_end is not in $gds*" $out]
} -result {2 1}

test check-layout-3.8 {row cells that hold no placed devices are an error, also when they are placed only inside a dummy} -body {
    set dir [tf::run_dir check-layout-3.8]
    set results {}
    foreach {file dummy} [list unplaced [shapes::device] in_dummy [shapes::row inv_stage 0.5]] {
        set top [concat [shapes::row dummy_end {-1 0 1 2}] [clean_ring]]
        set gds [shapes_gds $dir $file $top [dict create inv_stage [shapes::device] dummy_end $dummy]]
        lassign [check_layout $gds] code out
        lappend results $code [string match "*error: block check_array in $gds holds no devices of the row cells inv_stage*" $out]
    }
    return $results
} -result {2 1 2 1}

test check-layout-3.9 {no substrate tap fails, also with a ring of n+ tap or one in n-well} -body {
    set dir [tf::run_dir check-layout-3.9]
    set ntap [shapes::ring -2.0 -0.5 5.0 2.0 0.34 {tap licon li mcon met1}]
    lappend ntap {*}[shapes::sides nsdm -2.0 -0.5 5.0 2.0 0.34]
    set welled [concat [clean_ring] [shapes::sides nwell -2.1 -0.6 5.1 2.1 0.54]]
    set results {}
    foreach {file ring} [list no_tap {} n_tap $ntap in_nwell $welled] {
        lappend results [verdict [shapes_gds $dir $file [concat [clean_row] $ring]]]
    }
    return $results
} -result [lrepeat 3 {1 {{guard ring: no substrate tap (tap with psdm outside n-well) in the block}} fail}]

test check-layout-3.10 {a device outside the ring fails naming it, to the right or to the left} -body {
    set dir [tf::run_dir check-layout-3.10]
    set results {}
    foreach {file x} {right 5.5 left -2.6} {
        set lone [list [list box diff [expr {$x - 0.4}] 0.5 [expr {$x + 0.4}] 1.0] \
            [list box poly [expr {$x - 0.075}] 0.35 [expr {$x + 0.075}] 1.15]]
        lappend results [verdict [shapes_gds $dir $file [concat [clean_row] [clean_ring] $lone]]]
    }
    return $results
} -result {{1 {{guard ring: gates from x 5.425, y 0.500 um to x 5.575, y 1.000 um lie outside the substrate tap from x -2.000, y -0.500 um to x 5.000, y 2.000 um}} fail} {1 {{guard ring: gates from x -2.675, y 0.500 um to x -2.525, y 1.000 um lie outside the substrate tap from x -2.000, y -0.500 um to x 5.000, y 2.000 um}} fail}}

# the ring with its li replaced
proc li_ring {li} {
    concat [lsearch -all -inline -not -index 1 [clean_ring] li] $li
}

test check-layout-3.11 {a ring without li over its tap fails on every side} -body {
    ring_verdicts check-layout-3.11 [list no_li [li_ring {}]]
} -result [list [list 1 [lmap side {bottom top left right} {string cat "guard ring: no li over the tap on the $side side"}] fail]]

test check-layout-3.12 {li over the tap cut by one grid step fails naming the place} -body {
    set li [shapes::sides li -2.0 -0.5 5.0 2.0 0.34 top]
    lappend li {box li -2.0 1.66 1.5 2.0} {box li 1.505 1.66 5.0 2.0}
    ring_verdicts check-layout-3.12 [list li_cut [li_ring $li]]
} -result {{1 {{guard ring: li over the tap open on the top side at x 1.500 to 1.505, y 1.830 um (gap of 0.005 um)}} fail}}

test check-layout-3.13 {li over the tap broken by a jog that no side's projection shows fails} -body {
    set li [shapes::sides li -2.0 -0.5 5.0 2.0 0.34 left]
    lappend li {box li -2.0 -0.16 -1.88 0.8} {box li -1.83 0.7 -1.66 1.66}
    ring_verdicts check-layout-3.13 [list li_jog [li_ring $li]]
} -result {{1 {{guard ring: li over the tap does not enclose the devices}} fail}}

test check-layout-4.1 {make check-layout with no block listed fails saying so} -body {
    lassign [tf::run make --no-print-directory check-layout CHECKED_BLOCKS=] code out
    list [expr {$code != 0}] [string match "*check-layout: no block is listed in CHECKED_BLOCKS*" $out]
} -result {1 1}

cleanupTests
