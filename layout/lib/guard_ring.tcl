namespace eval tf {
    variable ring_w    0.34   ;# ring tap, li inside it, met1 over it
    # clearance at the sides: a VDD tie of 0.41, the 0.18 of n-well round it
    # and 0.13 from that n-well to the p+ ring
    variable ring_side 0.72
    # clearance at the ends: the rows' n-wells reach 0.35 past a VDD rail
    variable ring_end  0.48
}

# contacts of a tap stripe along x or y, 0.36 um apart, centred between a and b
# each centre is snapped to the 5 nm grid first, so that no cut is rounded to
# 0.165 or 0.175 um.
proc tf::ring_contacts {axis a b across} {
    set n [expr {int(floor(($b - $a - 0.17) / 0.36)) + 1}]
    if {$n < 1} {
        return
    }
    set start [expr {($a + $b) / 2.0 - ($n - 1) * 0.18}]
    for {set i 0} {$i < $n} {incr i} {
        set c [expr {round(($start + $i * 0.36) / 0.005) * 0.005}]
        if {$axis eq "x"} {
            set box [list [expr {$c - 0.085}] [expr {$across - 0.085}] [expr {$c + 0.085}] [expr {$across + 0.085}]]
        } else {
            set box [list [expr {$across - 0.085}] [expr {$c - 0.085}] [expr {$across + 0.085}] [expr {$c + 0.085}]]
        }
        tf::rect psc {*}$box
        tf::rect viali {*}$box
    }
}

# n+ tap in the n-well at one end of a VDD rail, joined to the rail
# side is -1 for the left end at x, 1 for the right end.
proc tf::ring_tie {x y side lo hi} {
    set far [expr {$x + $side * 0.41}]
    set cut [expr {$x + $side * 0.205}]
    tf::rect nsd $far [expr {$y - 0.17}] $x [expr {$y + 0.17}]
    tf::rect nsc [expr {$cut - 0.085}] [expr {$y - 0.085}] [expr {$cut + 0.085}] [expr {$y + 0.085}]
    tf::rect viali [expr {$cut - 0.085}] [expr {$y - 0.085}] [expr {$cut + 0.085}] [expr {$y + 0.085}]
    tf::rect li [expr {$x + $side * 0.37}] [expr {$y - 0.13}] $x [expr {$y + 0.13}]
    tf::rect m1 $far [expr {$y - 0.24}] $x [expr {$y + 0.24}]
    tf::rect nwell [expr {$x + $side * 0.59}] $lo $x $hi
}

