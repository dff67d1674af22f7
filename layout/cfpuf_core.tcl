source [file join [file dirname [info script]] lib draw.tcl]
source [file join [file dirname [info script]] lib stage.tcl]
source [file join [file dirname [info script]] lib row_array.tcl]
source [file join [file dirname [info script]] lib guard_ring.tcl]
source [file join [file dirname [info script]] lib route.tcl]

set positions 8
set nand_at   4
set nor_at    8
# the positions are folded so that every hop spans two columns except 4 to 5
# and 8 to 1, which span one. no wire runs the width of the core, and the two
# reset positions drive hops of one length.
set order {1 8 2 7 3 6 4 5}
set pitch     12.96   ;# nine dummy_end widths
set unit      1.44    ;# inv_stage and dummy_end width

# switch block size and ports
set switch_info [tf::mag_info switch_block.mag]
lassign [dict get $switch_info abutment] - - switch_width switch_height
proc port_centre {info name} {
    return [tf::centre [lrange [dict get $info ports $name] 1 4]]
}
lassign [port_centre $switch_info out_t] switch_centre switch_out_t
lassign [port_centre $switch_info out_b] - switch_out_b
lassign [port_centre $switch_info in_t] switch_in_t
lassign [port_centre $switch_info in_b] switch_in_b

# in_t and in_b line ends, 0.16 past the out_b and out_t levels
set line_bottom [expr {$switch_out_b - 0.16}]
set line_top    [expr {$switch_out_t + 0.16}]
if {abs($switch_in_t - $switch_centre - ($switch_centre - $switch_in_b)) > 1e-6} {
    error "cfpuf_core: switch_block's in_t and in_b are not placed alike about its centre"
}
set in_offset [expr {$switch_in_t - $switch_centre}]

# the mirrored bottom row needs inv_stage's input pad to sit as far left of
# its output as in_b sits left of the switch block's centre
set stage_info [tf::mag_info inv_stage.mag]
lassign [port_centre $stage_info a] stage_a stage_gap
lassign [port_centre $stage_info y] stage_out
if {abs(($stage_out - $stage_a) - $in_offset) > 1e-6} {
    error "cfpuf_core: inv_stage's a to y distance is not switch_block's in_b to centre distance"
}

# vertical plan
set row_height $tf::row_height
set band_gap   1.60   ;# ring tracks
set y_strip    0.0
set y_bottom   $row_height   ;# bottom row, VDD below
set y_switch   [expr {2 * $row_height + $band_gap}]
set y_band_top [expr {$y_switch + $switch_height}]
set y_top      [expr {$y_band_top + $band_gap}]   ;# top row, VSS below
set y_end      [expr {$y_top + $row_height}]
set gap_top    [expr {$y_top + $stage_gap}]
set gap_bottom [expr {2 * $row_height - $stage_gap}]
set y_centre   [expr {$y_switch + $switch_height / 2.0}]

# column of a position
proc column {p} {
    global order
    return [lsearch -exact $order $p]
}
proc column_centre {p} {
    global pitch switch_centre
    return [expr {[column $p] * $pitch + $switch_centre}]
}

# ring rows
# the bottom row is the top row turned by 180 degrees, so that its inputs sit
# right of their outputs as in_t sits right of in_b. T_p and B_p then see
# wiring of the same length, because the switch block is its own half turned
# by 180 degrees.
proc element {p} {
    global nand_at nor_at
    if {$p == $nand_at} { return reset_nand }
    if {$p == $nor_at} { return reset_nor }
    return inv_stage
}
proc fill {count} {
    return [lrepeat $count dummy_end]
}
proc width {cell} {
    return [expr {$cell in {reset_nand reset_nor tap_buffer} ? 2.88 : 1.44}]
}

