namespace eval tf {
    variable cell_dir ""   ;# folder of the built cells, "" is where Magic runs
}

# rounded to 0.001 um, for returned figures
proc tf::snap3 {x} {
    return [expr {round($x * 1000.0) / 1000.0}]
}

# abutment box, rails and port labels of a built cell, read from its .mag
# boxes are in um. ports maps each name to its first label, {layer x1 y1 x2 y2}.
proc tf::mag_info {path} {
    if {![file readable $path]} {
        error "tf::mag_info: no cell file $path (build the cell first with make layouts)"
    }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    if {[lindex $lines 0] ne "magic"} {
        error "tf::mag_info: $path is not a Magic cell file"
    }

    set unit 0.01
    set abutment ""
    set rails ""
    set ports [dict create]
    set label ""
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {
                lassign [lrange $words 1 2] num den
                set unit [expr {0.01 * $num / double($den)}]
            }
            rlabel {
                set label [list [lindex $words 1] {*}[lrange $words 2 5] [lindex $words end]]
                continue
            }
            flabel {
                set at [expr {[lindex $words 2] eq "s" ? 3 : 2}]
                set label [list [lindex $words 1] {*}[lrange $words $at [expr {$at + 3}]] [lindex $words end]]
                continue
            }
            port {
                if {$label ne ""} {
                    lassign $label layer x1 y1 x2 y2 name
                    if {![dict exists $ports $name]} {
                        dict set ports $name [list $layer \
                            [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
                    }
                }
            }
            string {
                switch -- [lindex $words 1] {
                    TF_ABUTMENT { set abutment [lrange $words 2 5] }
                    TF_RAILS    { set rails [lrange $words 2 3] }
                }
            }
        }
        set label ""
    }

    if {[llength $abutment] != 4} {
        error "tf::mag_info: $path has no abutment box (its generator must call tf::abutment before tf::save)"
    }
    foreach value $abutment {
        if {![string is double -strict $value]} {
            error "tf::mag_info: $path has an unreadable abutment box '$abutment'"
        }
    }
    lassign $abutment x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "tf::mag_info: $path has an empty abutment box '$abutment'"
    }
    if {[llength $rails] != 2} {
        error "tf::mag_info: $path names no supplies of its rails (TF_RAILS, set by tf::abutment)"
    }
    return [dict create abutment $abutment rails $rails ports $ports]
}

# a box of a cell placed at (ox, oy), mirrored in x and y as asked
proc tf::place_box {box ox oy mirror flip} {
    lassign $box x1 y1 x2 y2
    set sx [expr {$mirror ? -1 : 1}]
    set sy [expr {$flip ? -1 : 1}]
    set a [expr {$ox + $sx * $x1}]
    set b [expr {$ox + $sx * $x2}]
    set c [expr {$oy + $sy * $y1}]
    set d [expr {$oy + $sy * $y2}]
    return [lmap v [list [expr {min($a, $b)}] [expr {min($c, $d)}] [expr {max($a, $b)}] [expr {max($c, $d)}]] {tf::snap3 $v}]
}

