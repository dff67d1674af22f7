package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set deck_config tests/cases/bench_deck.toml
set small tests/cases/skew_small.sp

proc skew_sim {config out args} {
    tf::signoff sim $config switch_skew --schematic --corner tt --at temp=27 --out $out {*}$args
}

# a deck's netlist lines, comments and the title left out
proc netlist_lines {path} {
    set f [open $path]
    set lines {}
    foreach line [split [read $f] \n] {
        if {![string match "\\**" $line] && $line ne ""} {
            lappend lines $line
        }
    }
    close $f
    return $lines
}

# the broken deck is skew_small.sp with exactly one line changed or added
proc one_line_broken {deck} {
    set a [netlist_lines $::small]
    set b [netlist_lines $deck]
    set head 0
    while {$head < [llength $a] && $head < [llength $b]
           && [lindex $a $head] eq [lindex $b $head]} {
        incr head
    }
    set tail 0
    while {$tail < [llength $a] - $head && $tail < [llength $b] - $head
           && [lindex $a end-$tail] eq [lindex $b end-$tail]} {
        incr tail
    }
    set removed [expr {[llength $a] - $head - $tail}]
    set added [expr {[llength $b] - $head - $tail}]
    return [expr {$added == 1 && $removed <= 1}]
}

test bench-1.1 {the configurations of the cases validate} -body {
    set codes {}
    foreach config [list $deck_config tests/cases/missing_schematic.toml] {
        lappend codes [lindex [tf::signoff validate $config] 0]
    }
    set codes
} -result {0 0}

test bench-1.2 {the small deck runs and gives one skew figure} -body {
    set out [tf::run_dir bench-1.2]
    lassign [skew_sim $deck_config $out -D deck=$small] code log
    list [expr {$code in {0 1}}] [llength [tf::figures $out skew]]
} -result {1 1}

test bench-2.1 {a missing schematic gives a failed run and no figure} -body {
    set missing tests/cases/absent/switch_block.spice
    set out [tf::run_dir bench-2.1]
    lassign [skew_sim tests/cases/missing_schematic.toml $out] code log
    list [file exists $missing] [expr {$code != 0}] [tf::has_figure $out skew]
} -result {0 1 0}

foreach {id deck} {
    3.1 skew_unknown_load.sp
    3.2 garbled_source.sp
    3.3 garbled_control.sp
    3.4 garbled_junk.sp
    3.5 garbled_param.sp
    4.1 skew_dut_misspelled.sp
} {
    test bench-$id "$deck, one line broken, gives a failed run and no figure" -body {
        set path tests/cases/$deck
        set out [tf::run_dir bench-$id]
        lassign [skew_sim $deck_config $out -D deck=$path] code log
        list [one_line_broken $path] [expr {$code != 0}] [tf::has_figure $out skew]
    } -result {1 1 0}
}

test bench-5.1 {the one-line check takes the small deck itself as unbroken} -body {
    one_line_broken $small
} -result 0

cleanupTests