set top_cells {}
set top_names {}
set bottom_cells {}
set bottom_names {}
foreach p $order {
    set cell [element $p]

    # position 1 with its taps
    if {$p == 1} {
        lappend top_cells $cell tap_buffer
        lappend top_names t1 tap_br
        set top_right [expr {[column_centre 1] - 1.04 + 1.44 + 2.88}]
        lappend bottom_cells tap_buffer inv_stage inv_stage
        lappend bottom_names tap_ro b1 b1a
        set bottom_right [expr {[column_centre 1] - 0.40 + 2.88}]
        continue
    }

    # top row, output 1.04 right of the left edge
    set left [expr {[column_centre $p] - 1.04}]
    set count [expr {round(($left - $top_right) / $unit)}]
    if {abs($left - $top_right - $count * $unit) > 1e-6} {
        error "cfpuf_core: top row position $p is off the dummy grid"
    }
    lappend top_cells {*}[fill $count] $cell
    lappend top_names {*}[lrepeat $count fill] t$p
    set top_right [expr {$left + [width $cell]}]

    # bottom row, mirrored
    # the output is 0.40 from an inverter's left edge, 1.84 from a reset
    # stage's
    set left [expr {[column_centre $p] - ($cell eq "inv_stage" ? 0.40 : 1.84)}]
    set count [expr {round(($left - $bottom_right) / $unit)}]
    if {abs($left - $bottom_right - $count * $unit) > 1e-6} {
        error "cfpuf_core: bottom row position $p is off the dummy grid"
    }
    lappend bottom_cells {*}[fill $count] $cell
    lappend bottom_names {*}[lrepeat $count fill] b$p
    set bottom_right [expr {$left + [width $cell]}]
}
set x_top    [expr {[column_centre 1] - 1.04 - $unit}]
set x_bottom [expr {[column_centre 1] - 0.40 - 2.88 - $unit}]

# support strip, on the bottom row's contact grid
# reset_split goes last, near the middle between the two reset columns.
set strip_cells {port_buffer capture_dff port_buffer parity7 reset_split}
set strip_names {port_ro dff port_br parity split}
set x_strip $x_bottom

tf::new_cell cfpuf_core
set array [tf::row_array [list \
    [dict create cells $strip_cells x $x_strip] \
    [dict create cells $bottom_cells flip 1 mirror 1 x $x_bottom] \
    [dict create cells $top_cells x $x_top space [expr {$switch_height + 2 * $band_gap}]]]]
set pins [dict get $array pins]

# pin centre of a named element (instance r<row>_<column>)
proc pin {row names name port} {
    global pins
    set column [expr {[lsearch -exact $names $name] + 1}]
    if {$column == 0} {
        error "cfpuf_core: no element $name in row $row"
    }
    return [tf::centre [dict get $pins r${row}_$column $port box]]
}

# switch blocks
for {set p 1} {$p <= $positions} {incr p} {
    set x [expr {[column $p] * $pitch}]
    box values 0 0 0 0
    getcell switch_block 0 child 0 0 parent [tf::u $x]i [tf::u $y_switch]i
    identify s$p
    select clear
}

# rails, taps and n-well between switch blocks
# the n-well edge is the switch block's, 0.31 below its pdiff, which starts
# 0.35 above out_b.
set switch_nwell [expr {$switch_out_b + 0.35 - 0.31}]
for {set p 1} {$p < $positions} {incr p} {
    set x1 [expr {($p - 1) * $pitch + $switch_width}]
    set x2 [expr {$p * $pitch}]
    foreach y [list $y_switch $y_band_top] {
        tf::rect psd $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
        tf::rect li $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
        tf::rect m1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
    }
    tf::rect nwell $x1 [expr {$y_switch + $switch_nwell}] $x2 [expr {$y_band_top - $switch_nwell}]
    tf::rect nsd $x1 [expr {$y_centre - 0.17}] $x2 [expr {$y_centre + 0.17}]
    tf::rect li $x1 [expr {$y_centre - 0.13}] $x2 [expr {$y_centre + 0.13}]
    tf::rect m1 $x1 [expr {$y_centre - 0.24}] $x2 [expr {$y_centre + 0.24}]
}

# ring wiring
set y_out_t [expr {$y_switch + $switch_out_t}]
set y_out_b [expr {$y_switch + $switch_out_b}]
set y_in_top    [expr {$y_switch + $line_top}]
set y_in_bottom [expr {$y_switch + $line_bottom}]

# four met3 tracks a half
# the tracks are 1.40 um apart (1.10 um clear, against met3's 0.30) to keep
# the coupling between hops small. from 1.21 um inside the band edge they
# reach out past the gap, so the third lies over the row's rail and the
# fourth over the row.
set tracks {}
for {set k 0} {$k < 4} {incr k} {
    lappend tracks [expr {1.21 - 1.40 * $k}]
}

