source [file join [file dirname [info script]] lib draw.tcl]
source [file join [file dirname [info script]] lib stage.tcl]
source [file join [file dirname [info script]] lib row_array.tcl]
source [file join [file dirname [info script]] lib guard_ring.tcl]
source [file join [file dirname [info script]] lib route.tcl]

set positions 8
set nand_at   4
set nor_at    8
set drift_at  {2 6}
# the positions are folded so that every hop spans two columns except 4 to 5
# and 8 to 1, which span one. no wire runs the width of the core.
set order {1 8 2 7 3 6 4 5}
set unit      1.44    ;# inv_stage, inv_drift and dummy_end width

# switch block size and ports
# the switch blocks abut, so the column pitch is the block's width.
set switch_info [tf::mag_info switch_block.mag]
lassign [dict get $switch_info abutment] - - pitch switch_height
proc port_centre {info name} {
    return [tf::centre [lrange [dict get $info ports $name] 1 4]]
}
lassign [port_centre $switch_info in_t] switch_in_t
lassign [port_centre $switch_info in_b] switch_in_b
lassign [port_centre $switch_info out_t] switch_out_t
lassign [port_centre $switch_info out_b] switch_out_b
lassign [port_centre $switch_info sel] switch_sel
if {abs($switch_in_t + $switch_in_b - $pitch) > 1e-6 || abs($switch_out_t + $switch_out_b - $pitch) > 1e-6} {
    error "cfpuf_core: switch_block's top and bottom ports are not placed alike about its centre"
}

# inv_stage's input and output pads
set stage_info [tf::mag_info inv_stage.mag]
lassign [port_centre $stage_info a] stage_a stage_gap
lassign [port_centre $stage_info y] stage_y
set stage_step [expr {$stage_y - $stage_a}]

# element pads in a column
# T_p's output sits over in_t and its input 0.64 um to the left, beside the
# riser of out_t; B_p is the same turned by 180 degrees about the switch
# block's centre.
set top_out   $switch_in_t
set top_in    [expr {$switch_in_t - $stage_step}]
set bottom_out $switch_in_b
set bottom_in  [expr {$switch_in_b + $stage_step}]
if {abs($top_in - $switch_out_t) < 0.40} {
    error "cfpuf_core: T_p's input at $top_in um is too close to out_t's riser at $switch_out_t um"
}

# vertical plan
# the rows keep 0.45 um from the switch band, so that the hop tracks beside
# the band clear the reset taps at the row gap.
set row_height $tf::row_height
set band_gap   0.45
set y_strip    0.0
set y_bottom   $row_height
set y_switch   [expr {2 * $row_height + $band_gap}]
set y_band_top [expr {$y_switch + $switch_height}]
set y_top      [expr {$y_band_top + $band_gap}]
set y_end      [expr {$y_top + $row_height}]
set gap_top    [expr {$y_top + $stage_gap}]
set gap_bottom [expr {2 * $row_height - $stage_gap}]
set y_centre   [expr {$y_switch + $switch_height / 2.0}]

proc column {p} {
    global order
    return [lsearch -exact $order $p]
}
proc column_x {p} {
    global pitch
    return [expr {[column $p] * $pitch}]
}

# ring rows
proc element {p} {
    global nand_at nor_at drift_at
    if {$p == $nand_at} { return reset_nand }
    if {$p == $nor_at} { return reset_nor }
    if {$p in $drift_at} { return inv_drift }
    return inv_stage
}
proc fill {count} {
    return [lrepeat $count dummy_end]
}
proc width {cell} {
    return [expr {$cell in {reset_nand reset_nor tap_buffer} ? 2.88 : 1.44}]
}
# output from a cell's left edge, in the top row and turned in the bottom row
proc top_output {cell} {
    return 1.04
}
proc bottom_output {cell} {
    return [expr {$cell in {inv_stage inv_drift} ? 0.40 : 1.84}]
}

