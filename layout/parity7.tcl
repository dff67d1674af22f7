source [file join [file dirname [info script]] lib draw.tcl]
source [file join [file dirname [info script]] lib stage.tcl]

# Each parity7_xor2 is one six-finger nfet and one six-finger pfet. Left to
# right, as drawn unmirrored, the contacts c0..c6 and gates g1..g6 are
#   y | x | rail | a | an | bn, b | x | b, bn | ap | an | rail | b | bn
# where "bn, b" is a gate split between the nfet and the pfet. Split gates
# are contacted below the nfets and above the pfets, b runs round both ends
# in poly, and the gap between the devices keeps one li row for an.

set l  [tf::param l 0.35]
set wn [tf::param parity_wn 0.42]
set wp [tf::param parity_wp 0.42]

set pitch  [expr {$l + 0.29}]
set height $tf::row_height
set ntop   $tf::row_ndiff_top
set nbot   [expr {$ntop - $wn}]
set pbot   [expr {$ntop + $tf::ndiff_to_pad + $tf::pad_to_pdiff}]
set ptop   [expr {$pbot + $wp}]
set half_l [expr {$l / 2.0}]

# li rows (centres): one in the gap, three under the nfets, three over the
# pfets. A poly contact keeps 0.19 from ndiff and 0.235 from pdiff and the
# p+ tap (psdm), so the lowest and the highest row carry li only.
set row_gap [expr {($ntop + $pbot) / 2.0}]
set row_b1  [expr {$nbot - 0.275}]
set row_b2  [expr {$row_b1 - 0.34}]
set row_b3  [expr {$row_b2 - 0.34}]
set row_t1  [expr {$ptop + 0.32}]
set row_t2  [expr {$row_t1 + 0.34}]
set row_t3  [expr {$row_t2 + 0.34}]
# the top poly loop clears the row_t2 contacts by 0.21
set loop_top [expr {$row_t2 + 0.135 + 0.21 + 0.15}]
# an mcon on a strap under the row_t3 lane, 0.14 clear of the VDD rail
set mcon_top [expr {$height - $tf::rail_w / 2.0 - 0.14 - 0.06 - 0.085}]

if {$row_b3 - 0.085 < $tf::tap_h / 2.0 - 0.04 + 0.17 || $row_b2 - 0.085 < $tf::tap_h / 2.0 + 0.235} {
    error "parity7: an nfet of $wn um leaves no room for three li rows under it"
}
if {$loop_top > $height - $tf::tap_h / 2.0 - 0.075 || $row_t3 + 0.085 > $height - $tf::tap_h / 2.0 + 0.04 - 0.17} {
    error "parity7: a pfet of $wp um leaves no room for the rows and the poly loop over it"
}
if {$row_gap - 0.085 < $ntop + 0.19 || $row_gap + 0.085 > $pbot - 0.235} {
    error "parity7: the gap between the devices is too small for a poly contact row"
}

