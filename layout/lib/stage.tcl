namespace eval tf {
    # every cell of a stage row puts the top of its ndiff at row_ntop and the
    # bottom of its pdiff 0.70 above, so that abutted cells share one n-well
    # edge. wide devices grow towards the rails.
    variable row_height 4.32   ;# rail to rail
    variable row_ntop   1.80   ;# ndiff up to 1.30 um wide
    variable row_grid   0.36   ;# stage widths and rail contacts
    variable ndiff_bot  0.50   ;# 0.27 past the p+ tap stripe
    variable gap_n      0.36   ;# ndiff to gate-pad centre
    variable gap_p      0.34   ;# gate-pad centre to pdiff
    variable col_margin 0.225  ;# diffusion to cell edge, half of 0.45
}

# TF_<name> from the environment, else default
proc tf::param {name default} {
    if {[info exists ::env(TF_$name)]} {
        set v $::env(TF_$name)
        if {![string is double -strict $v]} {
            error "tf::param: TF_$name = '$v' is not a number"
        }
        return $v
    }
    return $default
}

# contact and gate offsets of an nf-finger device
# the kit's generator puts contacts on a pitch of l + 0.29 um.
proc tf::finger_x {l nf} {
    set pitch [expr {$l + 0.29}]
    set cx {}
    for {set i 0} {$i <= $nf} {incr i} { lappend cx [expr {($i - $nf / 2.0) * $pitch}] }
    set gx {}
    for {set i 0} {$i < $nf} {incr i} { lappend gx [expr {($i + 0.5 - $nf / 2.0) * $pitch}] }
    return [list $cx $gx]
}

