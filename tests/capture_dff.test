package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set deck tests/cases/capture_dff_seq.sp
set netlist_line ".include ../../cells/capture_dff.spice"

# the sequence deck run on one capture_dff netlist; returns the count of
# wrong q levels over its seven checks
proc dff_wrong {name deck netlist} {
    set exe [auto_execok ngspice]
    if {$exe eq ""} {
        error "dff_wrong: ngspice is not on PATH"
    }
    set run [tf::deck_copy $name $deck $::netlist_line $netlist]

    lassign [tf::run {*}$exe -b $run] code log
    if {$code != 0} {
        error "dff_wrong: ngspice exited $code on $deck with $netlist:\n$log"
    }
    if {![regexp -line {^dff_checked = (\d+)$} $log - checked]} {
        error "dff_wrong: $deck printed no dff_checked line with $netlist:\n$log"
    }
    if {$checked != 7} {
        error "dff_wrong: $deck read q at $checked of its 7 checks with $netlist:\n$log"
    }
    if {![regexp -line {^dff_wrong = (\d+)$} $log - wrong]} {
        error "dff_wrong: $deck printed no dff_wrong line with $netlist:\n$log"
    }
    return $wrong
}

test capture_dff-1.1 {the schematic captures 0 and 1, holds, and clears at tt} -body {
    dff_wrong capture_dff-1.1 $deck cells/capture_dff.spice
} -result 0

test capture_dff-1.2 {the slave gate on the clock phase of the master is caught} -body {
    set dir [tf::patched_copy capture_dff-1.2-fault tests/faults/capture_dff_slave_phase.patch]
    expr {[dff_wrong capture_dff-1.2 $deck [file join $dir cells/capture_dff.spice]] > 0}
} -result 1

test capture_dff-1.3 {a missing netlist is an error that names it} -body {
    dff_wrong capture_dff-1.3 $deck tests/cases/absent/capture_dff.spice
} -returnCodes error -result "tf::deck_copy: netlist tests/cases/absent/capture_dff.spice does not exist"

test capture_dff-1.4 {a check read after the transient's end is an error that names the deck} -body {
    set dir [tf::patched_copy capture_dff-1.4-fault tests/faults/capture_dff_seq_late_check.patch]
    dff_wrong capture_dff-1.4 [file join $dir $deck] cells/capture_dff.spice
} -returnCodes error -match glob \
    -result "dff_wrong: build/tests/capture_dff-1.4-fault/tests/cases/capture_dff_seq.sp read q at 6 of its 7 checks with cells/capture_dff.spice:*"

cleanupTests
