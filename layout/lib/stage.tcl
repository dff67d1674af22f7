namespace eval tf {
    # every cell of a stage row puts the top of its ndiff at row_ndiff_top and
    # the bottom of its pdiff 0.70 above, so that abutted cells share one
    # n-well edge. wide devices grow towards the rails.
    variable row_height       4.32   ;# rail to rail
    variable row_ndiff_top    1.80   ;# ndiff up to 1.30 um wide
    variable row_grid         0.36   ;# stage widths and rail contacts
    variable ndiff_floor      0.50   ;# lowest ndiff edge, 0.33 above the p+ tap stripe
    variable ndiff_to_pad     0.36   ;# ndiff to gate-pad centre
    variable pad_to_pdiff     0.34   ;# gate-pad centre to pdiff
    variable diffusion_margin 0.225  ;# diffusion to cell edge, half of 0.45
}

# TF_<name> from the environment, else default
proc tf::param {name default} {
    if {[info exists ::env(TF_$name)]} {
        set value $::env(TF_$name)
        if {![string is double -strict $value]} {
            error "tf::param: TF_$name = '$value' is not a number"
        }
        return $value
    }
    return $default
}

# contact and gate offsets of an nf-finger device
# the kit's generator puts contacts on a pitch of l + 0.29 um.
proc tf::finger_x {l nf} {
    set pitch [expr {$l + 0.29}]
    set contacts {}
    for {set i 0} {$i <= $nf} {incr i} { lappend contacts [expr {($i - $nf / 2.0) * $pitch}] }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} { lappend gates [expr {($i + 0.5 - $nf / 2.0) * $pitch}] }
    return [list $contacts $gates]
}

# one inverter column at x0
# without ndiff_bottom and height it is a row cell: ndiff top on the row's
# line, width on the row grid.
proc tf::stage_column {prefix wn wp l nf x0 {ndiff_bottom ""} {height ""}} {
    lassign [tf::finger_x $l $nf] contacts gates
    set half_diffusion [expr {[lindex $contacts end] + 0.145}]
    set width [expr {2 * ($half_diffusion + $tf::diffusion_margin)}]
    if {$ndiff_bottom eq ""} {
        set ndiff_bottom [expr {$tf::row_ndiff_top - $wn}]
        set width [tf::row_width $width]
        if {$ndiff_bottom < $tf::ndiff_floor} {
            error "tf::stage_column: $prefix nfet of $wn um does not fit under the row's ndiff top at $tf::row_ndiff_top um"
        }
    }
    set x_centre [expr {$x0 + $width / 2.0}]

    # vertical plan
    set nfet_y [expr {$ndiff_bottom + $wn / 2.0}]
    set ndiff_top [expr {$ndiff_bottom + $wn}]
    set gate_y [expr {$ndiff_top + $tf::ndiff_to_pad}]
    set pdiff_bottom [expr {$gate_y + $tf::pad_to_pdiff}]
    set pfet_y [expr {$pdiff_bottom + $wp / 2.0}]
    set pdiff_top [expr {$pdiff_bottom + $wp}]
    # 0.27 from pdiff to the 0.34 um n+ tap stripe under VDD
    set needed [expr {$pdiff_top + 0.27 + 0.17}]
    if {$height eq ""} {
        set height $tf::row_height
    }
    if {$needed > $height} {
        error "tf::stage_column: $prefix needs a height of $needed um, given $height"
    }

    tf::mos nfet ${prefix}_n $wn $l $x_centre $nfet_y 0 0 $nf
    tf::mos pfet ${prefix}_p $wp $l $x_centre $pfet_y 0 0 $nf

    # gates and input pad
    foreach gate $gates {
        tf::rect poly [expr {$x_centre + $gate - $l / 2.0}] [expr {$ndiff_top + 0.13}] [expr {$x_centre + $gate + $l / 2.0}] [expr {$pdiff_bottom - 0.13}]
    }
    set pad_x [expr {$x_centre + [lindex $contacts 0]}]
    tf::rect poly [expr {$pad_x - 0.165}] [expr {$gate_y - 0.135}] [expr {$x_centre + [lindex $gates end] + $l / 2.0}] [expr {$gate_y + 0.135}]
    tf::gate_pad $pad_x $gate_y

    # sources to rails, drains strapped
    set i 0
    set drain_first {}
    set drain_last {}
    foreach contact $contacts {
        set x [expr {$x_centre + $contact}]
        if {$i % 2 == 0} {
            tf::rect m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] $ndiff_top
            tf::rect m1 [expr {$x - 0.115}] $pdiff_bottom [expr {$x + 0.115}] $height
        } else {
            tf::rect m1 [expr {$x - 0.115}] $ndiff_bottom [expr {$x + 0.115}] $pdiff_top
            if {$drain_first eq ""} { set drain_first $x }
            set drain_last $x
        }
        incr i
    }

    # drain join
    if {$drain_last > $drain_first} {
        tf::rect m1 [expr {$drain_first - 0.115}] [expr {$gate_y - 0.07}] [expr {$drain_last + 0.115}] [expr {$gate_y + 0.07}]
    }
    set out [list [expr {$drain_first - 0.115}] $ndiff_bottom [expr {$drain_first + 0.115}] $pdiff_top]
    set pad [list [expr {$pad_x - 0.19}] [expr {$gate_y - 0.115}] [expr {$pad_x + 0.19}] [expr {$gate_y + 0.115}]]
    # the n-well edge is placed 0.31 below pdiff, as in the kit's pfet cell,
    # so that the wells of adjacent columns meet with no notch.
    set nwell_y [expr {$pdiff_bottom - 0.31}]
    return [dict create width $width height $height nwell_y $nwell_y in_pad $pad out_strap $out \
                x_centre $x_centre gate_y $gate_y]
}

