namespace eval tf {
    variable row_height 2.72   ;# rail to rail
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
    # 0.27 from pdiff to the 0.34 um n+ tap stripe under VDD
    set need [expr {$ptop + 0.27 + 0.17}]
    if {$height eq ""} {
        set height $tf::row_height
        if {$need > $height} { set height [expr {ceil($need / 0.34) * 0.34}] }
    } elseif {$need > $height} {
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

# stage rails, taps and n-well
proc tf::stage_rails {width height nwell_y} {
    # the n-well is extended 0.18 past both cell edges so that the n+ tap keeps
    # its enclosure in a lone cell. abutted cells merge their wells.
    tf::rect nwell -0.18 $nwell_y [expr {$width + 0.18}] [expr {$height + 0.17 + 0.18}]
    tf::rail ptap 0 $width 0
    tf::rail ntap 0 $width $height
}
