namespace eval tf {
    # signal wire widths (um)
    variable wire_w [dict create m1 0.14 m2 0.14 m3 0.30 m4 0.30]
}

# via3 with met3 and met4 pads
# Magic draws via3 as 0.32 um (0.2 cut and 0.06 of met3); met3 is extended
# 0.03 in y for its one-direction enclosure.
proc tf::via3 {x y} {
    tf::rect m3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    tf::rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    tf::rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# vias from one metal to another at (x, y), metals named m1 to m4
proc tf::stack {x y from to} {
    set a [string index $from 1]
    set b [string index $to 1]
    if {![string is integer -strict $a] || ![string is integer -strict $b] || $a < 1 || $b > 4 || $a > 4 || $b < 1} {
        error "tf::stack: layers '$from' and '$to' are not m1 to m4"
    }
    if {$a > $b} { lassign [list $a $b] b a }
    for {set level $a} {$level < $b} {incr level} {
        tf::via$level $x $y
    }
    # Magic counts the met3 of a via2 on a via3 without the cuts, which
    # leaves less than the minimum area: the met3 is lengthened in x
    if {$a <= 2 && $b >= 4} {
        tf::rect m3 [expr {$x - 0.40}] [expr {$y - 0.165}] [expr {$x + 0.40}] [expr {$y + 0.165}]
    }
}

# straight wire between two points on one layer, ends squared off by half a width
proc tf::wire {layer x1 y1 x2 y2 {width ""}} {
    if {$width eq ""} {
        set width [dict get $tf::wire_w $layer]
    }
    set h [expr {$width / 2.0}]
    if {abs($y1 - $y2) < 1e-9} {
        tf::rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } elseif {abs($x1 - $x2) < 1e-9} {
        tf::rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } else {
        error "tf::wire: $layer from ($x1, $y1) to ($x2, $y2) is neither horizontal nor vertical"
    }
}

# centre of a box {x1 y1 x2 y2}
proc tf::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# a net's name on a small square of a layer at (x, y), not a port
proc tf::net_label {name layer x y} {
    lassign [tf::mbox [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]] x1 y1 x2 y2
    box values [tf::u $x1] [tf::u $y1] [tf::u $x2] [tf::u $y2]
    label $name c $layer
}