# element outputs to in_t and in_b, 0.64 um jogs
for {set p 1} {$p <= $positions} {incr p} {
    set x [column_centre $p]
    set x_in_t [expr {$x + $in_offset}]
    set x_in_b [expr {$x - $in_offset}]
    lassign [pin 3 $top_names t$p y] x_top_out
    lassign [pin 2 $bottom_names b$p y] x_bottom_out
    if {abs($x_top_out - $x) > 1e-6 || abs($x_bottom_out - $x) > 1e-6} {
        error "cfpuf_core: the outputs of T_$p and B_$p are at x $x_top_out and $x_bottom_out um, not on the column centre $x"
    }
    tf::via1 $x_top_out $gap_top
    tf::wire m2 $x_top_out $gap_top $x_in_t $gap_top
    tf::wire m2 $x_in_t $gap_top $x_in_t $y_in_top
    tf::via1 $x_bottom_out $gap_bottom
    tf::wire m2 $x_bottom_out $gap_bottom $x_in_b $gap_bottom
    tf::wire m2 $x_in_b $gap_bottom $x_in_b $y_in_bottom
    tf::net_label t$p m2 $x_top_out $gap_top
    tf::net_label [expr {$p == 1 ? "b1" : "b$p"}] m2 $x_bottom_out $gap_bottom
}

# hops
set hops {}
for {set p 1} {$p <= $positions} {incr p} {
    set next [expr {$p % $positions + 1}]
    lassign [pin 3 $top_names t$next a] x_top_input
    lassign [pin 2 $bottom_names [expr {$next == 1 ? "b1a" : "b$next"}] a] x_bottom_input
    set points [list [column_centre $p] $x_top_input $x_bottom_input]
    lappend hops [list $p [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points] $x_top_input $x_bottom_input $next]
}
# the two one-column hops are lengthened to the others' length, towards the
# middle of the core, so that every position drives the same wire
set longest 0.0
foreach hop $hops {
    set longest [expr {max($longest, [lindex $hop 2] - [lindex $hop 1])}]
}
set middle [expr {($positions * $pitch) / 2.0}]
set padded {}
foreach hop $hops {
    lassign $hop p x1 x2
    set extra [expr {$longest - ($x2 - $x1)}]
    if {$extra > 0.01} {
        if {($x1 + $x2) / 2.0 < $middle} {
            set x2 [expr {$x2 + $extra}]
        } else {
            set x1 [expr {$x1 - $extra}]
        }
    }
    lappend padded [lreplace $hop 1 2 $x1 $x2]
}
set hops $padded

# hop tracks by the left-edge rule
# the top and bottom tracks of a hop span the same x, the union of both
# ends, so that out_t and out_b of a switch block drive equal wires.
set ends {}
foreach hop [lsort -real -index 1 $hops] {
    lassign $hop p x1 x2 x_top_input x_bottom_input next
    set k 0
    while {$k < [llength $ends] && [lindex $ends $k] > $x1 - 0.60} {
        incr k
    }
    if {$k >= [llength $tracks]} {
        error "cfpuf_core: the hop from position $p needs a fifth track"
    }
    if {$k == [llength $ends]} {
        lappend ends $x2
    } else {
        lset ends $k $x2
    }
    set y_top_track [expr {$y_band_top - [lindex $tracks $k]}]
    set y_bottom_track [expr {$y_switch + [lindex $tracks $k]}]
    set x [column_centre $p]

    foreach {y_out y_track x_input y_gap net} [list $y_out_t $y_top_track $x_top_input $gap_top ti$next \
                                                    $y_out_b $y_bottom_track $x_bottom_input $gap_bottom bi$next] {
        tf::via1 $x $y_out
        tf::wire m2 $x $y_out $x $y_track
        tf::via2 $x $y_track
        tf::wire m3 $x1 $y_track $x2 $y_track
        tf::via2 $x_input $y_track
        tf::wire m2 $x_input $y_track $x_input $y_gap
        tf::via1 $x_input $y_gap
        tf::net_label $net m2 $x_input $y_gap
    }
}

