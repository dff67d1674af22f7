package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set deck tests/cases/parity7_truth.sp
set netlist_line ".include ../../cells/parity7.spice"

# the truth-table deck run on one parity7 netlist; returns the count of wrong
# outputs over the 128 inputs
proc parity_wrong {name deck netlist} {
    set exe [auto_execok ngspice]
    if {$exe eq ""} {
        error "parity_wrong: ngspice is not on PATH"
    }
    set run [tf::deck_copy $name $deck $::netlist_line $netlist]

    lassign [tf::run {*}$exe -b $run] code log
    if {$code != 0} {
        error "parity_wrong: ngspice exited $code on $deck with $netlist:\n$log"
    }
    if {![regexp -line {^parity_checked = (\d+)$} $log - checked]} {
        error "parity_wrong: $deck printed no parity_checked line with $netlist:\n$log"
    }
    if {$checked != 128} {
        error "parity_wrong: $deck read p at $checked of its 128 inputs with $netlist:\n$log"
    }
    if {![regexp -line {^parity_wrong = (\d+)$} $log - wrong]} {
        error "parity_wrong: $deck printed no parity_wrong line with $netlist:\n$log"
    }
    return $wrong
}

test parity7-1.1 {the schematic gives the parity of all 128 inputs at tt} -body {
    parity_wrong parity7-1.1 $deck cells/parity7.spice
} -result 0

test parity7-1.2 {c7 left out of the tree is caught in the 64 slots where c7 is high} -body {
    set dir [tf::patched_copy parity7-1.2-fault tests/faults/parity7_no_c7.patch]
    parity_wrong parity7-1.2 $deck [file join $dir cells/parity7.spice]
} -result 64

test parity7-1.3 {a missing netlist is an error that names it} -body {
    parity_wrong parity7-1.3 $deck tests/cases/absent/parity7.spice
} -returnCodes error -result "tf::deck_copy: netlist tests/cases/absent/parity7.spice does not exist"

test parity7-1.4 {a transient that ends before the last slot is an error that names the deck} -body {
    set dir [tf::patched_copy parity7-1.4-fault tests/faults/parity7_truth_short.patch]
    parity_wrong parity7-1.4 [file join $dir $deck] cells/parity7.spice
} -returnCodes error -match glob \
    -result "parity_wrong: build/tests/parity7-1.4-fault/tests/cases/parity7_truth.sp read p at 100 of its 128 inputs with cells/parity7.spice:*"

cleanupTests
