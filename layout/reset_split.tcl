source [file join [file dirname [info script]] lib draw.tcl]
source [file join [file dirname [info script]] lib stage.tcl]
source [file join [file dirname [info script]] lib route.tcl]

set l [tf::param l 0.35]

# widths per finger (um) and fingers: the common input stage, the rst path
# (c, d, e), the always-on pass gate and the rst_n path (a, b)
set stages [dict create \
    in [list [tf::param split_in_wn 0.43] [tf::param split_in_wp 0.84] [tf::param split_in_nf 4]] \
    d  [list [tf::param split_d_wn 0.84] [tf::param split_d_wp 0.84] [tf::param split_d_nf 2]] \
    e  [list [tf::param split_e_wn 0.98] [tf::param split_e_wp 0.84] [tf::param split_e_nf 2]] \
    a  [list [tf::param split_a_wn 1.10] [tf::param split_a_wp 0.84] [tf::param split_a_nf 2]]]

# replica stages: c is a copy of the ring's NAND reset stage with its ring
# input tied high, b a copy of the NOR reset stage with its ring input tied
# low, each repeated in parallel columns. each path then holds one stage
# that leaves reset as the other path's reset stages do, so the splitter's
# offset follows theirs over the corners.
set replicas [dict create \
    c [list nand [tf::param split_c_cols 2] [dict create \
        nr [tf::param split_c_nr 1.07] na [tf::param split_c_na 1.07] \
        pr [tf::param split_c_pr 0.84] pa [tf::param split_c_pa 0.42]]] \
    b [list nor [tf::param split_b_cols 4] [dict create \
        pr [tf::param split_b_pr 1.10] pa [tf::param split_b_pa 1.05] \
        nr [tf::param split_b_nr 0.42] na [tf::param split_b_na 0.42]]]]
set pass_wn [tf::param split_pass_wn 1.13]
set pass_nn [tf::param split_pass_nn 2]
set pass_wp [tf::param split_pass_wp 1.38]
set pass_np [tf::param split_pass_np 1]

set height $tf::row_height
set ntop   $tf::row_ndiff_top
set yg     [expr {$ntop + $tf::ndiff_to_pad}]
set pbot   [expr {$yg + $tf::pad_to_pdiff}]
set pdiff_bottom [expr {$yg + $tf::pad_to_pdiff}]
# pass-gate tracks in the gap: rt low, rb high
set y_lo   2.01
set y_hi   2.31

# an inverter column drawn as its mirror image, input pad on the right
proc mirrored_column {prefix wn wp l nf x0} {
    lassign [tf::finger_x $l $nf] cx
    set width [tf::row_width [expr {2 * ([lindex $cx end] + 0.145 + $tf::diffusion_margin)}]]
    set axis [expr {2 * $x0 + $width}]
    set tf::mirror_x $axis
    set g [tf::stage_column $prefix $wn $wp $l $nf $x0]
    set tf::mirror_x ""
    foreach key {in_pad out_strap} {
        lassign [dict get $g $key] x1 y1 x2 y2
        dict set g $key [list [expr {$axis - $x2}] $y1 [expr {$axis - $x1}] $y2]
    }
    dict set g x_centre [expr {$axis - [dict get $g x_centre]}]
    return $g
}

# centre x of a box
proc box_x {box} {
    return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
}