# closed p+ substrate ring round a box, contacted and strapped in met1
# -vss: y of VSS rails joined to the ring's met1 at both ends.
# -vdd: y of VDD rails that get an n-well tie at both ends.
proc tf::guard_ring {x1 y1 x2 y2 args} {
    foreach value [list $x1 $y1 $x2 $y2] {
        if {![string is double -strict $value]} {
            error "tf::guard_ring: box '$x1 $y1 $x2 $y2' is not four numbers"
        }
    }
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "tf::guard_ring: box '$x1 $y1 $x2 $y2' is empty"
    }
    if {[llength $args] % 2} {
        error "tf::guard_ring: options come in pairs (-vss {y ...} -vdd {y ...}), given '$args'"
    }
    set options [dict create -vss {} -vdd {}]
    foreach {key value} $args {
        if {$key ni {-vss -vdd}} {
            error "tf::guard_ring: unknown option '$key' (-vss or -vdd)"
        }
        foreach y $value {
            if {![string is double -strict $y] || $y < $y1 - 1e-6 || $y > $y2 + 1e-6} {
                error "tf::guard_ring: $key rail at y = '$y' is not a number between $y1 and $y2"
            }
        }
        dict set options $key $value
    }
    foreach y [dict get $options -vdd] {
        foreach other [dict get $options -vss] {
            if {abs($y - $other) < 1e-6} {
                error "tf::guard_ring: the rail at y = $y is given as both VDD and VSS"
            }
        }
    }

    set w $tf::ring_w
    set ix1 [expr {$x1 - $tf::ring_side}]
    set ix2 [expr {$x2 + $tf::ring_side}]
    set iy1 [expr {$y1 - $tf::ring_end}]
    set iy2 [expr {$y2 + $tf::ring_end}]
    set ox1 [expr {$ix1 - $w}]
    set ox2 [expr {$ix2 + $w}]
    set oy1 [expr {$iy1 - $w}]
    set oy2 [expr {$iy2 + $w}]

    # ring
    set sides [list \
        [list $ox1 $oy1 $ox2 $iy1] [list $ox1 $iy2 $ox2 $oy2] \
        [list $ox1 $iy1 $ix1 $iy2] [list $ix2 $iy1 $ox2 $iy2]]
    foreach side $sides {
        lassign $side a b c d
        tf::rect psd $a $b $c $d
        tf::rect m1 $a $b $c $d
    }
    tf::rect li [expr {$ox1 + 0.04}] [expr {$oy1 + 0.04}] [expr {$ox2 - 0.04}] [expr {$iy1 - 0.04}]
    tf::rect li [expr {$ox1 + 0.04}] [expr {$iy2 + 0.04}] [expr {$ox2 - 0.04}] [expr {$oy2 - 0.04}]
    tf::rect li [expr {$ox1 + 0.04}] [expr {$oy1 + 0.04}] [expr {$ix1 - 0.04}] [expr {$oy2 - 0.04}]
    tf::rect li [expr {$ix2 + 0.04}] [expr {$oy1 + 0.04}] [expr {$ox2 - 0.04}] [expr {$oy2 - 0.04}]

    # contacts: the long sides run to the corners, the short sides keep
    # 0.205 from the corner contacts' row
    set half [expr {$w / 2.0}]
    tf::ring_contacts x [expr {$ox1 + 0.12}] [expr {$ox2 - 0.12}] [expr {$oy1 + $half}]
    tf::ring_contacts x [expr {$ox1 + 0.12}] [expr {$ox2 - 0.12}] [expr {$oy2 - $half}]
    tf::ring_contacts y [expr {$iy1 + 0.12}] [expr {$iy2 - 0.12}] [expr {$ox1 + $half}]
    tf::ring_contacts y [expr {$iy1 + 0.12}] [expr {$iy2 - 0.12}] [expr {$ox2 - $half}]

    # VSS rails to the ring
    foreach y [dict get $options -vss] {
        tf::rect m1 $ix1 [expr {$y - 0.24}] $x1 [expr {$y + 0.24}]
        tf::rect m1 $x2 [expr {$y - 0.24}] $ix2 [expr {$y + 0.24}]
    }

    # n-well ties at the VDD rails
    # the tie's n-well is 0.84 high, the n-well minimum width, and kept
    # inside the 0.35 that the rows' wells reach past the box.
    foreach y [dict get $options -vdd] {
        set lo [expr {$y - 0.42}]
        set hi [expr {$y + 0.42}]
        if {$hi > $y2 + 0.35} {
            set hi [expr {$y2 + 0.35}]
            set lo [expr {$hi - 0.84}]
        }
        if {$lo < $y1 - 0.35} {
            set lo [expr {$y1 - 0.35}]
            set hi [expr {$lo + 0.84}]
        }
        tf::ring_tie $x1 $y -1 $lo $hi
        tf::ring_tie $x2 $y 1 $lo $hi
    }

    set outer [lmap v [list $ox1 $oy1 $ox2 $oy2] {expr {round($v * 1000.0) / 1000.0}}]
    set inner [lmap v [list $ix1 $iy1 $ix2 $iy2] {expr {round($v * 1000.0) / 1000.0}}]
    return [dict create outer $outer inner $inner]
}
