package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# a switch_skew run at tt, 27 C; returns {point skew_ps}
proc skew_sim {out config args} {
    set command [list sim $config switch_skew {*}$args --schematic --corner tt \
                     --at temp=27 --out $out]
    lassign [tf::signoff {*}$command] code log
    # exit 1 only says a case misses the row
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

# the bench itself on the schematics; ARGS are --at values
proc skew_run {name args} {
    set at {}
    foreach item $args {
        lappend at --at $item
    }
    return [skew_sim [tf::run_dir $name] signoff/taffeta.toml {*}$at]
}

# the bench with a deliberate test bug; returns its copy's deck
proc skew_deck {name patch} {
    set copy [tf::patched_copy $name-deck tests/faults/$patch.patch]
    return [file join $copy benches switch_skew.sp]
}

# a copied deck with the t driver's edges delayed by EDGES, a list of
# straight fall, straight rise, crossed fall and crossed rise in ps
proc edge_run {name deck edges} {
    set at {}
    foreach edge {straight_fall straight_rise crossed_fall crossed_rise} delay $edges {
        lappend at --at dly_${edge}_ps=$delay
    }
    return [skew_sim [tf::run_dir $name] tests/cases/switch_skew_deck.toml -D deck=$deck {*}$at]
}

# whether each case of EDGES lists reads the larger delay, 10 ps, within 1 ps
proc larger_read {name patch cases} {
    set deck [skew_deck $name $patch]
    set read {}
    set number 0
    foreach edges $cases {
        lassign [edge_run $name-[incr number] $deck $edges] point skew
        lappend read [expr {abs($skew - 10) <= 1}]
    }
    return $read
}

# 10 ps on one select and 3 ps on the other, in both orders
set select_cases {{10 10 3 3} {3 3 10 10}}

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

# the t driver late by 10 ps on one select and 3 ps on the other
test skew-2.1 {10 ps on the straight select and 3 ps on the crossed one read as 10 ps} -body {
    set deck [skew_deck skew-2.1 switch_skew_split_delay]
    lassign [edge_run skew-2.1 $deck {10 10 3 3}] point skew
    list [dict get $point dly_straight_fall_ps] [dict get $point dly_crossed_rise_ps] \
        [expr {abs($skew - 10) <= 1}]
} -result {10.0 3.0 1}

test skew-2.2 {3 ps on the straight select and 10 ps on the crossed one read as 10 ps} -body {
    set deck [skew_deck skew-2.2 switch_skew_split_delay]
    lassign [edge_run skew-2.2 $deck {3 3 10 10}] point skew
    list [dict get $point dly_straight_fall_ps] [dict get $point dly_crossed_rise_ps] \
        [expr {abs($skew - 10) <= 1}]
} -result {3.0 10.0 1}

test skew-2.3 {a bench that keeps the straight fall skew alone misses one select order} -body {
    expr {0 in [larger_read skew-2.3 switch_skew_first_entry $select_cases]}
} -result 1

test skew-2.4 {a bench that takes the least skew misses one select order} -body {
    expr {0 in [larger_read skew-2.4 switch_skew_least $select_cases]}
} -result 1

test skew-2.5 {10 ps on each edge in turn, 3 ps on the other three, reads 10 ps} -body {
    larger_read skew-2.5 switch_skew_split_delay {{10 3 3 3} {3 10 3 3} {3 3 10 3} {3 3 3 10}}
} -result {1 1 1 1}

# crossed edges past the end of the run: out_b's second fall and rise are missing
test skew-3.1 {a missing crossing leaves the bench's skew_ps without a number} -body {
    set deck [skew_deck skew-3.1 switch_skew_split_delay]
    set out [tf::run_dir skew-3.1]
    lassign [tf::signoff sim tests/cases/switch_skew_deck.toml switch_skew -D deck=$deck \
                 --schematic --corner tt --at temp=27 --at dly_crossed_fall_ps=5000 \
                 --at dly_crossed_rise_ps=5000 --out $out] code log
    if {$code ni {0 1}} {
        error "signoff sim exited $code:\n$log"
    }
    set values [tf::printed $out switch_skew skew_ps]
    list [llength $values] [lsearch -all -inline -regexp $values {[0-9]}]
} -result {1 {}}

cleanupTests
