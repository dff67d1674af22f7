source [file join [file dirname [info script]] lib draw.tcl]
source [file join [file dirname [info script]] lib stage.tcl]
source [file join [file dirname [info script]] lib row_array.tcl]
source [file join [file dirname [info script]] lib guard_ring.tcl]
source [file join [file dirname [info script]] lib route.tcl]

set positions 8
set nand_at   4
set nor_at    8
# positions by column, folded so that every hop but two spans two columns
# and the ring closes over one: no wire runs the width of the core, and the
# two reset positions drive hops of one length
set order {1 8 2 7 3 6 4 5}
set pitch     12.96   ;# column pitch, nine dummy_end widths
set unit      1.44    ;# inv_stage and dummy_end width

# switch block facts
set switch [tf::mag_info switch_block.mag]
lassign [dict get $switch abutment] - - sw_w sw_h
proc port_centre {info name} {
    return [tf::centre [lrange [dict get $info ports $name] 1 4]]
}
lassign [port_centre $switch out_t] sw_xm sw_out_t
lassign [port_centre $switch out_b] - sw_out_b
lassign [port_centre $switch in_t] sw_in_t
lassign [port_centre $switch in_b] sw_in_b
lassign [port_centre $switch sel] - sw_sel
# in_t and in_b are met2 lines from 0.16 below out_b's level to 0.16 above
# out_t's, through both halves
set line_bottom [expr {$sw_out_b - 0.16}]
set line_top    [expr {$sw_out_t + 0.16}]
if {abs($sw_in_t - $sw_xm - ($sw_xm - $sw_in_b)) > 1e-6} {
    error "cfpuf_core: switch_block's in_t and in_b are not placed alike about its centre"
}
set in_offset [expr {$sw_in_t - $sw_xm}]
# the ring stages' input pad sits one contact pitch left of the output, as
# in_b sits left of the switch block's centre
set stage [tf::mag_info inv_stage.mag]
lassign [port_centre $stage a] stage_a stage_gap
lassign [port_centre $stage y] stage_out
if {abs(($stage_out - $stage_a) - $in_offset) > 1e-6} {
    error "cfpuf_core: inv_stage's a to y distance is not switch_block's in_b to centre distance"
}

# vertical plan
set row_h    $tf::row_height
set y_strip  0.0
set y_bottom $row_h                      ;# bottom row, flipped: VDD below
# the switch band stands apart from the rows by a gap on each side, for
# the ring's tracks
set band_gap 1.60
set y_switch   [expr {2 * $row_h + $band_gap}]
set y_band_top [expr {$y_switch + $sw_h}]
set y_top      [expr {$y_band_top + $band_gap}]  ;# top row, VSS below
set y_end    [expr {$y_top + $row_h}]
set gap_top    [expr {$y_top + $stage_gap}]
set gap_bottom [expr {2 * $row_h - $stage_gap}]
set y_centre   [expr {$y_switch + $sw_h / 2.0}]

# column centre of position p, on switch block S_p's centre
proc column {p} {
    global order
    return [lsearch -exact $order $p]
}
proc xm {p} {
    global pitch sw_xm
    return [expr {[column $p] * $pitch + $sw_xm}]
}