# licon on poly, with li. li_dir x or y is the side of li's 0.08 overlap.
proc poly_contact {x y {li_dir x}} {
    tf::rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    tf::rect poly [expr {$x - 0.135}] [expr {$y - 0.135}] [expr {$x + 0.135}] [expr {$y + 0.135}]
    if {$li_dir eq "x"} {
        tf::rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        tf::rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
}

# mcon from li to met1
proc mcon {x y} {
    tf::rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    tf::rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# vertical strip of li or met1, 0.17 or 0.23 wide
proc vwire {layer x y1 y2} {
    set h [expr {$layer eq "li" ? 0.085 : 0.115}]
    tf::rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# horizontal li row from x1 to x2, both ends included
proc hrow {y x1 x2} {
    tf::rect li [expr {min($x1, $x2)}] [expr {$y - 0.085}] [expr {max($x1, $x2)}] [expr {$y + 0.085}]
}

# one xor2 whose first contact is at x0. mirror puts c0 on the right.
# options: a port|bottom|top, b port|gap|none, y {gap top bottom}.
# returns the painted x of c0, g2, g6 and of the pads, and the pad boxes.
proc xor_strip {name x0 mirror options} {
    global l wn wp pitch height ntop nbot pbot ptop half_l
    global row_gap row_b1 row_b2 row_b3 row_t1 row_t2 row_t3 loop_top mcon_top

    set left [expr {$x0 - 0.145}]
    set right [expr {$x0 + 6 * $pitch + 0.145}]
    set tf::mirror_x [expr {$mirror ? $left + $right : ""}]
    for {set i 0} {$i <= 6} {incr i} {
        set c($i) [expr {$x0 + $i * $pitch}]
    }
    for {set i 1} {$i <= 6} {incr i} {
        set g($i) [expr {$x0 + ($i - 0.5) * $pitch}]
    }

    tf::mos nfet ${name}_n $wn $l $c(3) [expr {$nbot + $wn / 2.0}] 0 0 6
    tf::mos pfet ${name}_p $wp $l $c(3) [expr {$pbot + $wp / 2.0}] 0 0 6

    # rails at c1 and c5, outputs through the gap
    foreach i {1 5} {
        vwire m1 $c($i) 0 $ntop
        vwire m1 $c($i) $pbot $height
    }
    foreach i {0 2 3 4 6} {
        vwire m1 $c($i) $nbot $ptop
    }

    # straight gates: x, a, an, b
    foreach i {1 2 5 6} {
        tf::rect poly [expr {$g($i) - $half_l}] [expr {$ntop + 0.13}] [expr {$g($i) + $half_l}] [expr {$pbot - 0.13}]
    }

    # an: c2 to g5 in the gap
    mcon $c(2) $row_gap
    poly_contact $g(5) $row_gap
    hrow $row_gap $c(2) $g(5)

    # x: c3 to g1 over the pfets
    set pad_t1 [expr {$row_t1 + 0.135}]
    tf::rect poly [expr {$g(1) - $half_l}] [expr {$ptop + 0.13}] [expr {$g(1) + $half_l}] $pad_t1
    poly_contact $g(1) $row_t1
    vwire li $c(3) [expr {$ptop + 0.02}] [expr {$row_t1 + 0.085}]
    hrow $row_t1 $g(1) $c(3)

    # bn: c6 to g3 under the nfets and to g4 over the pfets
    tf::rect poly [expr {$g(3) - $half_l}] [expr {$row_b1 - 0.135}] [expr {$g(3) + $half_l}] [expr {$nbot - 0.13}]
    poly_contact $g(3) $row_b1
    vwire li $c(6) [expr {$nbot - 0.02}] [expr {$row_b1 - 0.085}]
    hrow $row_b1 $g(3) $c(6)
    tf::rect poly [expr {$g(4) - $half_l}] [expr {$ptop + 0.13}] [expr {$g(4) + $half_l}] [expr {$row_t2 + 0.135}]
    poly_contact $g(4) $row_t2
    vwire li $c(6) [expr {$ptop + 0.02}] [expr {$row_t2 + 0.085}]
    hrow $row_t2 $g(4) $c(6)

    # b: loops in poly from g6 to g4 under the nfets and to g3 over the pfets
    set loop_b [expr {$row_b2 - 0.075}]
    foreach i {4 6} {
        tf::rect poly [expr {$g($i) - $half_l}] $loop_b [expr {$g($i) + $half_l}] [expr {$nbot - 0.13}]
    }
    tf::rect poly [expr {$g(4) - $half_l}] $loop_b [expr {$g(6) + $half_l}] [expr {$loop_b + 0.15}]
    foreach i {3 6} {
        tf::rect poly [expr {$g($i) - $half_l}] [expr {$ptop + 0.13}] [expr {$g($i) + $half_l}] $loop_top
    }
    tf::rect poly [expr {$g(3) - $half_l}] [expr {$loop_top - 0.15}] [expr {$g(6) + $half_l}] $loop_top

    set result [dict create]
    set pads [dict create]

    # a: under the nfets at xa, 0.14 clear of the rail strap at c1
    set xa [expr {$g(2) + 0.08}]
    switch [dict get $options a] {
        port - bottom {
            tf::rect poly [expr {$g(2) - $half_l}] [expr {$row_b2 - 0.135}] [expr {$g(2) + $half_l}] [expr {$nbot - 0.13}]
            tf::rect poly [expr {$xa - 0.165}] [expr {$row_b2 - 0.135}] [expr {$xa + 0.165}] [expr {$row_b2 + 0.135}]
            poly_contact $xa $row_b2
            if {[dict get $options a] eq "port"} {
                mcon $xa $row_b2
                set box [list [expr {$xa - 0.145}] [expr {$row_b2 - 0.115}] [expr {$xa + 0.235}] [expr {$row_b2 + 0.115}]]
                tf::rect m1 {*}$box
                dict set pads a [tf::mbox {*}$box]
            } else {
                vwire li $xa [expr {$row_b3 - 0.085}] $row_b2
            }
        }
        top {
            tf::rect poly [expr {$g(2) - $half_l}] [expr {$ptop + 0.13}] [expr {$g(2) + $half_l}] [expr {$row_t2 + 0.135}]
            poly_contact $g(2) $row_t2
            vwire li $g(2) $row_t2 [expr {$row_t3 + 0.085}]
        }
    }

    # b: a pad on the lower loop at c4, or a contact on g6 in the gap
    switch [dict get $options b] {
        port {
            tf::gate_pad $c(4) $row_b2
            dict set pads b [tf::mbox [expr {$c(4) - 0.19}] [expr {$row_b2 - 0.115}] [expr {$c(4) + 0.19}] [expr {$row_b2 + 0.115}]]
        }
        gap {
            poly_contact $g(6) $row_gap
        }
    }

    # y: out through the gap, up to the row_t3 lane, or down to the row_b3 lane
    foreach way [dict get $options y] {
        switch $way {
            gap {
                mcon $c(0) $row_gap
            }
            top {
                vwire m1 $c(0) $ptop [expr {$mcon_top + 0.145}]
                mcon $c(0) $mcon_top
                vwire li $c(0) [expr {$mcon_top - 0.085}] [expr {$row_t3 + 0.085}]
            }
            bottom {
                vwire li $c(0) [expr {$nbot - 0.02}] [expr {$row_b3 - 0.085}]
            }
        }
    }

    dict set result c0 [tf::mx $c(0)]
    dict set result g2 [tf::mx $g(2)]
    dict set result g6 [tf::mx $g(6)]
    dict set result xa [tf::mx $xa]
    dict set result y [tf::mbox [expr {$c(0) - 0.115}] $nbot [expr {$c(0) + 0.115}] $ptop]
    dict set result pads $pads
    set tf::mirror_x ""
    return $result
}

# strips in a row, 0.27 of diffusion between them
set margin $tf::diffusion_margin
set step [expr {6 * $pitch + 0.29 + 0.27}]
set first [expr {$margin + 0.145}]
set width [tf::row_width [expr {2 * $margin + 5 * $step + 6 * $pitch + 0.29}]]

tf::new_cell parity7

# x1 c1 c2 -> p12, mirrored so that p12 leaves on the right
set x1 [xor_strip parity7_x1 $first 1 {a port b port y bottom}]
# x4 p12 p34 -> p14: p12 from below, p34 through the gap, p14 over the top
set x4 [xor_strip parity7_x4 [expr {$first + $step}] 0 {a bottom b gap y top}]
# x2 c3 c4 -> p34
set x2 [xor_strip parity7_x2 [expr {$first + 2 * $step}] 0 {a port b port y gap}]
# x6 p14 p57 -> p
set x6 [xor_strip parity7_x6 [expr {$first + 3 * $step}] 0 {a top b gap y {}}]
# x5 p56 c7 -> p57
set x5 [xor_strip parity7_x5 [expr {$first + 4 * $step}] 0 {a top b port y gap}]
# x3 c5 c6 -> p56
set x3 [xor_strip parity7_x3 [expr {$first + 5 * $step}] 0 {a port b port y top}]

tf::stage_rails $width $height [expr {$pbot - 0.31}]

# p12 along row_b3, p34 and p57 in the gap, p14 and p56 along row_t3
hrow $row_b3 [dict get $x1 c0] [dict get $x4 xa]
hrow $row_gap [dict get $x4 g6] [dict get $x2 c0]
hrow $row_gap [dict get $x6 g6] [dict get $x5 c0]
hrow $row_t3 [dict get $x4 c0] [dict get $x6 g2]
hrow $row_t3 [dict get $x5 g2] [dict get $x3 c0]

# ports
set index 1
foreach {strip input} {x1 a x1 b x2 a x2 b x3 a x3 b x5 b} {
    set box [dict get [set $strip] pads $input]
    tf::pin c$index m1 {*}$box $index
    incr index
}
tf::pin p m1 {*}[dict get $x6 y] 8
tf::pin VDD m1 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}] 9 power
tf::pin VSS m1 0 -0.24 $width 0.24 10 ground
tf::abutment $width $height
tf::save parity7
quit -noprompt