# B_1a to B_1b, and the tap jogs
lassign [pin 2 $bottom_names b1a y] x1
lassign [pin 2 $bottom_names b1 a] x2
tf::wire m1 $x1 $gap_bottom $x2 $gap_bottom
tf::net_label b1a m1 $x1 $gap_bottom
lassign [pin 3 $top_names tap_br a] x1
tf::wire m1 [column_centre 1] $gap_top $x1 $gap_top
lassign [pin 2 $bottom_names tap_ro a] x1
tf::wire m1 [column_centre 1] $gap_bottom $x1 $gap_bottom

# strip wiring in the channel
proc strip_pin {name port} {
    global strip_names
    return [pin 1 $strip_names $name $port]
}

# met4 landing on each select bar
set x_select {}
for {set p 1} {$p <= $positions} {incr p} {
    lappend x_select [expr {[column_centre $p] + 4.0}]
}
set x_br [lindex [pin 3 $top_names tap_br y] 0]
set x_ro [lindex [pin 2 $bottom_names tap_ro y] 0]
lassign [pin 3 $top_names t$nand_at rst_n] x_nand_top
lassign [pin 2 $bottom_names b$nand_at rst_n] x_nand_bottom
lassign [pin 3 $top_names t$nor_at rst] x_nor_top
lassign [pin 2 $bottom_names b$nor_at rst] x_nor_bottom

# nets: pads {instance port}, lines {x y_end}, port 1 for a core port
set nets [dict create \
    ro       [dict create pads {{port_ro a} {dff d}} lines [list [list $x_ro $gap_bottom]]] \
    br       [dict create pads {{port_br a} {dff clk}} lines [list [list $x_br $gap_top]]] \
    rst      [dict create pads {{split rst_in} {dff clr}} port 1] \
    resp     [dict create pads {{dff q}} port 1] \
    br_tap   [dict create pads {{port_br y}} port 1] \
    ro_tap   [dict create pads {{port_ro y}} port 1] \
    rst_nand [dict create pads {{split rst_n}} lines [list [list $x_nand_top $gap_top]]] \
    rst_nor  [dict create pads {{split rst}} lines [list [list $x_nor_top $gap_top]]] \
    parity   [dict create pads {{parity p}} lines [list [list [lindex $x_select end] $y_centre]]]]
for {set p 1} {$p < $positions} {incr p} {
    dict set nets c$p [dict create pads [list [list parity c$p]] \
        lines [list [list [lindex $x_select [expr {$p - 1}]] $y_centre]] port 1]
}

# met4 line positions
# a port's line is placed as near its first pad as the 0.60 um pitch of the
# met4 lines allows.
set taken {}
dict for {net spec} $nets {
    if {[dict exists $spec lines]} {
        foreach line [dict get $spec lines] {
            lappend taken [lindex $line 0]
        }
    }
}
proc free_x {x0} {
    global taken
    foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6} {
        set x [expr {round(($x0 + $step * 0.65) / 0.005) * 0.005}]
        set clear 1
        foreach other $taken {
            if {abs($other - $x) < 0.60} { set clear 0 }
        }
        if {$clear} { return $x }
    }
    error "cfpuf_core: no room for a met4 line near x $x0 um"
}
dict for {net spec} $nets {
    if {![dict exists $spec lines]} {
        set x [free_x [lindex [strip_pin {*}[lindex [dict get $spec pads] 0]] 0]]
        lappend taken $x
        dict set nets $net lines [list [list $x ""]]
    }
}

# track spans
set spans {}
dict for {net spec} $nets {
    set points {}
    foreach pad [dict get $spec pads] {
        lappend points [lindex [strip_pin {*}$pad] 0]
    }
    foreach line [dict get $spec lines] {
        lappend points [lindex $line 0]
    }
    set x1 [tcl::mathfunc::min {*}$points]
    set x2 [tcl::mathfunc::max {*}$points]
    # a span under 0.60 um is widened to 0.60 for met3's minimum area
    if {$x2 - $x1 < 0.60} {
        set centre [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$centre - 0.30}]
        set x2 [expr {$centre + 0.30}]
    }
    lappend spans [list $net $x1 $x2]
}