# ring rows
# the bottom row is the top row turned by 180 degrees, so that its elements'
# inputs sit right of their outputs, as in_t sits right of in_b: with the
# switch block drawn as its own half turned by 180 degrees, T_p and B_p then
# see wiring of the same length. every output sits on its column's centre.
proc element {p} {
    global nand_at nor_at
    if {$p == $nand_at} { return reset_nand }
    if {$p == $nor_at} { return reset_nor }
    return inv_stage
}
proc fill {n} {
    return [lrepeat $n dummy_end]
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
    # top: element left edge at xm - 1.04, output at its right column
    if {$p == 1} {
        lappend top_cells $cell tap_buffer
        lappend top_names t1 tap_br
        set top_right [expr {[xm 1] - 1.04 + 1.44 + 2.88}]
        lappend bottom_cells tap_buffer inv_stage inv_stage
        lappend bottom_names tap_ro b1 b1a
        set bottom_right [expr {[xm 1] - 0.40 + 2.88}]
        continue
    }
    set left [expr {[xm $p] - 1.04}]
    set n [expr {round(($left - $top_right) / $unit)}]
    if {abs($left - $top_right - $n * $unit) > 1e-6} {
        error "cfpuf_core: top row position $p is off the dummy grid"
    }
    lappend top_cells {*}[fill $n] $cell
    lappend top_names {*}[lrepeat $n fill] t$p
    set top_right [expr {$left + [width $cell]}]

    # bottom, mirrored: output at 0.40 from the left edge of an inverter,
    # 1.84 of a reset stage
    set left [expr {[xm $p] - ($cell eq "inv_stage" ? 0.40 : 1.84)}]
    set n [expr {round(($left - $bottom_right) / $unit)}]
    if {abs($left - $bottom_right - $n * $unit) > 1e-6} {
        error "cfpuf_core: bottom row position $p is off the dummy grid"
    }
    lappend bottom_cells {*}[fill $n] $cell
    lappend bottom_names {*}[lrepeat $n fill] b$p
    set bottom_right [expr {$left + [width $cell]}]
}
set x_top    [expr {[xm 1] - 1.04 - $unit}]
set x_bottom [expr {[xm 1] - 0.40 - 2.88 - $unit}]

# support strip, on the bottom row's contact grid
# reset_split last, near the middle between the two reset columns
set strip_cells {port_buffer capture_dff port_buffer parity7 reset_split}
set strip_names {port_ro dff port_br parity split}
set x_strip $x_bottom

tf::new_cell cfpuf_core
set array [tf::row_array [list \
    [dict create cells $strip_cells x $x_strip] \
    [dict create cells $bottom_cells flip 1 mirror 1 x $x_bottom] \
    [dict create cells $top_cells x $x_top space [expr {$sw_h + 2 * $band_gap}]]]]
set pins [dict get $array pins]

# pin centre of a named element: instance r<row>_<column>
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

# rails, taps and n-well across the gaps between switch blocks
# the n-well band is the switch block's: 0.31 below its pfets' diffusion,
# which starts 0.70 above the nfets' (switch_block.tcl).
set sw_nwell [expr {$sw_out_b + 0.35 - 0.31}]
for {set p 1} {$p < $positions} {incr p} {
    set x1 [expr {($p - 1) * $pitch + $sw_w}]
    set x2 [expr {$p * $pitch}]
    foreach y [list $y_switch $y_band_top] {
        tf::rect psd $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
        tf::rect li $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
        tf::rect m1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
    }
    tf::rect nwell $x1 [expr {$y_switch + $sw_nwell}] $x2 [expr {$y_band_top - $sw_nwell}]
    tf::rect nsd $x1 [expr {$y_centre - 0.17}] $x2 [expr {$y_centre + 0.17}]
    tf::rect li $x1 [expr {$y_centre - 0.13}] $x2 [expr {$y_centre + 0.13}]
    tf::rect m1 $x1 [expr {$y_centre - 0.24}] $x2 [expr {$y_centre + 0.24}]
}

# ring wiring
# T_p's output runs 0.68 um right to in_t and down; B_p's, its image, left
# to in_b and up. out_t of S_p rises to a met3 track in the top half of the
# switch band and runs to the column of the next position, where it drops
# to the T element's input; out_b is its image in the bottom half. the two
# tracks of a hop span the same x, the union of both ends.
set y_out_t [expr {$y_switch + $sw_out_t}]
set y_out_b [expr {$y_switch + $sw_out_b}]
set y_in_top    [expr {$y_switch + $line_top}]
set y_in_bottom [expr {$y_switch + $line_bottom}]
# four tracks a half, 1.40 apart (four times met3's spacing, to keep the
# coupling between hops small), from 1.21 um inside the band out over the
# gap to the row's rail
set tracks {}
for {set k 0} {$k < 4} {incr k} {
    lappend tracks [expr {1.21 - 1.40 * $k}]
}

