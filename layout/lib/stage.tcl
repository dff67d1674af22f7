# Row-stage geometry shared by the ring cells: VSS rail at y = 0, VDD rail at
# y = height, nfets in the lower half, pfets in the n-well of the upper half,
# gates in poly across the gap between them. All figures in um.

namespace eval tf {
    variable row_height 2.72   ;# rail to rail, the pitch of every ring row
    variable ndiff_bot  0.50   ;# 0.27 um past the p+ tap stripe
    variable gap_n      0.36   ;# ndiff top to the gate-pad centre
    variable gap_p      0.34   ;# gate-pad centre to pdiff bottom
    variable col_margin 0.225  ;# diffusion edge to the cell edge (half of 0.45)
}

# A generator parameter: TF_<NAME> in the environment, else the default.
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

# Contact x offsets (from the device centre) of an nf-finger device, and of
# its gates: the kit's generator puts contacts on a pitch of l + 0.29 um.
proc tf::finger_x {l nf} {
    set pitch [expr {$l + 0.29}]
    set cx {}
    for {set i 0} {$i <= $nf} {incr i} { lappend cx [expr {($i - $nf / 2.0) * $pitch}] }
    set gx {}
    for {set i 0} {$i < $nf} {incr i} { lappend gx [expr {($i + 0.5 - $nf / 2.0) * $pitch}] }
    return [list $cx $gx]
}

# One inverter column at x0: nfet wn, pfet wp, gate length l, nf fingers.
# Even contacts are sources (to the rails), odd ones drains (one met1 strap).
# Returns a dict: width, height, nwell_y, in_pad and out_strap boxes.
proc tf::stage_column {prefix wn wp l nf x0 {ndiff_bot ""} {height ""}} {
    if {$ndiff_bot eq ""} { set ndiff_bot $tf::ndiff_bot }
    lassign [tf::finger_x $l $nf] cx gx
    set half_diff [expr {[lindex $cx end] + 0.145}]
    set width [expr {2 * ($half_diff + $tf::col_margin)}]
    set xc [expr {$x0 + $width / 2.0}]

    set yn [expr {$ndiff_bot + $wn / 2.0}]
    set ntop [expr {$ndiff_bot + $wn}]
    set yg [expr {$ntop + $tf::gap_n}]
    set pbot [expr {$yg + $tf::gap_p}]
    set yp [expr {$pbot + $wp / 2.0}]
    set ptop [expr {$pbot + $wp}]
    # height: pdiff top, 0.27 to the n+ tap stripe (0.34 high) under VDD
    set need [expr {$ptop + 0.27 + 0.17}]
    if {$height eq ""} {
        set height $tf::row_height
        if {$need > $height} { set height [expr {ceil($need / 0.34) * 0.34}] }
    } elseif {$need > $height} {
        error "tf::stage_column: $prefix needs a height of $need um, given $height"
    }

    tf::mos nfet ${prefix}_n $wn $l $xc $yn 0 0 $nf
    tf::mos pfet ${prefix}_p $wp $l $xc $yp 0 0 $nf

    # gates: poly from each nfet finger's end-cap up to the pfet's, and a bar
    # in the gap to the input pad above the first source
    foreach g $gx {
        tf::rect poly [expr {$xc + $g - $l / 2.0}] [expr {$ntop + 0.13}] [expr {$xc + $g + $l / 2.0}] [expr {$pbot - 0.13}]
    }
    set xpad [expr {$xc + [lindex $cx 0]}]
    tf::rect poly [expr {$xpad - 0.165}] [expr {$yg - 0.135}] [expr {$xc + [lindex $gx end] + $l / 2.0}] [expr {$yg + 0.135}]
    tf::gate_pad $xpad $yg

    # sources to the rails, drains joined by one strap across the gap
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
    # more than one drain: join them in met1 in the gap's middle
    if {$dmax > $dmin} {
        tf::rect m1 [expr {$dmin - 0.115}] [expr {$yg - 0.07}] [expr {$dmax + 0.115}] [expr {$yg + 0.07}]
    }
    set out [list [expr {$dmin - 0.115}] $ndiff_bot [expr {$dmin + 0.115}] $ptop]
    set pad [list [expr {$xpad - 0.19}] [expr {$yg - 0.115}] [expr {$xpad + 0.19}] [expr {$yg + 0.115}]]
    # the n-well's lower edge where the kit's pfet cell puts it, 0.31 below
    # the pdiff, so that wells of several columns meet with no notch
    set nwell_y [expr {$pbot - 0.31}]
    return [dict create width $width height $height nwell_y $nwell_y in_pad $pad out_strap $out xc $xc yg $yg]
}

# A gate input pad: poly contact, li, mcon and met1, centred at (x, y).
# li and met1 run along x (li encloses the cut by 0.08 in x), so that the
# pad keeps its spacing to the S/D li and met1 above and below it; met1 is
# 0.38 x 0.23 um for the minimum area.
proc tf::gate_pad {x y} {
    tf::rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    tf::rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    tf::rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    tf::rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    tf::rect m1 [expr {$x - 0.19}] [expr {$y - 0.115}] [expr {$x + 0.19}] [expr {$y + 0.115}]
}

# Rails, taps and n-well across a stage of the given width.
proc tf::stage_rails {width height nwell_y} {
    # the n-well runs 0.18 past both cell edges, so the n+ tap under VDD keeps
    # its enclosure in a lone cell; abutted cells merge their wells
    tf::rect nwell -0.18 $nwell_y [expr {$width + 0.18}] [expr {$height + 0.17 + 0.18}]
    tf::rail ptap 0 $width 0
    tf::rail ntap 0 $width $height
}