# reset tracks of one length
# the shorter of rst_nor and rst_nand is lengthened towards the middle of the
# core, to keep the loads of the reset stages equal.
proc lengthen {x1 x2 extra} {
    global middle
    if {($x1 + $x2) / 2.0 < $middle} {
        return [list $x1 [expr {$x2 + $extra}]]
    }
    return [list [expr {$x1 - $extra}] $x2]
}
lassign [lsearch -index 0 -inline $spans rst_nor] - nor_x1 nor_x2
lassign [lsearch -index 0 -inline $spans rst_nand] - nand_x1 nand_x2
set extra [expr {($nand_x2 - $nand_x1) - ($nor_x2 - $nor_x1)}]
set spans [lsearch -index 0 -not -all -inline -regexp $spans {^rst_n(or|and)$}]
if {$extra > 0} {
    lassign [lengthen $nor_x1 $nor_x2 $extra] nor_x1 nor_x2
} else {
    lassign [lengthen $nand_x1 $nand_x2 [expr {-$extra}]] nand_x1 nand_x2
}
lappend spans [list rst_nor $nor_x1 $nor_x2] [list rst_nand $nand_x1 $nand_x2]

# channel tracks by the left-edge rule
# the tracks are 0.70 um apart for the via pads.
set track_pitch 0.70
set track_first [expr {$y_strip - 0.80}]
set ends {}
set track_of [dict create]
foreach span [lsort -real -index 1 $spans] {
    lassign $span net x1 x2
    set k 0
    while {$k < [llength $ends] && [lindex $ends $k] > $x1 - 0.60} {
        incr k
    }
    if {$k == [llength $ends]} {
        lappend ends $x2
    } else {
        lset ends $k $x2
    }
    dict set track_of $net [expr {$track_first - $k * $track_pitch}]
}
set y_ports [expr {$track_first - [llength $ends] * $track_pitch}]

# met4 runs
set met4_lines {}
dict for {net spec} $nets {
    foreach line [dict get $spec lines] {
        lassign $line x y_to
        set y_track [dict get $track_of $net]
        set y1 [expr {[dict exists $spec port] ? $y_ports : $y_track}]
        set y2 [expr {$y_to eq "" ? $y_track : $y_to}]
        lappend met4_lines [list $net $x $y1 $y2]
    }
}

# channel tracks and pad drops
dict for {net spec} $nets {
    set y_track [dict get $track_of $net]
    lassign [lsearch -index 0 -inline $spans $net] - x1 x2
    # as wide as a via3 pad, to leave no notch beside the vias
    tf::wire m3 $x1 $y_track $x2 $y_track 0.38
    foreach pad [dict get $spec pads] {
        lassign [strip_pin {*}$pad] x y
        tf::via1 $x $y
        tf::wire m2 $x $y $x $y_track
        tf::via2 $x $y_track
    }
}

# met4 lines
# a line that ends at the band's centre runs on as far above it as the bottom
# row's lower rail lies below, and one that ends in the bottom row's gap runs
# on to the top row's, so that the top and bottom ring tracks cross the same
# met4.
foreach line $met4_lines {
    lassign $line net x y1 y2
    if {abs($y2 - $y_centre) < 1e-6} {
        set y2 [expr {2 * $y_centre - $y_bottom}]
    } elseif {abs($y2 - $gap_bottom) < 1e-6} {
        set y2 $gap_top
    }
    tf::wire m4 $x $y1 $x $y2
    tf::via3 $x [dict get $track_of $net]
}

# line ends in the rows and on the switch blocks' select bars
foreach {net x y} [list br $x_br $gap_top ro $x_ro $gap_bottom \
                       rst_nand $x_nand_top $gap_top rst_nor $x_nor_top $gap_top] {
    tf::stack $x $y m1 m4
}
for {set p 1} {$p <= $positions} {incr p} {
    tf::via3 [lindex $x_select [expr {$p - 1}]] $y_centre
}
foreach {x_bottom_pad x_top_pad} [list $x_nand_bottom $x_nand_top $x_nor_bottom $x_nor_top] {
    tf::stack $x_bottom_pad $gap_bottom m1 m3
    tf::wire m3 $x_bottom_pad $gap_bottom $x_top_pad $gap_bottom
    tf::via3 $x_top_pad $gap_bottom
}