# inverter column with its gate contact above the pfet, so that the output
# can leave through the gap on both sides
proc top_gate_column {prefix wn wp l nf x0} {
    global height ntop yg pbot
    lassign [tf::finger_x $l $nf] cx gx
    set width [tf::row_width [expr {2 * ([lindex $cx end] + 0.145 + $tf::diffusion_margin)}]]
    set xc [expr {$x0 + $width / 2.0}]
    set nbot [expr {$ntop - $wn}]
    set ptop [expr {$pbot + $wp}]
    set yc [expr {$ptop + 0.32}]
    if {$nbot < $tf::ndiff_floor} {
        error "reset_split: $prefix nfet of $wn um does not fit under the row's ndiff top at $ntop um"
    }
    if {$yc + 0.115 + 0.14 > $height - $tf::rail_w / 2.0} {
        error "reset_split: $prefix pfet of $wp um leaves no room for its gate pad under VDD"
    }
    tf::mos nfet ${prefix}_n $wn $l $xc [expr {$nbot + $wn / 2.0}] 0 0 $nf
    tf::mos pfet ${prefix}_p $wp $l $xc [expr {$pbot + $wp / 2.0}] 0 0 $nf

    # gates through the gap and up to a bar over the pfet
    foreach g $gx {
        set x [expr {$xc + $g}]
        tf::rect poly [expr {$x - $l / 2.0}] [expr {$ntop + 0.13}] [expr {$x + $l / 2.0}] [expr {$pbot - 0.13}]
        tf::rect poly [expr {$x - $l / 2.0}] $ptop [expr {$x + $l / 2.0}] [expr {$yc + 0.135}]
    }
    tf::rect poly [expr {$xc + [lindex $gx 0] - $l / 2.0}] [expr {$yc - 0.135}] \
        [expr {$xc + [lindex $gx end] + $l / 2.0}] [expr {$yc + 0.135}]
    set xpad [expr {$xc + [lindex $cx 1]}]
    tf::gate_pad $xpad $yc

    # sources to the rails, drains strapped and joined in the gap
    set drains {}
    set i 0
    foreach c $cx {
        set x [expr {$xc + $c}]
        if {$i % 2 == 0} {
            tf::rect m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] $ntop
            tf::rect m1 [expr {$x - 0.115}] $pbot [expr {$x + 0.115}] $height
        } else {
            tf::rect m1 [expr {$x - 0.115}] $nbot [expr {$x + 0.115}] $ptop
            lappend drains $x
        }
        incr i
    }
    tf::rect m1 [expr {[lindex $drains 0] - 0.115}] [expr {$yg - 0.07}] \
        [expr {[lindex $drains end] + 0.115}] [expr {$yg + 0.07}]
    set pad [list [expr {$xpad - 0.19}] [expr {$yc - 0.115}] [expr {$xpad + 0.19}] [expr {$yc + 0.115}]]
    return [dict create width $width drains $drains in_pad $pad nwell_y [expr {$pbot - 0.31}]]
}

# one device of the always-on pass gate in a column of its own, its gate
# tied through poly to the far rail (an nfet to VDD, a pfet to VSS)
# contact 0 is rb and reaches the y_hi track, contact 1 is rt and reaches
# y_lo; with two fingers the outer contacts are joined beyond the device.
proc pass_column {kind prefix w l nf x0} {
    global height ntop pbot y_lo y_hi
    if {$nf ni {1 2}} {
        error "reset_split: the pass gate's $kind device takes 1 or 2 fingers, not $nf"
    }
    lassign [tf::finger_x $l $nf] cx gx
    set width [tf::row_width [expr {2 * ([lindex $cx end] + 0.145 + $tf::diffusion_margin)}]]
    set xc [expr {$x0 + $width / 2.0}]
    set rail_clear [expr {$tf::rail_w / 2.0 + 0.14}]
    if {$kind eq "n"} {
        set bot [expr {$ntop - $w}]
        set top $ntop
        if {$bot < $tf::ndiff_floor} {
            error "reset_split: pass nfet of $w um does not fit under the row's ndiff top at $ntop um"
        }
        tf::mos nfet ${prefix} $w $l $xc [expr {$bot + $w / 2.0}] 0 0 $nf
        # tie contact high in the empty pfet half, into the VDD rail in li
        set ytie [expr {$height - 0.17 - 0.19 - 0.085 - 0.10}]
        set ends [list $top [expr {$ytie + 0.135}]]
        set reach [dict create 0 [expr {$y_hi + 0.07}] 1 [expr {$y_lo + 0.07}]]
        set ymid [expr {$bot - 0.21}]
        if {$nf == 2 && $ymid - 0.07 < $rail_clear} {
            error "reset_split: pass nfet of $w um leaves no room to join its outer contacts under it"
        }
    } else {
        set bot $pbot
        set top [expr {$pbot + $w}]
        if {$top + 0.27 + 0.17 > $height} {
            error "reset_split: pass pfet of $w um does not fit under VDD"
        }
        tf::mos pfet ${prefix} $w $l $xc [expr {$bot + $w / 2.0}] 0 0 $nf
        # tie contact low in the empty nfet half, into the VSS rail in li
        set ytie [expr {0.17 + 0.19 + 0.085 + 0.10}]
        set ends [list [expr {$ytie - 0.135}] $bot]
        set reach [dict create 0 [expr {$y_hi - 0.07}] 1 [expr {$y_lo - 0.07}]]
        set ymid [expr {$top + 0.21}]
        if {$nf == 2 && $ymid + 0.07 > $height - $rail_clear} {
            error "reset_split: pass pfet of $w um leaves no room to join its outer contacts over it"
        }
    }

    # gates to the tie contact
    foreach g $gx {
        set x [expr {$xc + $g}]
        tf::rect poly [expr {$x - $l / 2.0}] [lindex $ends 0] [expr {$x + $l / 2.0}] [lindex $ends 1]
    }
    tf::rect poly [expr {$xc + [lindex $gx 0] - $l / 2.0}] [expr {$ytie - 0.135}] \
        [expr {$xc + [lindex $gx end] + $l / 2.0}] [expr {$ytie + 0.135}]
    tf::rect poly [expr {$xc - 0.165}] [expr {$ytie - 0.135}] [expr {$xc + 0.165}] [expr {$ytie + 0.135}]
    tf::rect pc [expr {$xc - 0.085}] [expr {$ytie - 0.085}] [expr {$xc + 0.085}] [expr {$ytie + 0.085}]
    tf::rect li [expr {$xc - 0.165}] [expr {$ytie - 0.085}] [expr {$xc + 0.165}] [expr {$ytie + 0.085}]
    if {$kind eq "n"} {
        tf::rect li [expr {$xc - 0.085}] $ytie [expr {$xc + 0.085}] $height
    } else {
        tf::rect li [expr {$xc - 0.085}] 0 [expr {$xc + 0.085}] $ytie
    }

    # contact straps: 0 and 1 into the gap, 2 joined to 0 beyond the device
    set xs {}
    foreach c $cx { lappend xs [expr {$xc + $c}] }
    foreach i {0 1} {
        set x [lindex $xs $i]
        set y [dict get $reach $i]
        tf::rect m1 [expr {$x - 0.115}] [expr {min($bot, $y)}] [expr {$x + 0.115}] [expr {max($top, $y)}]
    }
    if {$nf == 2} {
        set x0c [lindex $xs 0]
        set x2c [lindex $xs 2]
        tf::rect m1 [expr {$x2c - 0.115}] [expr {min($bot, $ymid - 0.07)}] [expr {$x2c + 0.115}] [expr {max($top, $ymid + 0.07)}]
        tf::rect m1 [expr {$x0c - 0.115}] [expr {min($bot, $ymid - 0.07)}] [expr {$x0c + 0.115}] [expr {max($top, $ymid + 0.07)}]
        tf::rect m1 [expr {$x0c - 0.115}] [expr {$ymid - 0.07}] [expr {$x2c + 0.115}] [expr {$ymid + 0.07}]
    }
    return [dict create width $width rb [lindex $xs 0] rt [lindex $xs 1]]
}