# gate input pad
# li and met1 are drawn long in x (li encloses the cut by 0.08 in x) to keep
# the spacing to the S/D li and met1 above and below. met1 is 0.38 x 0.23 um
# for the minimum area.
proc tf::gate_pad {x y} {
    tf::rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    tf::rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    tf::rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    tf::rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    tf::rect m1 [expr {$x - 0.19}] [expr {$y - 0.115}] [expr {$x + 0.19}] [expr {$y + 0.115}]
}

# a stage width rounded up to the row grid
proc tf::row_width {width} {
    return [expr {ceil($width / $tf::row_grid - 1e-9) * $tf::row_grid}]
}

# stage rails, taps and n-well
proc tf::stage_rails {width height nwell_y} {
    # the n-well is extended 0.21 past both cell edges so that the n+ tap keeps
    # its enclosure in a lone cell. abutted cells merge their wells.
    tf::rect nwell -0.21 $nwell_y [expr {$width + 0.21}] [expr {$height + 0.17 + 0.18}]
    tf::rail ptap 0 $width 0 $tf::row_grid
    tf::rail ntap 0 $width $height $tf::row_grid
}

# a ring inverter cell: one stage column with its rails, pins and abutment
proc tf::inverter_cell {name wn wp l nf} {
    tf::new_cell $name
    set g [tf::stage_column $name $wn $wp $l $nf 0.0]
    set width [dict get $g width]
    set height [dict get $g height]
    tf::stage_rails $width $height [dict get $g nwell_y]
    tf::pin a m1 {*}[dict get $g in_pad] 1
    tf::pin y m1 {*}[dict get $g out_strap] 2
    tf::pin VDD m1 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}] 3 power
    tf::pin VSS m1 0 -0.24 $width 0.24 4 ground
    tf::abutment $width $height
    tf::save $name
}

