package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# one switch_skew run on the schematics at tt, 27 C; returns {point skew_ps}
proc skew_run {name args} {
    set out [tf::run_dir $name]
    set command [list sim signoff/taffeta.toml switch_skew --schematic --corner tt \
                     --at temp=27 --out $out]
    foreach at $args {
        lappend command --at $at
    }
    lassign [tf::signoff {*}$command] code log
    # exit 1 only says the 10 ps case misses the row
    if {$code ni {0 1}} {
        error "signoff sim exited $code:\n$log"
    }
    set figures [tf::figures $out skew]
    if {[llength $figures] != 1} {
        error "expected one skew figure in $out/spec/values.csv, found [llength $figures]"
    }
    lassign [lindex $figures 0] where value
    return [list [tf::point $where] $value]
}

foreach {id path} {1.1 dly_t_ps 1.2 dly_b_ps} {
    test skew-$id "10 ps before the $path driver reads as 10 ps of skew" -body {
        lassign [skew_run skew-$id $path=10] point skew
        list [dict get $point corner] [dict get $point $path] [dict get $point temp] \
            [expr {abs($skew - 10) <= 1}]
    } -result {tt 10.0 27.0 1}
}

test skew-1.3 {no delay gives no skew on the schematics} -body {
    lassign [skew_run skew-1.3] point skew
    list [dict keys $point] [expr {abs($skew) <= 0.5}]
} -result {{corner temp} 1}

cleanupTests
