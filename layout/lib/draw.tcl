namespace eval tf {
    # sky130 rules (um)
    variable licon   0.17   ;# licon / mcon cut
    variable via1    0.15   ;# via1 cut
    variable m1w     0.14   ;# met1 minimum width
    variable rail_w  0.48   ;# supply rail width (met1)
    variable tap_h   0.34   ;# tap stripe height under a rail
    variable mirror_y ""    ;# M paints y as M - y, "" is off
    variable mirror_x ""    ;# M paints x as M - x, "" is off
}

# x as painted
proc tf::mx {x} {
    if {$tf::mirror_x eq ""} { return $x }
    return [expr {$tf::mirror_x - $x}]
}

# y as painted
proc tf::my {y} {
    if {$tf::mirror_y eq ""} { return $y }
    return [expr {$tf::mirror_y - $y}]
}

# box as painted, ordered
proc tf::mbox {x1 y1 x2 y2} {
    set a [tf::my $y1]
    set b [tf::my $y2]
    if {$a > $b} { lassign [list $a $b] b a }
    set c [tf::mx $x1]
    set d [tf::mx $x2]
    if {$c > $d} { lassign [list $c $d] d c }
    return [list $c $a $d $b]
}

# um to internal units (5 nm)
proc tf::u {um} {
    return [expr {int(round($um / 0.005))}]
}

# paint one layer
proc tf::rect {layer x1 y1 x2 y2} {
    lassign [tf::mbox $x1 $y1 $x2 $y2] x1 y1 x2 y2
    box values [tf::u $x1] [tf::u $y1] [tf::u $x2] [tf::u $y2]
    paint $layer
}

# new empty cell
proc tf::new_cell {name} {
    drc off
    snap internal
    # an earlier .mag is deleted first, to avoid painting over an old build.
    file delete -force $name.mag
    load $name
    box values 0 0 0 0
}

# kit lvt device centred at (x, y)
# gate contacts are left off (topc and botc 0) so that the caller can wire the
# gate in poly.
proc tf::mos {kind inst w l x y {topc 0} {botc 0} {nf 1}} {
    set y [tf::my $y]
    set x [tf::mx $x]
    switch $kind {
        nfet { set dev sky130_fd_pr__nfet_01v8_lvt }
        pfet { set dev sky130_fd_pr__pfet_01v8_lvt }
        default { error "tf::mos: unknown device kind '$kind' (nfet or pfet)" }
    }
    set p [dict merge [sky130::${dev}_defaults] \
        [list w $w l $l nf $nf m 1 guard 0 full_metal 1 topc $topc botc $botc]]
    box values 0 0 0 0
    magic::gencell sky130::$dev $inst {*}$p
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    # corner placed to centre the device at (x, y)
    move to [expr {[tf::u $x] - ($x2 - $x1) / 2}] [expr {[tf::u $y] - ($y2 - $y1) / 2}]
    select clear
    return $inst
}

# via1 with met1 and met2 pads
# Magic draws via1 as 0.26 um (the 0.15 cut and its 0.055 enclosure). met1 is
# extended 0.03 in x and met2 in y for the 0.085 end enclosure.
proc tf::via1 {x y} {
    tf::rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    tf::rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    tf::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2 with met2 and met3 pads
# Magic draws via2 as 0.28 um (the 0.2 cut and 0.04 of met2). met2 is extended
# 0.045 in y for the 0.085 end enclosure, and met3 encloses by 0.065.
proc tf::via2 {x y} {
    tf::rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    tf::rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    tf::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# supply rail over its tap stripe
# with grid, the contacts sit at grid/2 + k * grid from x1, so that rows that
# share a rail put them in the same places; otherwise they are centred.
proc tf::rail {kind x1 x2 y {grid ""}} {
    set tap [expr {$tf::tap_h / 2.0}]
    set rail [expr {$tf::rail_w / 2.0}]
    switch $kind {
        ptap { set diff psd; set cont psc }
        ntap { set diff nsd; set cont nsc }
        default { error "tf::rail: unknown tap kind '$kind' (ptap or ntap)" }
    }
    # on a grid the stripe reaches 0.03 past the ends, to keep the end contacts'
    # 0.12 enclosure in a lone cell
    set over [expr {$grid eq "" ? 0.0 : 0.03}]
    tf::rect $diff [expr {$x1 - $over}] [expr {$y - $tap}] [expr {$x2 + $over}] [expr {$y + $tap}]
    tf::rect li $x1 [expr {$y - $tap + 0.04}] $x2 [expr {$y + $tap - 0.04}]
    tf::rect m1 $x1 [expr {$y - $rail}] $x2 [expr {$y + $rail}]
    if {$grid eq ""} {
        # 0.36 um pitch (mcon spacing 0.19), 0.12 inside the tap ends
        set n [expr {int(floor(($x2 - $x1 - 0.24 - 0.17) / 0.36)) + 1}]
        set pitch 0.36
        set xs [expr {($x1 + $x2) / 2.0 - ($n - 1) * 0.18}]
    } else {
        set cells [expr {($x2 - $x1) / $grid}]
        if {abs($cells - round($cells)) > 1e-6} {
            error "tf::rail: $kind from $x1 to $x2 um is not a whole number of $grid um steps"
        }
        set n [expr {int(round($cells))}]
        set pitch $grid
        set xs [expr {$x1 + $grid / 2.0}]
    }
    if {$n < 1} { error "tf::rail: $kind from $x1 to $x2 um is too short for a contact" }
    set h [expr {$tf::licon / 2.0}]
    for {set i 0} {$i < $n} {incr i} {
        set xc [expr {$xs + $i * $pitch}]
        tf::rect $cont [expr {$xc - $h}] [expr {$y - $h}] [expr {$xc + $h}] [expr {$y + $h}]
        tf::rect viali [expr {$xc - $h}] [expr {$y - $h}] [expr {$xc + $h}] [expr {$y + $h}]
    }
}

# labelled port
proc tf::pin {name layer x1 y1 x2 y2 index {use signal} {class inout}} {
    lassign [tf::mbox $x1 $y1 $x2 $y2] x1 y1 x2 y2
    box values [tf::u $x1] [tf::u $y1] [tf::u $x2] [tf::u $y2]
    label $name c $layer
    port make $index
    port use $use
    port class $class
}

# abutment box (um) and the supplies of its bottom and top rails
# the row arrayer reads both from the .mag. Magic's FIXED_BBOX is not used
# because Magic writes it to the GDS as a prBoundary shape.
proc tf::abutment {width height {bottom VSS} {top VDD}} {
    property TF_ABUTMENT [format "0 0 %.3f %.3f" $width $height]
    property TF_RAILS [list $bottom $top]
}

# write mag and GDS, report DRC
# the Makefile checks the DRC count line printed here, so its wording must
# not change.
proc tf::save {name} {
    load $name
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set n [drc list count total]
    puts "tf::save: $name: Magic full DRC errors: $n"
    if {$n > 0} {
        foreach {why boxes} [drc listall why] {
            puts "tf::save: $name: DRC: $why: [llength $boxes] at [lrange $boxes 0 3]"
        }
    }
    writeall force
    file mkdir ../gds
    gds write ../gds/$name.gds
}
