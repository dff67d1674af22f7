package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# run generators, inv_stage unless named, one after another in a folder of
# their own; returns {output folder}
proc generate {name environment {cells inv_stage}} {
    set magic [tf::magic]
    set work [file join [tf::run_dir $name] mag]
    file mkdir $work
    foreach {key value} $environment {
        set ::env($key) $value
    }
    set out ""
    cd $work
    foreach cell $cells {
        lassign [tf::run {*}$magic [file join $tf::root layout $cell.tcl]] - text
        append out $text
    }
    cd $tf::root
    foreach {key value} $environment {
        unset ::env($key)
    }
    return [list $out $work]
}

test layout-1.1 {a garbled width is refused by name and writes no layout} -body {
    lassign [generate layout-1.1 {TF_wn wide}] out work
    list [string match "*TF_wn = 'wide' is not a number*" $out] \
        [file exists [file join $work inv_stage.mag]]
} -result {1 0}

test layout-1.2 {the default sizes build a clean layout} -body {
    lassign [generate layout-1.2 {}] out work
    list [string match "*tf::save: inv_stage: Magic full DRC errors: 0*" $out] \
        [file exists [file join $work inv_stage.mag]]
} -result {1 1}

# width and fingers of the device cell that INSTANCE of CELL places
proc device {work cell instance} {
    set f [open [file join $work $cell.mag]]
    set found [regexp -line "^use (\\S+)\\s+$instance\$" [read $f] - device]
    close $f
    if {!$found} {
        error "device: $cell.mag places no $instance"
    }
    set f [open [file join $work $device.mag]]
    regexp -line {^string parameters (.*)$} [read $f] - parameters
    close $f
    return [list [expr {double([dict get $parameters w])}] [dict get $parameters nf]]
}

# nfet width of a cell's schematic
proc schematic_wn {cell} {
    set f [open [file join $tf::root cells $cell.spice]]
    set found [regexp -line {^xmn\s.*\sw=(\S+)} [read $f] - w]
    close $f
    if {!$found} {
        error "schematic_wn: cells/$cell.spice has no xmn with a width"
    }
    return [expr {double($w)}]
}

# Magic names a device cell by a hash of its parameters, and a clash lets a
# later generator overwrite an earlier one's device
test layout-2.1 {inv_drift builds clean with the schematic's nfet, and switch_block and reset_split built after it leave its devices alone} -body {
    lassign [generate layout-2.1 {} {inv_drift switch_block reset_split}] out work
    list [regexp -all {tf::save: \S+: Magic full DRC errors: 0} $out] \
        [device $work inv_drift inv_drift_n] [device $work inv_drift inv_drift_p]
} -result [list 3 [list [schematic_wn inv_drift] 1] {0.42 1}]

cleanupTests