# one inverter column at x0
# without ndiff_bot and height it is a row cell: ndiff top on the row's line,
# width on the row grid.
proc tf::stage_column {prefix wn wp l nf x0 {ndiff_bot ""} {height ""}} {
    lassign [tf::finger_x $l $nf] cx gx
    set half_diff [expr {[lindex $cx end] + 0.145}]
    set width [expr {2 * ($half_diff + $tf::col_margin)}]
    if {$ndiff_bot eq ""} {
        set ndiff_bot [expr {$tf::row_ntop - $wn}]
        set width [tf::row_width $width]
        if {$ndiff_bot < $tf::ndiff_bot} {
            error "tf::stage_column: $prefix nfet of $wn um does not fit under the row's ndiff top at $tf::row_ntop um"
        }
    }
    set xc [expr {$x0 + $width / 2.0}]

    set yn [expr {$ndiff_bot + $wn / 2.0}]
    set ntop [expr {$ndiff_bot + $wn}]
    set yg [expr {$ntop + $tf::gap_n}]
    set pbot [expr {$yg + $tf::gap_p}]
    set yp [expr {$pbot + $wp / 2.0}]
    set ptop [expr {$pbot + $wp}]
    # 0.27 from pdiff to the 0.34 um n+ tap stripe under VDD
    set need [expr {$ptop + 0.27 + 0.17}]
    if {$height eq ""} {
        set height $tf::row_height
    }
    if {$need > $height} {
        error "tf::stage_column: $prefix needs a height of $need um, given $height"
    }

    tf::mos nfet ${prefix}_n $wn $l $xc $yn 0 0 $nf
    tf::mos pfet ${prefix}_p $wp $l $xc $yp 0 0 $nf

    # gates and input pad
    foreach g $gx {
        tf::rect poly [expr {$xc + $g - $l / 2.0}] [expr {$ntop + 0.13}] [expr {$xc + $g + $l / 2.0}] [expr {$pbot - 0.13}]
    }
    set xpad [expr {$xc + [lindex $cx 0]}]
    tf::rect poly [expr {$xpad - 0.165}] [expr {$yg - 0.135}] [expr {$xc + [lindex $gx end] + $l / 2.0}] [expr {$yg + 0.135}]
    tf::gate_pad $xpad $yg

    # sources to rails, drains strapped
    set i 0
    set dmin {}
    set dmax {}
    foreach c $cx {
        set x [expr {$xc + $c}]
        if {$i % 2 == 0} {
            tf::rect m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] $ntop
            tf::rect m1 [expr {$x - 0.115}] $pbot [expr {$x + 0.115}] $height
        } else {
            tf::rect m1 [expr {$x - 0.115}] $ndiff_bot [expr {$x + 0.115}] $ptop
            if {$dmin eq ""} { set dmin $x }
            set dmax $x
        }
        incr i
    }
    # join the drains in met1
    if {$dmax > $dmin} {
        tf::rect m1 [expr {$dmin - 0.115}] [expr {$yg - 0.07}] [expr {$dmax + 0.115}] [expr {$yg + 0.07}]
    }
    set out [list [expr {$dmin - 0.115}] $ndiff_bot [expr {$dmin + 0.115}] $ptop]
    set pad [list [expr {$xpad - 0.19}] [expr {$yg - 0.115}] [expr {$xpad + 0.19}] [expr {$yg + 0.115}]]
    # the n-well edge is placed 0.31 below pdiff, as in the kit's pfet cell,
    # so that the wells of adjacent columns meet with no notch.
    set nwell_y [expr {$pbot - 0.31}]
    return [dict create width $width height $height nwell_y $nwell_y in_pad $pad out_strap $out xc $xc yg $yg]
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
    set column [tf::row_width [expr {2 * ($pitch / 2.0 + 0.145 + $tf::col_margin)}]]
    set width [expr {2 * $column}]
    set height $tf::row_height
    set ntop $tf::row_ntop
    set yg [expr {$ntop + $tf::gap_n}]
    set pbot [expr {$yg + $tf::gap_p}]
    set rail_clear [expr {$tf::rail_w / 2.0 + 0.14}]

    set xa [expr {$x0 + $column / 2.0}]
    set xr [expr {$xa + $column}]
    set a0 [expr {$xa - $pitch / 2.0}]
    set a1 [expr {$xa + $pitch / 2.0}]
    set r0 [expr {$xr - $pitch / 2.0}]
    set r1 [expr {$xr + $pitch / 2.0}]

    # devices, ndiff tops and pdiff bottoms on the row's lines
    set nbot {}
    set ptop {}
    foreach {col x} [list a $xa r $xr] {
        set wn [dict get $widths n$col]
        set wp [dict get $widths p$col]
        dict set nbot $col [expr {$ntop - $wn}]
        dict set ptop $col [expr {$pbot + $wp}]
        if {[dict get $nbot $col] < $tf::ndiff_bot} {
            error "tf::reset_column: $prefix nfet $col of $wn um does not fit under the row's ndiff top at $ntop um"
        }
        if {[dict get $ptop $col] + 0.27 + 0.17 > $height} {
            error "tf::reset_column: $prefix pfet $col of $wp um does not fit under VDD in a row of $height um"
        }
        tf::mos nfet ${prefix}_n$col $wn $l $x [expr {$ntop - $wn / 2.0}]
        tf::mos pfet ${prefix}_p$col $wp $l $x [expr {$pbot + $wp / 2.0}]
        tf::rect poly [expr {$x - $l / 2.0}] [expr {$ntop + 0.13}] [expr {$x + $l / 2.0}] [expr {$pbot - 0.13}]
        foreach c [list -1 1] {
            set xc [expr {$x + $c * $pitch / 2.0}]
            tf::rect m1 [expr {$xc - 0.115}] [dict get $nbot $col] [expr {$xc + 0.115}] $ntop
            tf::rect m1 [expr {$xc - 0.115}] $pbot [expr {$xc + 0.115}] [dict get $ptop $col]
        }
    }

    # pads in the gap: a left of its gate, the reset input right of its gate
    tf::rect poly [expr {$a0 - 0.165}] [expr {$yg - 0.135}] [expr {$xa + $l / 2.0}] [expr {$yg + 0.135}]
    tf::gate_pad $a0 $yg
    tf::rect poly [expr {$xr - $l / 2.0}] [expr {$yg - 0.135}] [expr {$r1 + 0.165}] [expr {$yg + 0.135}]
    tf::gate_pad $r1 $yg

    # rails
    set top_a [dict get $ptop a]
    set top_r [dict get $ptop r]
    set bot_a [dict get $nbot a]
    set bot_r [dict get $nbot r]
    tf::rect m1 [expr {$r1 - 0.115}] 0 [expr {$r1 + 0.115}] $bot_r
    tf::rect m1 [expr {$r1 - 0.115}] $top_r [expr {$r1 + 0.115}] $height
    if {$kind eq "nand"} {
        tf::rect m1 [expr {$a0 - 0.115}] $top_a [expr {$a0 + 0.115}] $height
    } else {
        tf::rect m1 [expr {$a0 - 0.115}] 0 [expr {$a0 + 0.115}] $bot_a
    }

    # y: straight through the gap at a1, and across to r0 on the parallel side
    tf::rect m1 [expr {$a1 - 0.115}] $bot_a [expr {$a1 + 0.115}] $top_a
    if {$kind eq "nand"} {
        set ylink [expr {$pbot + min([dict get $widths pa], [dict get $widths pr]) / 2.0}]
    } else {
        set ylink [expr {$ntop - min([dict get $widths na], [dict get $widths nr]) / 2.0}]
    }
    tf::rect m1 [expr {$a1 - 0.115}] [expr {$ylink - 0.07}] [expr {$r0 + 0.115}] [expr {$ylink + 0.07}]

    # inner node of the stack, from a0 to r0 outside the devices
    if {$kind eq "nand"} {
        set ymid [expr {$bot_a - 0.21}]
        if {$ymid - 0.07 < $rail_clear} {
            error "tf::reset_column: $prefix nfet a of [dict get $widths na] um leaves no room for the inner node under it"
        }
        tf::rect m1 [expr {$a0 - 0.115}] [expr {$ymid - 0.07}] [expr {$a0 + 0.115}] $bot_a
        tf::rect m1 [expr {$r0 - 0.115}] [expr {$ymid - 0.07}] [expr {$r0 + 0.115}] $bot_r
    } else {
        set ymid [expr {$top_a + 0.21}]
        if {$ymid + 0.07 > $height - $rail_clear} {
            error "tf::reset_column: $prefix pfet a of [dict get $widths pa] um leaves no room for the inner node over it"
        }
        tf::rect m1 [expr {$a0 - 0.115}] $top_a [expr {$a0 + 0.115}] [expr {$ymid + 0.07}]
        tf::rect m1 [expr {$r0 - 0.115}] $top_r [expr {$r0 + 0.115}] [expr {$ymid + 0.07}]
    }
    tf::rect m1 [expr {$a0 - 0.115}] [expr {$ymid - 0.07}] [expr {$r0 + 0.115}] [expr {$ymid + 0.07}]

    set pad_a [list [expr {$a0 - 0.19}] [expr {$yg - 0.115}] [expr {$a0 + 0.19}] [expr {$yg + 0.115}]]
    set pad_r [list [expr {$r1 - 0.19}] [expr {$yg - 0.115}] [expr {$r1 + 0.19}] [expr {$yg + 0.115}]]
    set out [list [expr {$a1 - 0.115}] [expr {$yg - 0.07}] [expr {$a1 + 0.115}] [expr {$yg + 0.07}]]
    return [dict create width $width height $height nwell_y [expr {$pbot - 0.31}] \
                a_pad $pad_a rst_pad $pad_r out_strap $out]
}