# core box, with room for the VDD straps
set x_left  0.0
set x_right [expr {($positions - 1) * $pitch + $switch_width}]
foreach row [dict get $array rows] {
    lassign [dict get $row box] x1 - x2 -
    set x_left  [expr {min($x_left, $x1)}]
    set x_right [expr {max($x_right, $x2)}]
}
foreach span $spans {
    lassign $span - x1 x2
    set x_left  [expr {min($x_left, $x1 - 0.5)}]
    set x_right [expr {max($x_right, $x2 + 0.5)}]
}
set strap_left  [expr {$x_left - 0.50}]
set strap_right [expr {$x_right + 0.50}]
set x_left  [expr {$x_left - 1.00}]
set x_right [expr {$x_right + 1.00}]

# row rails out to the guard ring
set vss {}
set vdd {}
foreach row [dict get $array rows] {
    lassign [dict get $row box] x1 y1 x2 y2
    foreach y [list $y1 $y2] supply [dict get $row rails] {
        if {$supply eq "VSS"} { lappend vss $y } else { lappend vdd $y }
        foreach {x_from x_to} [list $x_left $x1 $x2 $x_right] {
            if {$x_to - $x_from < 0.005} { continue }
            tf::rect m1 $x_from [expr {$y - 0.24}] $x_to [expr {$y + 0.24}]
            tf::rect li $x_from [expr {$y - 0.13}] $x_to [expr {$y + 0.13}]
            if {$supply eq "VSS"} {
                tf::rect psd $x_from [expr {$y - 0.17}] $x_to [expr {$y + 0.17}]
            } else {
                # 0.84 of n-well, kept within the 0.35 that a row's well
                # reaches past an outer rail
                tf::rect nsd $x_from [expr {$y - 0.17}] $x_to [expr {$y + 0.17}]
                set low [expr {$y - 0.42}]
                set high [expr {$y + 0.42}]
                if {$high > $y_end + 0.35} {
                    set high [expr {$y_end + 0.35}]
                    set low [expr {$high - 0.84}]
                }
                tf::rect nwell $x_from $low $x_to $high
            }
        }
    }
}
set vss [lsort -unique -real [concat $vss [list $y_switch $y_band_top]]]
set vdd [lsort -unique -real [concat $vdd [list $y_centre]]]

# switch band rails out to the guard ring
foreach y [list $y_switch $y_band_top $y_centre] {
    foreach {x_from x_to} [list $x_left 0.0 [expr {($positions - 1) * $pitch + $switch_width}] $x_right] {
        tf::rect m1 $x_from [expr {$y - 0.24}] $x_to [expr {$y + 0.24}]
        tf::rect li $x_from [expr {$y - 0.13}] $x_to [expr {$y + 0.13}]
        if {$y == $y_centre} {
            tf::rect nsd $x_from [expr {$y - 0.17}] $x_to [expr {$y + 0.17}]
            tf::rect nwell $x_from [expr {$y_switch + $switch_nwell}] $x_to [expr {$y_band_top - $switch_nwell}]
        } else {
            tf::rect psd $x_from [expr {$y - 0.17}] $x_to [expr {$y + 0.17}]
        }
    }
}

# VDD straps
set vdd_low  [tcl::mathfunc::min {*}$vdd]
set vdd_high [tcl::mathfunc::max {*}$vdd]
foreach x [list $strap_left $strap_right] {
    tf::rect m2 [expr {$x - 0.13}] [expr {$vdd_low - 0.16}] [expr {$x + 0.13}] [expr {$vdd_high + 0.16}]
    foreach y $vdd {
        tf::via1 $x $y
    }
}

# guard ring
tf::guard_ring $x_left [expr {$y_ports - 0.15}] $x_right $y_end -vss $vss -vdd $vdd

# ports, in the schematic's order
set index 1
foreach net {c1 c2 c3 c4 c5 c6 c7 rst resp br_tap ro_tap} {
    set x [lindex [lsearch -index 0 -inline $met4_lines $net] 1]
    tf::pin $net m4 [expr {$x - 0.15}] [expr {$y_ports - 0.15}] [expr {$x + 0.15}] [expr {$y_ports + 0.15}] $index
    incr index
}
tf::pin VDD m1 $x_left [expr {$y_centre - 0.24}] $x_right [expr {$y_centre + 0.24}] $index power
tf::pin VSS m1 $x_left [expr {$y_switch - 0.24}] $x_right [expr {$y_switch + 0.24}] [incr index] ground

tf::save cfpuf_core
quit -noprompt
