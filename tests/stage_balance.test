package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set rows {nor_rise_balance nor_fall_balance nand_rise_balance nand_fall_balance}

# one stage_balance run on the schematics at tt, 27 C with 1 fF more at one
# output, or none; returns a dict row -> ps
proc balance_run {name extra} {
    set out [tf::run_dir $name]
    set command [list sim signoff/taffeta.toml stage_balance --schematic --corner tt \
                     --at temp=27 --out $out]
    if {$extra ne ""} {
        lappend command --at extra_${extra}_ff=1
    }
    lassign [tf::signoff {*}$command] code log
    if {$code != 0} {
        error "signoff sim exited $code:\n$log"
    }
    set result [dict create]
    foreach row $::rows {
        set figures [tf::figures $out $row]
        if {[llength $figures] != 1} {
            error "expected one $row figure in $out/spec/values.csv, found [llength $figures]"
        }
        dict set result $row [lindex $figures 0 1]
    }
    return $result
}

# change of each row against the run without the capacitor
proc shift {extra} {
    if {![info exists ::base]} {
        set ::base [balance_run balance-base ""]
    }
    set moved [balance_run balance-$extra $extra]
    set result [dict create]
    foreach row $::rows {
        dict set result $row [expr {[dict get $moved $row] - [dict get $::base $row]}]
    }
    return $result
}

proc between {value low high} {
    return [expr {$value >= $low && $value <= $high}]
}

test balance-1.1 {1 fF at reset_nor's output slows its rise and fall, and nothing of reset_nand} -body {
    set ::nor [shift nor]
    list [between [dict get $::nor nor_rise_balance] 5 100] \
        [between [dict get $::nor nor_fall_balance] 5 100] \
        [between [dict get $::nor nand_rise_balance] -0.5 0.5] \
        [between [dict get $::nor nand_fall_balance] -0.5 0.5]
} -result {1 1 1 1}

test balance-1.2 {1 fF at reset_nand's output slows its rise and fall, and nothing of reset_nor} -body {
    set nand [shift nand]
    list [between [dict get $nand nand_rise_balance] 5 100] \
        [between [dict get $nand nand_fall_balance] 5 100] \
        [between [dict get $nand nor_rise_balance] -0.5 0.5] \
        [between [dict get $nand nor_fall_balance] -0.5 0.5]
} -result {1 1 1 1}

# a second simulation of the same load: 1 fF at inv_stage's output must lower
# every difference by about what 1 fF at a reset stage raised it, since the
# stages are balanced to the same drive
test balance-1.3 {1 fF at inv_stage's output lowers every row, within a factor of 2 of the reset stage's own shift} -body {
    set inv [shift inv]
    set result {}
    foreach edge {rise fall} {
        set down [expr {-[dict get $inv nor_${edge}_balance]}]
        set up [dict get $::nor nor_${edge}_balance]
        lappend result [expr {$down > 0 && [between [expr {$up / $down}] 0.5 2.0]}]
        lappend result [expr {[dict get $inv nand_${edge}_balance] < 0}]
    }
    set result
} -result {1 1 1 1}

cleanupTests