# a whole reset stage cell: column, rails, ports, saved
# the reset port is rst_n for nand and rst for nor.
proc tf::reset_cell {kind name widths l} {
    set reset [expr {$kind eq "nand" ? "rst_n" : "rst"}]
    tf::new_cell $name
    set g [tf::reset_column $kind $name $widths $l 0.0]
    set width [dict get $g width]
    set height [dict get $g height]
    tf::stage_rails $width $height [dict get $g nwell_y]

    tf::pin a m1 {*}[dict get $g a_pad] 1
    tf::pin $reset m1 {*}[dict get $g rst_pad] 2
    tf::pin y m1 {*}[dict get $g out_strap] 3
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
    set a [tf::stage_column ${name}_1 $wn1 $wp1 $l $nf1 0.0]
    set b [tf::stage_column ${name}_2 $wn2 $wp2 $l $nf2 [dict get $a width]]
    set width [expr {[dict get $a width] + [dict get $b width]}]
    set height [dict get $a height]
    tf::stage_rails $width $height [dict get $a nwell_y]

    # first output to second gate, across the gap
    set yg [dict get $a yg]
    set x1 [lindex [dict get $a out_strap] 0]
    set x2 [lindex [dict get $b in_pad] 2]
    tf::rect m1 $x1 [expr {$yg - 0.07}] $x2 [expr {$yg + 0.07}]

    lassign [dict get $b out_strap] x1 - x2 ptop
    set pbot [expr {[dict get $b yg] + $tf::gap_p}]
    tf::pin a m1 {*}[dict get $a in_pad] 1
    tf::pin y m1 $x1 $pbot $x2 $ptop 2
    tf::pin VDD m1 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}] 3 power
    tf::pin VSS m1 0 -0.24 $width 0.24 4 ground
    tf::abutment $width $height
    tf::save $name
}