set top_cells {}
set top_names {}
set bottom_cells {}
set bottom_names {}
foreach p $order {
    set cell [element $p]
    set x [column_x $p]

    # position 1 with its taps and the RO's extra inverter
    if {$p == 1} {
        set left [expr {$x + $top_out - [top_output $cell]}]
        lappend top_cells $cell tap_buffer
        lappend top_names t1 tap_br
        set x_top [expr {$left - $unit}]
        set top_right [expr {$left + 1.44 + 2.88}]
        set left [expr {$x + $bottom_out - [bottom_output $cell]}]
        lappend bottom_cells tap_buffer inv_stage inv_stage
        lappend bottom_names tap_ro b1 b1a
        set x_bottom [expr {$left - 2.88 - $unit}]
        set bottom_right [expr {$left + 2 * 1.44}]
        continue
    }

    foreach row {top bottom} {
        set left [expr {$x + [set ${row}_out] - [${row}_output $cell]}]
        set right [set ${row}_right]
        set count [expr {round(($left - $right) / $unit)}]
        if {$count < 0 || abs($left - $right - $count * $unit) > 1e-6} {
            error "cfpuf_core: $row row position $p at $left um is off the dummy grid from $right um"
        }
        lappend ${row}_cells {*}[fill $count] $cell
        lappend ${row}_names {*}[lrepeat $count fill] [string index $row 0]$p
        set ${row}_right [expr {$left + [width $cell]}]
    }
}

# support strip, on the bottom row's contact grid
# reset_split stands beside the ring, near the two reset columns.
set strip_cells {port_buffer capture_dff port_buffer reset_split parity7}
set strip_names {port_ro dff port_br split parity}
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
    box values 0 0 0 0
    getcell switch_block 0 child 0 0 parent [tf::u [column_x $p]]i [tf::u $y_switch]i
    identify s$p
    select clear
}

# the band's outer VSS rails joined to the rows' across the gaps
set x_band_right [expr {$positions * $pitch}]
foreach {y1 y2} [list [expr {2 * $row_height}] $y_switch $y_band_top $y_top] {
    tf::rect psd 0 [expr {$y1 - 0.17}] $x_band_right [expr {$y2 + 0.17}]
    tf::rect li 0 [expr {$y1 - 0.13}] $x_band_right [expr {$y2 + 0.13}]
    tf::rect m1 0 [expr {$y1 - 0.24}] $x_band_right [expr {$y2 + 0.24}]
}

# element outputs down to in_t and up to in_b
for {set p 1} {$p <= $positions} {incr p} {
    set x [column_x $p]
    set x_t [expr {$x + $switch_in_t}]
    set x_b [expr {$x + $switch_in_b}]
    lassign [pin 3 $top_names t$p y] x_top_out
    lassign [pin 2 $bottom_names b$p y] x_bottom_out
    if {abs($x_top_out - $x_t) > 1e-6 || abs($x_bottom_out - $x_b) > 1e-6} {
        error "cfpuf_core: the outputs of T_$p and B_$p are at x $x_top_out and $x_bottom_out um, not over in_t and in_b at $x_t and $x_b"
    }
    tf::via1 $x_t $gap_top
    tf::wire m2 $x_t $gap_top $x_t $y_band_top
    tf::via1 $x_b $gap_bottom
    tf::wire m2 $x_b $gap_bottom $x_b $y_switch
    tf::net_label t$p m2 $x_t $gap_top
    tf::net_label b$p m2 $x_b $gap_bottom
}

# hops
# a hop leaves its switch block on out_t's riser (out_b's below the band) and
# ends on the next element's input pad. its top and bottom met3 tracks both
# span the whole of its two end columns and every column between, so they
# are equally long, pass over the elements, risers and drops of the same
# columns, and cross the same met4 lines.
set track_end 0.33
set hops {}
for {set p 1} {$p <= $positions} {incr p} {
    set next [expr {$p % $positions + 1}]
    set x [column_x $p]
    set x_next [column_x $next]
    lassign [pin 3 $top_names t$next a] x_top_input
    lassign [pin 2 $bottom_names [expr {$next == 1 ? "b1a" : "b$next"}] a] x_bottom_input
    set x1 [expr {min($x, $x_next) + $track_end}]
    set x2 [expr {max($x, $x_next) + $pitch - $track_end}]
    foreach input [list $x_top_input $x_bottom_input] {
        if {$input < $x1 || $input > $x2} {
            error "cfpuf_core: the input pad of the hop from position $p at $input um lies outside its tracks from $x1 to $x2 um"
        }
    }
    lappend hops [list $p $next [expr {$x + $switch_out_t}] $x_top_input [expr {$x + $switch_out_b}] $x_bottom_input $x1 $x2]
}

