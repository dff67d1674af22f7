namespace eval shapes {
    variable layers {
        diff {65 20} tap {65 44} poly {66 20} licon {66 44} li {67 20}
        mcon {67 44} met1 {68 20} nwell {64 20} psdm {94 20} nsdm {93 44}
    }
    variable ring_layers {tap psdm licon li mcon met1}
}

# gds records
proc shapes::record {type datatype {data ""}} {
    return [binary format Scc [expr {4 + [string length $data]}] $type $datatype]$data
}

proc shapes::text {type value} {
    if {[string length $value] % 2} {
        append value \0
    }
    return [shapes::record $type 6 $value]
}

# excess-64 base-16 real, as GDS stores the units
proc shapes::real8 {value} {
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16.0} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {entier(round($value * 2.0 ** 56))}]
    return [binary format W [expr {($exponent << 56) | $mantissa}]]
}

proc shapes::dbu {um} {
    return [expr {int(round($um * 1000.0))}]
}

# cells is a dict of name to a list of items: {box LAYER x1 y1 x2 y2} or
# {place CELL x y}, in um; the file holds them in the dict's order
proc shapes::write {path cells} {
    variable layers
    set stamp [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set data [shapes::record 0 2 [binary format S 600]]
    append data [shapes::record 1 2 $stamp]
    append data [shapes::text 2 shapes]
    append data [shapes::record 3 5 [shapes::real8 0.001][shapes::real8 1e-9]]
    dict for {name items} $cells {
        append data [shapes::record 5 2 $stamp] [shapes::text 6 $name]
        foreach item $items {
            switch -- [lindex $item 0] {
                box {
                    lassign $item - layer x1 y1 x2 y2
                    if {![dict exists $layers $layer]} {
                        error "shapes::write: unknown layer '$layer' in cell $name"
                    }
                    lassign [dict get $layers $layer] number type
                    lassign [lmap value [list $x1 $y1 $x2 $y2] {shapes::dbu $value}] x1 y1 x2 y2
                    append data [shapes::record 8 0] \
                        [shapes::record 13 2 [binary format S $number]] \
                        [shapes::record 14 2 [binary format S $type]] \
                        [shapes::record 16 3 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]] \
                        [shapes::record 17 0]
                }
                place {
                    lassign $item - cell x y
                    append data [shapes::record 10 0] [shapes::text 18 $cell] \
                        [shapes::record 16 3 [binary format I2 [list [shapes::dbu $x] [shapes::dbu $y]]]] \
                        [shapes::record 17 0]
                }
                default {
                    error "shapes::write: unknown item '[lindex $item 0]' in cell $name"
                }
            }
        }
        append data [shapes::record 7 0]
    }
    append data [shapes::record 4 0]
    set f [open $path wb]
    puts -nonewline $f $data
    close $f
    return $path
}

# one nfet gate centred at x 0.5 um, y 0.5 to 1.0 um
proc shapes::device {} {
    return {{box diff 0.1 0.5 0.9 1.0} {box poly 0.425 0.35 0.575 1.15}}
}

# placements of CELL whose gate centres lie at the given x, on a row at y
proc shapes::row {cell centres {y 0.0}} {
    lmap centre $centres {list place $cell [expr {$centre - 0.5}] $y}
}

# the four sides of a ring of the given width, each side its own box; a side
# of skip is left out
proc shapes::sides {layer x1 y1 x2 y2 width {skip {}}} {
    set boxes [dict create \
        bottom [list box $layer $x1 $y1 $x2 [expr {$y1 + $width}]] \
        top    [list box $layer $x1 [expr {$y2 - $width}] $x2 $y2] \
        left   [list box $layer $x1 [expr {$y1 + $width}] [expr {$x1 + $width}] [expr {$y2 - $width}]] \
        right  [list box $layer [expr {$x2 - $width}] [expr {$y1 + $width}] $x2 [expr {$y2 - $width}]]]
    set items {}
    dict for {side box} $boxes {
        if {$side ni $skip} {
            lappend items $box
        }
    }
    return $items
}

# a contacted ring of substrate tap with li and met1 over it and one licon
# and one mcon in the middle of each side; layers names what is drawn
proc shapes::ring {x1 y1 x2 y2 {width 0.34} {layers ""}} {
    variable ring_layers
    if {$layers eq ""} {
        set layers $ring_layers
    }
    set items {}
    foreach layer {tap psdm li met1} {
        if {$layer in $layers} {
            lappend items {*}[shapes::sides $layer $x1 $y1 $x2 $y2 $width]
        }
    }
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    set h [expr {$width / 2.0}]
    foreach layer {licon mcon} {
        if {$layer ni $layers} {
            continue
        }
        foreach {x y} [list $xm [expr {$y1 + $h}] $xm [expr {$y2 - $h}] \
                [expr {$x1 + $h}] $ym [expr {$x2 - $h}] $ym] {
            lappend items [list box $layer [expr {$x - 0.085}] [expr {$y - 0.085}] \
                [expr {$x + 0.085}] [expr {$y + 0.085}]]
        }
    }
    return $items
}