for {set p 1} {$p <= $positions} {incr p} {
    set x [xm $p]
    set x_int [expr {$x + $in_offset}]
    set x_inb [expr {$x - $in_offset}]
    lassign [pin 3 $top_names t$p y] xo
    lassign [pin 2 $bottom_names b$p y] xb
    if {abs($xo - $x) > 1e-6 || abs($xb - $x) > 1e-6} {
        error "cfpuf_core: the outputs of T_$p and B_$p are at x $xo and $xb um, not on the column centre $x"
    }
    tf::via1 $xo $gap_top
    tf::wire m2 $xo $gap_top $x_int $gap_top
    tf::wire m2 $x_int $gap_top $x_int $y_in_top
    tf::via1 $xb $gap_bottom
    tf::wire m2 $xb $gap_bottom $x_inb $gap_bottom
    tf::wire m2 $x_inb $gap_bottom $x_inb $y_in_bottom
    tf::net_label t$p m2 $xo $gap_top
    tf::net_label [expr {$p == 1 ? "b1" : "b$p"}] m2 $xb $gap_bottom
}

# hops, tracks by the left-edge rule
set hops {}
for {set p 1} {$p <= $positions} {incr p} {
    set next [expr {$p % $positions + 1}]
    lassign [pin 3 $top_names t$next a] xa_top
    lassign [pin 2 $bottom_names [expr {$next == 1 ? "b1a" : "b$next"}] a] xa_bottom
    set xs [list [xm $p] $xa_top $xa_bottom]
    lappend hops [list $p [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $xa_top $xa_bottom $next]
}
# the two hops of one column are lengthened to the others' length, towards
# the middle of the core, so that every position drives the same wire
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

set ends {}
foreach hop [lsort -real -index 1 $hops] {
    lassign $hop p x1 x2 xa_top xa_bottom next
    set k 0
    while {$k < [llength $ends] && [lindex $ends $k] > $x1 - 0.60} {
        incr k
    }
    if {$k >= [llength $tracks]} {
        error "cfpuf_core: the hop from position $p needs a fourth track"
    }
    if {$k == [llength $ends]} {
        lappend ends $x2
    } else {
        lset ends $k $x2
    }
    set ytop [expr {$y_band_top - [lindex $tracks $k]}]
    set ybottom [expr {$y_switch + [lindex $tracks $k]}]
    set x [xm $p]

    foreach {y_out y_track xa gap net} [list $y_out_t $ytop $xa_top $gap_top ti$next \
                                             $y_out_b $ybottom $xa_bottom $gap_bottom bi$next] {
        tf::via1 $x $y_out
        tf::wire m2 $x $y_out $x $y_track
        tf::via2 $x $y_track
        tf::wire m3 $x1 $y_track $x2 $y_track
        tf::via2 $xa $y_track
        tf::wire m2 $xa $y_track $xa $gap
        tf::via1 $xa $gap
        tf::net_label $net m2 $xa $gap
    }
}

# B_1a to B_1b, and the tapped nodes to their buffers
lassign [pin 2 $bottom_names b1a y] x1
lassign [pin 2 $bottom_names b1 a] x2
tf::wire m1 $x1 $gap_bottom $x2 $gap_bottom
tf::net_label b1a m1 $x1 $gap_bottom
lassign [pin 3 $top_names tap_br a] x1
tf::wire m1 [xm 1] $gap_top $x1 $gap_top
lassign [pin 2 $bottom_names tap_ro a] x1
tf::wire m1 [xm 1] $gap_bottom $x1 $gap_bottom


# support wiring
# every net of the strip has a met3 track in a channel under the strip. pads
# drop to it in met2, and met4 lines rise from it to the rows and switch
# blocks or end at the core's lower edge as ports.
set gap_strip [expr {$y_strip + $stage_gap}]
proc strip_pin {name port} {
    global strip_names
    return [pin 1 $strip_names $name $port]
}
set x_c {}
for {set p 1} {$p <= $positions} {incr p} {
    lappend x_c [expr {[xm $p] + 4.0}]
}
set x_br [lindex [pin 3 $top_names tap_br y] 0]
set x_ro [lindex [pin 2 $bottom_names tap_ro y] 0]
lassign [pin 3 $top_names t$nand_at rst_n] x_nand_top
lassign [pin 2 $bottom_names b$nand_at rst_n] x_nand_bottom
lassign [pin 3 $top_names t$nor_at rst] x_nor_top
lassign [pin 2 $bottom_names b$nor_at rst] x_nor_bottom

# net: pads {strip instance, port}, lines {x up-to-y}, port: 1 if a core port
set nets [dict create \
    ro       [dict create pads {{port_ro a} {dff d}} lines [list [list $x_ro $gap_bottom]]] \
    br       [dict create pads {{port_br a} {dff clk}} lines [list [list $x_br $gap_top]]] \
    rst      [dict create pads {{split rst_in} {dff clr}} port 1] \
    resp     [dict create pads {{dff q}} port 1] \
    br_tap   [dict create pads {{port_br y}} port 1] \
    ro_tap   [dict create pads {{port_ro y}} port 1] \
    rst_nand [dict create pads {{split rst_n}} lines [list [list $x_nand_top $gap_top]]] \
    rst_nor  [dict create pads {{split rst}} lines [list [list $x_nor_top $gap_top]]] \
    parity   [dict create pads {{parity p}} lines [list [list [lindex $x_c end] $y_centre]]]]
for {set p 1} {$p < $positions} {incr p} {
    dict set nets c$p [dict create pads [list [list parity c$p]] \
        lines [list [list [lindex $x_c [expr {$p - 1}]] $y_centre]] port 1]
}

# met4 lines: the fixed ones, then one for each port without, as near its
# first pad as the others allow (0.60 um apart)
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

# each net's span over its pads and lines
set spans {}
dict for {net spec} $nets {
    set xs {}
    foreach pad [dict get $spec pads] {
        lappend xs [lindex [strip_pin {*}$pad] 0]
    }
    foreach line [dict get $spec lines] {
        lappend xs [lindex $line 0]
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    # a track under one pad and its line is lengthened to met3's minimum area
    if {$x2 - $x1 < 0.60} {
        set centre [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$centre - 0.30}]
        set x2 [expr {$centre + 0.30}]
    }
    lappend spans [list $net $x1 $x2]
}

# rst_nor and rst_nand carry tracks of one length: the shorter one is
# lengthened towards the middle of the core, to keep the reset stages'
# loads equal
proc lengthen {x1 x2 extra} {
    global middle
    if {($x1 + $x2) / 2.0 < $middle} {
        return [list $x1 [expr {$x2 + $extra}]]
    }
    return [list [expr {$x1 - $extra}] $x2]
}
lassign [lsearch -index 0 -inline $spans rst_nor] - a1 a2
lassign [lsearch -index 0 -inline $spans rst_nand] - b1 b2
set extra [expr {($b2 - $b1) - ($a2 - $a1)}]
set spans [lsearch -index 0 -not -all -inline -regexp $spans {^rst_n(or|and)$}]
if {$extra > 0} {
    lassign [lengthen $a1 $a2 $extra] a1 a2
} else {
    lassign [lengthen $b1 $b2 [expr {-$extra}]] b1 b2
}
lappend spans [list rst_nor $a1 $a2] [list rst_nand $b1 $b2]

# tracks by the left-edge rule, 0.70 apart for the via pads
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

# met4 runs: from the track, or from the lower edge for a port, to the line's end
set m4 {}
dict for {net spec} $nets {
    foreach line [dict get $spec lines] {
        lassign $line x y_to
        set y_track [dict get $track_of $net]
        set y1 [expr {[dict exists $spec port] ? $y_ports : $y_track}]
        set y2 [expr {$y_to eq "" ? $y_track : $y_to}]
        lappend m4 [list $net $x $y1 $y2]
    }
}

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
# lines that stop at the switch band's centre or in the bottom row run on
# as far above it as they reach below, so that the top and bottom tracks
# cross the same met4
foreach line $m4 {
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
    tf::via3 [lindex $x_c [expr {$p - 1}]] $y_centre
}
foreach {x_bottom_pad x_top_pad} [list $x_nand_bottom $x_nand_top $x_nor_bottom $x_nor_top] {
    tf::stack $x_bottom_pad $gap_bottom m1 m3
    tf::wire m3 $x_bottom_pad $gap_bottom $x_top_pad $gap_bottom
    tf::via3 $x_top_pad $gap_bottom
}

# rails to the box's sides, for the guard ring's joins, past a band at
# each side for the VDD straps
set x_left  0.0
set x_right [expr {($positions - 1) * $pitch + $sw_w}]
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
set vss {}
set vdd {}
foreach row [dict get $array rows] {
    lassign [dict get $row box] x1 y1 x2 y2
    foreach y [list $y1 $y2] supply [dict get $row rails] {
        if {$supply eq "VSS"} { lappend vss $y } else { lappend vdd $y }
        foreach {a b} [list $x_left $x1 $x2 $x_right] {
            if {$b - $a < 0.005} { continue }
            tf::rect m1 $a [expr {$y - 0.24}] $b [expr {$y + 0.24}]
            tf::rect li $a [expr {$y - 0.13}] $b [expr {$y + 0.13}]
            if {$supply eq "VSS"} {
                tf::rect psd $a [expr {$y - 0.17}] $b [expr {$y + 0.17}]
            } else {
                # 0.84 of n-well, kept within the 0.35 that a row's well
                # reaches past an outer rail
                tf::rect nsd $a [expr {$y - 0.17}] $b [expr {$y + 0.17}]
                set lo [expr {$y - 0.42}]
                set hi [expr {$y + 0.42}]
                if {$hi > $y_end + 0.35} {
                    set hi [expr {$y_end + 0.35}]
                    set lo [expr {$hi - 0.84}]
                }
                tf::rect nwell $a $lo $b $hi
            }
        }
    }
}
set vss [lsort -unique -real [concat $vss [list $y_switch $y_band_top]]]
set vdd [lsort -unique -real [concat $vdd [list $y_centre]]]

# the switch band's rails to the sides, and the VDD rails joined by a met2
# strap at each side
foreach y [list $y_switch $y_band_top $y_centre] {
    foreach {a b} [list $x_left 0.0 [expr {($positions - 1) * $pitch + $sw_w}] $x_right] {
        tf::rect m1 $a [expr {$y - 0.24}] $b [expr {$y + 0.24}]
        tf::rect li $a [expr {$y - 0.13}] $b [expr {$y + 0.13}]
        if {$y == $y_centre} {
            tf::rect nsd $a [expr {$y - 0.17}] $b [expr {$y + 0.17}]
            tf::rect nwell $a [expr {$y_switch + $sw_nwell}] $b [expr {$y_band_top - $sw_nwell}]
        } else {
            tf::rect psd $a [expr {$y - 0.17}] $b [expr {$y + 0.17}]
        }
    }
}
set vdd_low  [tcl::mathfunc::min {*}$vdd]
set vdd_high [tcl::mathfunc::max {*}$vdd]
foreach x [list $strap_left $strap_right] {
    tf::rect m2 [expr {$x - 0.13}] [expr {$vdd_low - 0.16}] [expr {$x + 0.13}] [expr {$vdd_high + 0.16}]
    foreach y $vdd {
        tf::via1 $x $y
    }
}

# guard ring round everything
tf::guard_ring $x_left [expr {$y_ports - 0.15}] $x_right $y_end -vss $vss -vdd $vdd

# ports, in the schematic's order
set index 1
foreach net {c1 c2 c3 c4 c5 c6 c7 rst resp br_tap ro_tap} {
    set x [lindex [lsearch -index 0 -inline $m4 $net] 1]
    tf::pin $net m4 [expr {$x - 0.15}] [expr {$y_ports - 0.15}] [expr {$x + 0.15}] [expr {$y_ports + 0.15}] $index
    incr index
}
tf::pin VDD m1 $x_left [expr {$y_centre - 0.24}] $x_right [expr {$y_centre + 0.24}] $index power
tf::pin VSS m1 $x_left [expr {$y_switch - 0.24}] $x_right [expr {$y_switch + 0.24}] [incr index] ground

tf::save cfpuf_core
quit -noprompt