# hop tracks by the left-edge rule; a hop's bottom track takes the same
# distance from the band as its top track.
set tracks {0.45 1.10 1.75}
set ends {}
foreach hop [lsort -real -index 6 $hops] {
    lassign $hop p - - - - - x1 x2
    set k 0
    while {$k < [llength $ends] && [lindex $ends $k] > $x1 - 0.65} {
        incr k
    }
    if {$k >= [llength $tracks]} {
        error "cfpuf_core: the hop from position $p needs a track more than the [llength $tracks] beside the band"
    }
    if {$k == [llength $ends]} {
        lappend ends $x2
    } else {
        lset ends $k $x2
    }
    dict set track_of top $p [lindex $tracks $k]
    dict set track_of bottom $p [lindex $tracks $k]
}
foreach hop $hops {
    lassign $hop p next x_top_riser x_top_input x_bottom_riser x_bottom_input x1 x2
    set y_top_track [expr {$y_band_top + [dict get $track_of top $p]}]
    set y_bottom_track [expr {$y_switch - [dict get $track_of bottom $p]}]
    foreach {x_riser y_edge y_track x_input y_gap net} [list \
            $x_top_riser $y_band_top $y_top_track $x_top_input $gap_top ti$next \
            $x_bottom_riser $y_switch $y_bottom_track $x_bottom_input $gap_bottom bi$next] {
        tf::wire m2 $x_riser $y_edge $x_riser $y_track
        tf::via2 $x_riser $y_track
        tf::wire m3 $x1 $y_track $x2 $y_track
        tf::via2 $x_input $y_track
        tf::wire m2 $x_input $y_track $x_input $y_gap
        tf::via1 $x_input $y_gap
        tf::net_label $net m2 $x_input $y_gap
    }
}

# B_1a to B_1, and the tap jogs
# b1a rises in met2 at B_1b's input, so that b1 runs beside its element's
# input as t1 runs beside ti1's drop. it stops 0.40 short of the outer hop
# track, because under bi1's track it would couple S_8's bottom output to
# B_1a's output, which T_1's side has no counterpart for.
lassign [pin 2 $bottom_names b1a y] x1
lassign [pin 2 $bottom_names b1 a] x2
tf::wire m1 $x1 $gap_bottom $x2 $gap_bottom
tf::net_label b1a m1 $x1 $gap_bottom
tf::via1 $x2 $gap_bottom
tf::wire m2 $x2 $gap_bottom $x2 [expr {$y_switch - [lindex $tracks end] - 0.40}]
lassign [pin 3 $top_names tap_br a] x1
tf::wire m1 [expr {[column_x 1] + $top_out}] $gap_top $x1 $gap_top
lassign [pin 2 $bottom_names tap_ro a] x1
tf::wire m1 [expr {[column_x 1] + $bottom_out}] $gap_bottom $x1 $gap_bottom

set middle [expr {($positions * $pitch) / 2.0}]

# strip wiring in the channel
proc strip_pin {name port} {
    global strip_names
    return [pin 1 $strip_names $name $port]
}

# met4 landing on each select bar
set x_select {}
for {set p 1} {$p <= $positions} {incr p} {
    lappend x_select [expr {[column_x $p] + $switch_sel}]
}
# the tap outputs are taken over their pfets, clear of the hop risers in the
# gap
lassign [pin 3 $top_names tap_br y] x_br y_br
lassign [pin 2 $bottom_names tap_ro y] x_ro y_ro
lassign [pin 3 $top_names t$nand_at rst_n] x_nand_top
lassign [pin 2 $bottom_names b$nand_at rst_n] x_nand_bottom
lassign [pin 3 $top_names t$nor_at rst] x_nor_top
lassign [pin 2 $bottom_names b$nor_at rst] x_nor_bottom

# lines up to the rows
# the taps' lines stand in position 1's column, each joined to its tap by a
# met3 jog in its row.
set x_br_line [expr {[column_x 1] + $pitch - 0.65}]
set x_ro_line [expr {[column_x 1] + 0.65}]

# a VDD stub beside T_1's input, at the spacing of rst_nor's stack from
# B_1a's input, so that ti1 and bi1 both land beside a static stack
lassign [pin 3 $top_names t1 a] x_t1_input
lassign [pin 2 $bottom_names b1a a] x_b1a_input
set x_stub [expr {$x_t1_input - ($x_nor_bottom - $x_b1a_input)}]
tf::stack $x_stub $gap_top m2 m3
tf::wire m3 $x_stub $gap_top $x_stub $y_end
tf::stack $x_stub $y_end m1 m3