# rows of built cells, bottom row first, into the edit cell
# the end cell's outer side is its left side, so the right one is placed
# mirrored whatever the row's mirror. a row's x moves its left end, and its
# space leaves that height empty below it for cells that the caller places;
# no rails are compared across a space.
proc tf::row_array {rows} {
    if {[llength $rows] == 0} {
        error "tf::row_array: no rows given"
    }
    set dir $tf::cell_dir
    if {$dir eq ""} {
        set dir [pwd]
    }
    set dir [file normalize $dir]
    set here [expr {$dir eq [file normalize [pwd]]}]

    # read every cell once
    set info [dict create]
    set plan {}
    set index 0
    foreach row $rows {
        incr index
        if {[catch {dict size $row}]} {
            error "tf::row_array: row $index is not a dict: '$row'"
        }
        foreach key [dict keys $row] {
            if {$key ni {cells flip mirror dummy x space}} {
                error "tf::row_array: row $index has an unknown key '$key' (cells, flip, mirror, dummy, x, space)"
            }
        }
        if {![dict exists $row cells] || [llength [dict get $row cells]] == 0} {
            error "tf::row_array: row $index names no cells"
        }
        set options [dict merge {flip 0 mirror 0 dummy dummy_end x 0 space 0} $row]
        foreach key {flip mirror} {
            if {[dict get $options $key] ni {0 1}} {
                error "tf::row_array: row $index: $key is '[dict get $options $key]', not 0 or 1"
            }
        }
        foreach key {x space} {
            if {![string is double -strict [dict get $options $key]]} {
                error "tf::row_array: row $index: $key is '[dict get $options $key]', not a number"
            }
        }
        if {[dict get $options space] < 0} {
            error "tf::row_array: row $index: space is [dict get $options space], less than 0"
        }

        # cells are placed on the grid, so an x or space off it would be
        # rounded there, and a space rounded to 0 would skip the rail check
        foreach key {x space} {
            set value [dict get $options $key]
            if {abs($value / 0.005 - round($value / 0.005)) > 1e-6} {
                error "tf::row_array: row $index: $key is $value, not on the 0.005 um grid"
            }
        }
        set dummy [dict get $options dummy]
        set names [list $dummy {*}[dict get $options cells] $dummy]
        foreach cell $names {
            if {![dict exists $info $cell]} {
                if {[catch {tf::mag_info [file join $dir $cell.mag]} message]} {
                    error "tf::row_array: row $index, cell $cell: $message"
                }
                dict set info $cell $message
            }
        }
        lappend plan [list $index $names [dict get $options flip] [dict get $options mirror] \
            [dict get $options x] [dict get $options space]]
    }

    # heights and rails, row by row
    set y 0.0
    set below ""
    set layout {}
    foreach entry $plan {
        lassign $entry index names flip mirror x0 space
        set first [lindex $names 0]
        lassign [dict get $info $first abutment] - y1 - y2
        set height [expr {$y2 - $y1}]
        set rails [dict get $info $first rails]
        foreach cell [lrange $names 1 end] {
            lassign [dict get $info $cell abutment] - b1 - b2
            if {abs(($b2 - $b1) - $height) > 0.0005} {
                error "tf::row_array: row $index: $cell is [tf::snap3 [expr {$b2 - $b1}]] um high and $first [tf::snap3 $height] um; the cells of a row must be of one height"
            }
            if {[dict get $info $cell rails] ne $rails} {
                error "tf::row_array: row $index: $cell has rails {[dict get $info $cell rails]} (bottom, top) and $first {$rails}; the cells of a row must share their rails"
            }
        }
        if {$flip} {
            set rails [lreverse $rails]
        }
        if {$space > 0} {
            set below ""
            set y [expr {$y + $space}]
        }
        if {$below ne "" && [lindex $rails 0] ne $below} {
            error "tf::row_array: row $index puts [lindex $rails 0] on the rail at y = [tf::snap3 $y] um, where row [expr {$index - 1}] has $below"
        }
        set below [lindex $rails 1]
        lappend layout [list $index $names $flip $mirror $y $height $rails $x0]
        set y [expr {$y + $height}]
    }

    # instances
    set left ""
    set width 0.0
    set out_rows {}
    set pins [dict create]
    foreach entry $layout {
        lassign $entry index names flip mirror y0 height rails x0
        set x $x0
        set start $x0
        set instances {}
        set last [expr {[llength $names] - 1}]
        set column 0
        foreach cell $names {
            if {$column == 0} {
                set name r${index}_dummy_left
                set m 0
            } elseif {$column == $last} {
                set name r${index}_dummy_right
                set m 1
            } else {
                set name r${index}_$column
                set m $mirror
            }
            incr column
            lassign [dict get $info $cell abutment] ax1 ay1 ax2 ay2
            set ox [expr {$m ? $x + $ax2 : $x - $ax1}]
            set oy [expr {$flip ? $y0 + $ay2 : $y0 - $ay1}]
            set orient [lindex {0 h v 180} [expr {$m + 2 * $flip}]]
            set source [expr {$here ? $cell : [file join $dir $cell]}]
            box values 0 0 0 0
            if {[catch {getcell $source $orient child 0 0 parent [tf::u $ox]i [tf::u $oy]i} message]} {
                error "tf::row_array: row $index: Magic could not place $cell from $dir: $message"
            }
            identify $name
            select clear

            set box [tf::place_box [dict get $info $cell abutment] $ox $oy $m $flip]
            lappend instances [dict create cell $cell name $name \
                origin [list [tf::snap3 $ox] [tf::snap3 $oy]] box $box mirror $m flip $flip]
            dict for {port label} [dict get $info $cell ports] {
                lassign $label layer px1 py1 px2 py2
                dict set pins $name $port [dict create \
                    box [tf::place_box [list $px1 $py1 $px2 $py2] $ox $oy $m $flip] layer $layer]
            }
            set x [expr {$x + $ax2 - $ax1}]
        }
        set width [expr {max($width, $x)}]
        set left [expr {$left eq "" ? $start : min($left, $start)}]
        lappend out_rows [dict create \
            box [lmap v [list $start $y0 $x [expr {$y0 + $height}]] {tf::snap3 $v}] \
            flip $flip mirror $mirror rails $rails instances $instances]
    }

    set top [lindex $layout end]
    set y_top [expr {[lindex $top 4] + [lindex $top 5]}]
    return [dict create box [list [tf::snap3 $left] 0.0 [tf::snap3 $width] [tf::snap3 $y_top]] rows $out_rows pins $pins]
}