# a reset-stage column with its ring input a tied to the rail that holds
# the stage out of reset, drawn as its mirror image when asked (reset input
# on the left). the tie joins a's pad to the rail contact beside it.
proc replica_column {kind prefix widths l x0 mirror} {
    global yg pdiff_bottom
    set pitch [expr {$l + 0.29}]
    set width [expr {2 * [tf::row_width [expr {2 * ($pitch / 2.0 + 0.145 + $tf::diffusion_margin)}]]}]
    set axis [expr {2 * $x0 + $width}]
    if {$mirror} {
        set tf::mirror_x $axis
    }
    set g [tf::reset_column $kind $prefix $widths $l $x0]
    set x_a [box_x [dict get $g a_pad]]
    if {$kind eq "nand"} {
        tf::rect m1 [expr {$x_a - 0.115}] $yg [expr {$x_a + 0.115}] $pdiff_bottom
    } else {
        tf::rect m1 [expr {$x_a - 0.115}] $tf::row_ndiff_top [expr {$x_a + 0.115}] $yg
    }
    set tf::mirror_x ""
    if {[dict get $g width] != $width} {
        error "reset_split: $prefix is [dict get $g width] um wide, not $width"
    }
    set result [dict create width $width]
    foreach {key from} {in_pad rst_pad out_strap out_strap a_pad a_pad} {
        lassign [dict get $g $from] x1 y1 x2 y2
        if {$mirror} {
            lassign [list [expr {$axis - $x2}] [expr {$axis - $x1}]] x1 x2
        }
        dict set result $key [list $x1 $y1 $x2 $y2]
    }
    return $result
}

# the parallel columns of a replica stage, placed rightwards from x
proc replica_columns {stage mirror} {
    global replicas l x
    lassign [dict get $replicas $stage] kind count widths
    set columns {}
    for {set k 1} {$k <= $count} {incr k} {
        set column [replica_column $kind reset_split_$stage$k $widths $l $x $mirror]
        lappend columns $column
        set x [expr {$x + [dict get $column width]}]
    }
    return $columns
}

tf::new_cell reset_split