# reset stage at x0: two single-finger columns, a (ring input devices) and
# r (reset devices)
# nand: series nfets with r at VSS and a at y, parallel pfets. nor: the dual.
# the series r device is the wide one, so that the a devices stay close to
# inv_stage's and the ring's input load stays small. the stack's inner node
# is joined outside the devices (under the nfets for nand, over the pfets for
# nor), because y takes the straight path through the gap.
# widths is a dict with keys na pa nr pr.
proc tf::reset_column {kind prefix widths l x0} {
    if {$kind ni {nand nor}} {
        error "tf::reset_column: unknown kind '$kind' (nand or nor)"
    }
    set pitch [expr {$l + 0.29}]
    set column_width [tf::row_width [expr {2 * ($pitch / 2.0 + 0.145 + $tf::diffusion_margin)}]]
    set width [expr {2 * $column_width}]
    set height $tf::row_height
    set ndiff_top $tf::row_ndiff_top
    set gate_y [expr {$ndiff_top + $tf::ndiff_to_pad}]
    set pdiff_bottom [expr {$gate_y + $tf::pad_to_pdiff}]
    set rail_clear [expr {$tf::rail_w / 2.0 + 0.14}]

    # gate and contact x of both columns
    set a_centre [expr {$x0 + $column_width / 2.0}]
    set r_centre [expr {$a_centre + $column_width}]
    set a_left [expr {$a_centre - $pitch / 2.0}]
    set a_right [expr {$a_centre + $pitch / 2.0}]
    set r_left [expr {$r_centre - $pitch / 2.0}]
    set r_right [expr {$r_centre + $pitch / 2.0}]

    # devices, ndiff tops and pdiff bottoms on the row's lines
    set ndiff_bottoms {}
    set pdiff_tops {}
    foreach {column x} [list a $a_centre r $r_centre] {
        set wn [dict get $widths n$column]
        set wp [dict get $widths p$column]
        dict set ndiff_bottoms $column [expr {$ndiff_top - $wn}]
        dict set pdiff_tops $column [expr {$pdiff_bottom + $wp}]
        if {[dict get $ndiff_bottoms $column] < $tf::ndiff_floor} {
            error "tf::reset_column: $prefix nfet $column of $wn um does not fit under the row's ndiff top at $ndiff_top um"
        }
        if {[dict get $pdiff_tops $column] + 0.27 + 0.17 > $height} {
            error "tf::reset_column: $prefix pfet $column of $wp um does not fit under VDD in a row of $height um"
        }
        tf::mos nfet ${prefix}_n$column $wn $l $x [expr {$ndiff_top - $wn / 2.0}]
        tf::mos pfet ${prefix}_p$column $wp $l $x [expr {$pdiff_bottom + $wp / 2.0}]
        tf::rect poly [expr {$x - $l / 2.0}] [expr {$ndiff_top + 0.13}] [expr {$x + $l / 2.0}] [expr {$pdiff_bottom - 0.13}]
        foreach side [list -1 1] {
            set contact_x [expr {$x + $side * $pitch / 2.0}]
            tf::rect m1 [expr {$contact_x - 0.115}] [dict get $ndiff_bottoms $column] [expr {$contact_x + 0.115}] $ndiff_top
            tf::rect m1 [expr {$contact_x - 0.115}] $pdiff_bottom [expr {$contact_x + 0.115}] [dict get $pdiff_tops $column]
        }
    }

    # pads in the gap: a left of its gate, the reset input right of its gate
    tf::rect poly [expr {$a_left - 0.165}] [expr {$gate_y - 0.135}] [expr {$a_centre + $l / 2.0}] [expr {$gate_y + 0.135}]
    tf::gate_pad $a_left $gate_y
    tf::rect poly [expr {$r_centre - $l / 2.0}] [expr {$gate_y - 0.135}] [expr {$r_right + 0.165}] [expr {$gate_y + 0.135}]
    tf::gate_pad $r_right $gate_y

    # rails
    set a_top [dict get $pdiff_tops a]
    set r_top [dict get $pdiff_tops r]
    set a_bottom [dict get $ndiff_bottoms a]
    set r_bottom [dict get $ndiff_bottoms r]
    tf::rect m1 [expr {$r_right - 0.115}] 0 [expr {$r_right + 0.115}] $r_bottom
    tf::rect m1 [expr {$r_right - 0.115}] $r_top [expr {$r_right + 0.115}] $height
    if {$kind eq "nand"} {
        tf::rect m1 [expr {$a_left - 0.115}] $a_top [expr {$a_left + 0.115}] $height
    } else {
        tf::rect m1 [expr {$a_left - 0.115}] 0 [expr {$a_left + 0.115}] $a_bottom
    }

    # y: straight through the gap at a_right, and across to r_left on the
    # parallel side
    tf::rect m1 [expr {$a_right - 0.115}] $a_bottom [expr {$a_right + 0.115}] $a_top
    if {$kind eq "nand"} {
        set link_y [expr {$pdiff_bottom + min([dict get $widths pa], [dict get $widths pr]) / 2.0}]
    } else {
        set link_y [expr {$ndiff_top - min([dict get $widths na], [dict get $widths nr]) / 2.0}]
    }
    tf::rect m1 [expr {$a_right - 0.115}] [expr {$link_y - 0.07}] [expr {$r_left + 0.115}] [expr {$link_y + 0.07}]

    # inner node of the stack, from a_left to r_left outside the devices
    if {$kind eq "nand"} {
        set inner_y [expr {$a_bottom - 0.21}]
        if {$inner_y - 0.07 < $rail_clear} {
            error "tf::reset_column: $prefix nfet a of [dict get $widths na] um leaves no room for the inner node under it"
        }
        tf::rect m1 [expr {$a_left - 0.115}] [expr {$inner_y - 0.07}] [expr {$a_left + 0.115}] $a_bottom
        tf::rect m1 [expr {$r_left - 0.115}] [expr {$inner_y - 0.07}] [expr {$r_left + 0.115}] $r_bottom
    } else {
        set inner_y [expr {$a_top + 0.21}]
        if {$inner_y + 0.07 > $height - $rail_clear} {
            error "tf::reset_column: $prefix pfet a of [dict get $widths pa] um leaves no room for the inner node over it"
        }
        tf::rect m1 [expr {$a_left - 0.115}] $a_top [expr {$a_left + 0.115}] [expr {$inner_y + 0.07}]
        tf::rect m1 [expr {$r_left - 0.115}] $r_top [expr {$r_left + 0.115}] [expr {$inner_y + 0.07}]
    }
    tf::rect m1 [expr {$a_left - 0.115}] [expr {$inner_y - 0.07}] [expr {$r_left + 0.115}] [expr {$inner_y + 0.07}]

    set pad_a [list [expr {$a_left - 0.19}] [expr {$gate_y - 0.115}] [expr {$a_left + 0.19}] [expr {$gate_y + 0.115}]]
    set pad_r [list [expr {$r_right - 0.19}] [expr {$gate_y - 0.115}] [expr {$r_right + 0.19}] [expr {$gate_y + 0.115}]]
    set out [list [expr {$a_right - 0.115}] [expr {$gate_y - 0.07}] [expr {$a_right + 0.115}] [expr {$gate_y + 0.07}]]
    return [dict create width $width height $height nwell_y [expr {$pdiff_bottom - 0.31}] \
                a_pad $pad_a rst_pad $pad_r out_strap $out]
}

