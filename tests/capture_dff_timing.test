package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set config signoff/capture_dff_timing.toml

# one capture_dff_timing run on the schematics at tt, 27 C, with the decks in
# BENCHES; returns {exit-code log figures}, the log signoff's output and the
# deck's, figures a dict row -> ps of the rows that it printed
proc timing_run {name benches} {
    set out [tf::run_dir $name]
    lassign [tf::signoff sim $::config capture_dff_timing -D benches=$benches \
                 --schematic --corner tt --at temp=27 --out $out] code log
    foreach path [glob -nocomplain [file join $out spec capture_dff_timing * run.log]] {
        set f [open $path]
        append log \n [read $f]
        close $f
    }
    set figures [dict create]
    foreach row {dff_setup_1 dff_min_clk_high} {
        if {[tf::has_figure $out $row]} {
            dict set figures $row [lindex [tf::figures $out $row] 0 1]
        }
    }
    return [list $code $log $figures]
}

# the same run on a copy of the deck with a deliberate test bug
proc faulty_run {name patch} {
    set copy [tf::patched_copy $name-deck tests/faults/$patch]
    return [timing_run $name [file join $copy benches]]
}

proc between {value low high} {
    return [expr {$value >= $low && $value <= $high}]
}

test capture_dff_timing-1.1 {the searches end inside their brackets, away from both ends} -body {
    lassign [timing_run capture_dff_timing-1.1 benches] code log ::clean
    if {$code != 0 || [dict size $::clean] != 2} {
        error "expected setup_1 and min_clk_high figures, signoff exited $code with '$::clean':\n$log"
    }
    list [between [dict get $::clean dff_setup_1] -100 100] \
        [between [dict get $::clean dff_min_clk_high] 150 1000]
} -result {1 1}

test capture_dff_timing-1.2 {a pass test that takes a wrong q for a right one fails the bracket check, and no figure is printed} -body {
    lassign [faulty_run capture_dff_timing-1.2 dff_timing_inverted_pass.patch] code log figures
    list [dict size $figures] \
        [regexp {setup_1_ps: no figure, the bracket does not hold the answer} $log] \
        [regexp {min_clk_high_ps: no figure, the bracket does not hold the answer} $log]
} -result {0 1 1}

# without the bracket check the same bug prints a figure, and it must differ
test capture_dff_timing-1.3 {the same pass test without the bracket check moves both figures} -body {
    if {![info exists ::clean]} {
        error "needs the figures of capture_dff_timing-1.1"
    }
    lassign [faulty_run capture_dff_timing-1.3 dff_timing_no_bracket_check.patch] code log figures
    set moved {}
    foreach row {dff_setup_1 dff_min_clk_high} {
        if {![dict exists $figures $row]} {
            lappend moved none
        } else {
            lappend moved [expr {abs([dict get $figures $row] - [dict get $::clean $row]) > 10}]
        }
    }
    set moved
} -result {1 1}

test capture_dff_timing-1.4 {a missing deck is an error and leaves no figure} -body {
    lassign [timing_run capture_dff_timing-1.4 tests/cases/absent] code log figures
    list [expr {$code != 0}] [dict size $figures] \
        [regexp {no file tests/cases/absent/capture_dff_timing.sp} $log]
} -result {1 0 1}

cleanupTests