# reset feeds
# a B pin takes a met4 line of its own straight up from the channel, ending
# in the bottom row's gap below the hop tracks, and a T pin a line at its
# column's right edge with a met4 jog in the top row's gap, so that no feed
# runs over its partner's pins or beside a hop track.
set x_nand_line  [expr {[column_x $nand_at] + $pitch}]
set x_nor_line   [expr {[column_x $nor_at] + $pitch}]
set x_nand_bline $x_nand_bottom
set x_nor_bline  $x_nor_bottom

# nets: pads {instance port}, lines {x y_end}, port 1 for a core port
set nets [dict create \
    ro       [dict create pads {{port_ro a} {dff d}} lines [list [list $x_ro_line $y_ro]]] \
    br       [dict create pads {{port_br a} {dff clk}} lines [list [list $x_br_line $y_br]]] \
    rst      [dict create pads {{split rst_in} {dff clr}} port 1] \
    resp     [dict create pads {{dff q}} port 1] \
    br_tap   [dict create pads {{port_br y}} port 1] \
    ro_tap   [dict create pads {{port_ro y}} port 1] \
    rst_nand [dict create pads {{split rst_n}} lines [list [list $x_nand_line $gap_top] [list $x_nand_bline $gap_bottom]]] \
    rst_nor  [dict create pads {{split rst}} lines [list [list $x_nor_line $gap_top] [list $x_nor_bline $gap_bottom]]] \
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
    } elseif {abs($y2 - $y_ro) < 1e-6} {
        set y2 [expr {2 * $y_centre - $y_ro}]
    }
    tf::wire m4 $x $y1 $x $y2
    tf::via3 $x [dict get $track_of $net]
}

# line ends in the rows and on the switch blocks' select bars
foreach {x y x_line} [list $x_br $y_br $x_br_line $x_ro $y_ro $x_ro_line] {
    tf::stack $x $y m1 m3
    tf::wire m3 $x $y $x_line $y 0.38
    tf::via3 $x_line $y
}
for {set p 1} {$p <= $positions} {incr p} {
    tf::via3 [lindex $x_select [expr {$p - 1}]] $y_centre
}
foreach {x_lines x_pads} [list [list $x_nand_line $x_nand_bline] [list $x_nand_top $x_nand_bottom] \
                              [list $x_nor_line $x_nor_bline] [list $x_nor_top $x_nor_bottom]] {
    foreach x_pad $x_pads x_line $x_lines y [list $gap_top $gap_bottom] {
        if {abs($x_line - $x_pad) < 1e-6} {
            tf::stack $x_pad $y m1 m4
            continue
        }
        tf::stack $x_pad $y m1 m4
        tf::wire m4 $x_pad $y $x_line $y
    }
}

# core box, with room for the VDD straps
set x_left  0.0
set x_right [expr {$positions * $pitch}]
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
    foreach {x_from x_to} [list $x_left 0.0 $x_band_right $x_right] {
        tf::rect m1 $x_from [expr {$y - 0.24}] $x_to [expr {$y + 0.24}]
        tf::rect li $x_from [expr {$y - 0.13}] $x_to [expr {$y + 0.13}]
        if {$y == $y_centre} {
            tf::rect nsd $x_from [expr {$y - 0.17}] $x_to [expr {$y + 0.17}]
            tf::rect nwell $x_from [expr {$y - 0.42}] $x_to [expr {$y + 0.42}]
        } else {
            tf::rect psd $x_from [expr {$y - 0.17}] $x_to [expr {$y + 0.17}]
        }
    }
}

# the band's outer rails joined to the rows' beside the band
foreach {y1 y2} [list [expr {2 * $row_height}] $y_switch $y_band_top $y_top] {
    foreach {x_from x_to} [list $x_left 0.0 $x_band_right $x_right] {
        tf::rect psd $x_from [expr {$y1 - 0.17}] $x_to [expr {$y2 + 0.17}]
        tf::rect li $x_from [expr {$y1 - 0.13}] $x_to [expr {$y2 + 0.13}]
        tf::rect m1 $x_from [expr {$y1 - 0.24}] $x_to [expr {$y2 + 0.24}]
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