# a whole reset stage cell: column, rails, ports, saved
# the reset port is rst_n for nand and rst for nor.
proc tf::reset_cell {kind name widths l} {
    set reset [expr {$kind eq "nand" ? "rst_n" : "rst"}]
    tf::new_cell $name
    set column [tf::reset_column $kind $name $widths $l 0.0]
    set width [dict get $column width]
    set height [dict get $column height]
    tf::stage_rails $width $height [dict get $column nwell_y]

    tf::pin a m1 {*}[dict get $column a_pad] 1
    tf::pin $reset m1 {*}[dict get $column rst_pad] 2
    tf::pin y m1 {*}[dict get $column out_strap] 3
    tf::pin VDD m1 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}] 4 power
    tf::pin VSS m1 0 -0.24 $width 0.24 5 ground
    tf::abutment $width $height
    tf::save $name
}

# a non-inverting buffer cell of two inverter columns, saved
# first and second are lists {wn wp nf}. y is labelled on the strap over the
# pfets, so that a via1 at the label's centre keeps clear of the drain join
# in the gap.
proc tf::buffer_cell {name first second l} {
    tf::new_cell $name
    lassign $first wn1 wp1 nf1
    lassign $second wn2 wp2 nf2
    set input [tf::stage_column ${name}_1 $wn1 $wp1 $l $nf1 0.0]
    set output [tf::stage_column ${name}_2 $wn2 $wp2 $l $nf2 [dict get $input width]]
    set width [expr {[dict get $input width] + [dict get $output width]}]
    set height [dict get $input height]
    tf::stage_rails $width $height [dict get $input nwell_y]

    # first output to second gate, across the gap
    set gate_y [dict get $input gate_y]
    set x1 [lindex [dict get $input out_strap] 0]
    set x2 [lindex [dict get $output in_pad] 2]
    tf::rect m1 $x1 [expr {$gate_y - 0.07}] $x2 [expr {$gate_y + 0.07}]

    lassign [dict get $output out_strap] x1 - x2 pdiff_top
    set pdiff_bottom [expr {[dict get $output gate_y] + $tf::pad_to_pdiff}]
    tf::pin a m1 {*}[dict get $input in_pad] 1
    tf::pin y m1 $x1 $pdiff_bottom $x2 $pdiff_top 2
    tf::pin VDD m1 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}] 3 power
    tf::pin VSS m1 0 -0.24 $width 0.24 4 ground
    tf::abutment $width $height
    tf::save $name
}
