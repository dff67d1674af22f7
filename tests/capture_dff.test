package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set deck tests/cases/capture_dff_seq.sp
set netlist_line ".include ../../cells/capture_dff.spice"
set bug tests/cases/capture_dff_slave_phase.spice

# the sequence deck run on one capture_dff netlist; returns the count of
# wrong q levels over its seven checks
proc dff_wrong {name netlist} {
    set exe [auto_execok ngspice]
    if {$exe eq ""} {
        error "dff_wrong: ngspice is not on PATH"
    }
    set run [tf::deck_copy $name $::deck $::netlist_line $netlist]

    lassign [tf::run {*}$exe -b $run] code log
    if {$code != 0} {
        error "dff_wrong: ngspice exited $code on $netlist:\n$log"
    }
    if {![regexp -line {^dff_checked = (\d+)$} $log - checked] || $checked != 7} {
        error "dff_wrong: $netlist: the deck did not read q at all 7 checks:\n$log"
    }
    if {![regexp -line {^dff_wrong = (\d+)$} $log - wrong]} {
        error "dff_wrong: $netlist: no dff_wrong line in the log:\n$log"
    }
    return $wrong
}

# a netlist's lines, comments left out
proc device_lines {path} {
    set f [open $path]
    set lines [lsearch -all -inline -not -glob [split [read $f] \n] "\\**"]
    close $f
    return $lines
}

test capture_dff-1.1 {the schematic captures 0 and 1, holds, and clears at tt} -body {
    dff_wrong capture_dff-1.1 cells/capture_dff.spice
} -result 0

test capture_dff-1.2 {a copy with the slave open while clk is low is caught} -body {
    set f [open $bug]
    set title [gets $f]
    close $f
    list [string match "* deliberate test bug:*" $title] [expr {[dff_wrong capture_dff-1.2 $bug] > 0}]
} -result {1 1}

# the copy must follow the schematic, or the case stops testing it
test capture_dff-1.3 {the copy differs from the schematic in the slave gate's two lines only} -body {
    set changed {}
    foreach a [device_lines cells/capture_dff.spice] b [device_lines $bug] {
        if {$a ne $b} {
            lappend changed [lindex $b 0]
        }
    }
    set changed
} -result {xmn_sd xmp_sd}

test capture_dff-1.4 {a missing netlist is an error that names it} -body {
    dff_wrong capture_dff-1.4 tests/cases/absent/capture_dff.spice
} -returnCodes error -result "tf::deck_copy: netlist tests/cases/absent/capture_dff.spice does not exist"

cleanupTests