# rst path, leftwards from the input stage
set x 0.0
set cols [dict create]
foreach stage {e d} {
    lassign [dict get $stages $stage] wn wp nf
    dict set cols $stage [mirrored_column reset_split_$stage $wn $wp $l $nf $x]
    set x [expr {$x + [dict get $cols $stage width]}]
}
set c_columns [replica_columns c 0]
dict set cols c [lindex $c_columns end]
lassign [dict get $stages in] wn wp nf
set input [top_gate_column reset_split_in $wn $wp $l $nf $x]
set x [expr {$x + [dict get $input width]}]
set pass_n [pass_column n reset_split_pass_n $pass_wn $l $pass_nn $x]
set x [expr {$x + [dict get $pass_n width]}]
set pass_p [pass_column p reset_split_pass_p $pass_wp $l $pass_np $x]
set x [expr {$x + [dict get $pass_p width]}]
lassign [dict get $stages a] wn wp nf
dict set cols a [tf::stage_column reset_split_a $wn $wp $l $nf $x]
set x [expr {$x + [dict get $cols a width]}]
set b_columns [replica_columns b 1]
dict set cols b [lindex $b_columns 0]
set width $x
tf::stage_rails $width $height [dict get $input nwell_y]

# rb: from the input stage's drains to c's pad on the left and the pass
# gate on the right, through the gap
set x_left [box_x [dict get $cols c in_pad]]
tf::rect m1 $x_left [expr {$yg - 0.07}] [expr {[dict get $pass_n rb] + 0.115}] [expr {$yg + 0.07}]

# pass gate: rb on the high track, rt on the low one, rt on to a's pad
tf::rect m1 [expr {[dict get $pass_n rb] - 0.115}] [expr {$y_hi - 0.07}] [expr {[dict get $pass_p rb] + 0.115}] [expr {$y_hi + 0.07}]
tf::rect m1 [expr {[dict get $pass_n rt] - 0.115}] [expr {$y_lo - 0.07}] [expr {[dict get $pass_p rt] + 0.115}] [expr {$y_lo + 0.07}]
tf::rect m1 [expr {[dict get $pass_p rt] - 0.115}] [expr {$yg - 0.07}] [box_x [dict get $cols a in_pad]] [expr {$yg + 0.07}]

# replica columns in parallel on met2
# c's outputs join low over the nfets and run on to d's pad, c's inputs
# join in the gap. b's inputs join high over the pfets and its outputs low,
# so that the port's drop from the gap meets neither.
set y_low  [expr {$tf::row_ndiff_top - 0.40}]
set y_high [expr {$pdiff_bottom + 0.50}]
proc met2_join {columns key y_via y_join {xs {}}} {
    foreach column $columns {
        set x [box_x [dict get $column $key]]
        tf::via1 $x $y_via
        if {$y_via != $y_join} {
            tf::wire m2 $x $y_via $x $y_join
        }
        lappend xs $x
    }
    tf::wire m2 [tcl::mathfunc::min {*}$xs] $y_join [tcl::mathfunc::max {*}$xs] $y_join
}
set x_d [box_x [dict get $cols d in_pad]]
tf::via1 $x_d $yg
tf::wire m2 $x_d $yg $x_d $y_low
met2_join $c_columns out_strap $y_low $y_low [list $x_d]
if {[llength $c_columns] > 1} {
    met2_join $c_columns in_pad $yg $yg
}
if {[llength $b_columns] > 1} {
    met2_join $b_columns in_pad $yg $y_high
    met2_join $b_columns out_strap $y_low $y_low
}

# inverter to inverter: d to e leftwards, a to b rightwards
foreach {from to} {d e a b} {
    set x1 [box_x [dict get $cols $from out_strap]]
    set x2 [box_x [dict get $cols $to in_pad]]
    tf::rect m1 [expr {min($x1, $x2)}] [expr {$yg - 0.07}] [expr {max($x1, $x2)}] [expr {$yg + 0.07}]
}

# output pads on the last drains, in the gap
foreach {stage name} {e rst b rst_n} {
    set xo [box_x [dict get $cols $stage out_strap]]
    set pad_$name [list [expr {$xo - 0.19}] [expr {$yg - 0.115}] [expr {$xo + 0.19}] [expr {$yg + 0.115}]]
    tf::rect m1 {*}[set pad_$name]
}

# ports
tf::pin rst_in m1 {*}[dict get $input in_pad] 1
tf::pin rst m1 {*}$pad_rst 2
tf::pin rst_n m1 {*}$pad_rst_n 3
tf::pin VDD m1 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}] 4 power
tf::pin VSS m1 0 -0.24 $width 0.24 5 ground
tf::abutment $width $height
tf::save reset_split
quit -noprompt
