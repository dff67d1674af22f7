package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set python build/venv/bin/python
set plain_deck tests/cases/margin_plain.sp

# the margin bench on the schematics at tt, 27 C without mismatch, run by
# signoff in the copy DIR; returns the run's folder
proc margin_run {dir} {
    set here [pwd]
    cd $dir
    try {
        lassign [tf::signoff sim signoff/characterise.toml cfpuf_margin --schematic --corner tt \
                     --at temp=27 --samples 0 -j 1 --out out] code log
    } finally {
        cd $here
    }
    set run [file join $dir out spec cfpuf_margin tt_temp_27.0]
    if {$code ni {0 1}} {
        error "signoff sim of cfpuf_margin in $dir exited $code:\n$log"
    }
    if {![file exists [file join $run run.log]]} {
        error "signoff sim of cfpuf_margin in $dir left no $run/run.log:\n$log"
    }
    return $run
}

# the plain deck, run by ngspice alone in a folder of its own; returns a dict
# of its measures, the challenge it applied, the count of RO rises and the
# final levels of br_tap and resp
proc plain_run {name} {
    lassign [tf::plain_run $name $::plain_deck {} 1] dir log

    set result [dict create]
    foreach name {br_last_cross br_last_rise ro_first_rise ro_last_rise} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)\$" $log - value] || ![string is double -strict $value]} {
            error "plain_run: no number for $name in the log of $::plain_deck:\n$log"
        }
        dict set result $name $value
    }

    # columns: time, br_tap, ro_tap, resp, c1 to c7
    set path [file join $dir taps.txt]
    if {![file exists $path]} {
        error "plain_run: ngspice wrote no $path"
    }
    set f [open $path]
    set rows [split [string trim [read $f]] \n]
    close $f
    set rises 0
    set high 0
    set number 0
    foreach row $rows {
        incr number
        if {![string is list $row] || [llength $row] != 11} {
            error "plain_run: $path line $number is not 11 columns: '$row'"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "plain_run: $path line $number: '$value' is not a number"
            }
        }
        set now [expr {[lindex $row 2] > 0.6}]
        if {$now && !$high} {
            incr rises
        }
        set high $now
    }
    if {$number < 2} {
        error "plain_run: $path holds $number lines"
    }
    set challenge 0
    foreach bit [lrange [lindex $rows 0] 4 10] weight {1 2 4 8 16 32 64} {
        incr challenge [expr {$bit > 0.6 ? $weight : 0}]
    }
    set last [lindex $rows end]
    dict set result challenge $challenge
    dict set result ro_rises $rises
    dict set result br_final [expr {[lindex $last 1] > 0.6}]
    dict set result response [expr {[lindex $last 3] > 0.6}]
    return $result
}

# both evaluations of challenge 9, run once for the tests below; a failed run
# fails every test without being run again
proc both_runs {} {
    global check_bench check_plain check_error
    if {[info exists check_error]} {
        error $check_error
    }
    if {[info exists check_plain]} {
        return
    }
    try {
        set found [tf::crp_records [margin_run [tf::project_copy margin_check-bench tests/faults/margin_one_challenge.patch]]]
        if {[llength $found] != 1} {
            error "the one-challenge bench printed [llength $found] records, not 1: $found"
        }
        set check_bench [lindex $found 0]
        set check_plain [plain_run margin_check-plain]
    } on error message {
        set check_error $message
        error $message
    }
}

# the release is 5.5 ns, the window 100 ns and the step 20 ps in both decks
test margin_check-1.1 {the bench and the plain deck evaluate the same challenge} -body {
    both_runs
    list [lindex $check_bench 1] [dict get $check_plain challenge]
} -result {9 9}

test margin_check-1.2 {the RO period agrees within 2 ps} -body {
    both_runs
    set period [expr {1e12 * ([dict get $check_plain ro_last_rise] - [dict get $check_plain ro_first_rise]) \
                          / ([dict get $check_plain ro_rises] - 1)}]
    set difference [expr {abs([lindex $check_bench 8] - $period)}]
    expr {$difference <= 2 ? "agree" : "bench [lindex $check_bench 8] ps, plain $period ps"}
} -result agree

test margin_check-1.3 {the converged flag is the plain deck's last BR crossing against release plus 100 ns} -body {
    both_runs
    set converged [expr {[dict get $check_plain br_last_cross] <= 5.5e-9 + 100e-9}]
    expr {[lindex $check_bench 3] == $converged ? "agree" : "bench [lindex $check_bench 3], plain $converged"}
} -result agree

test margin_check-1.4 {the last BR rise agrees within the 20 ps step} -body {
    both_runs
    set rise [expr {1e12 * [dict get $check_plain br_last_rise]}]
    set difference [expr {abs([lindex $check_bench 6] - $rise)}]
    expr {$difference <= 20 ? "agree" : "bench [lindex $check_bench 6] ps, plain $rise ps"}
} -result agree

test margin_check-1.5 {the first RO rise, the release and the final levels agree} -body {
    both_runs
    set first [expr {round(1e12 * [dict get $check_plain ro_first_rise])}]
    list [expr {abs([lindex $check_bench 7] - $first) <= 20}] [lindex $check_bench 5] \
        [expr {[lindex $check_bench 2] == [dict get $check_plain response]}] \
        [expr {[lindex $check_bench 4] == [dict get $check_plain br_final]}]
} -result {1 5500 1 1}

# the stand-in copy of the margin bench, run by ngspice alone with vdd set as
# signoff sets it; returns the folder that holds its run.log
proc standin_run {name} {
    set exe [auto_execok ngspice]
    if {$exe eq ""} {
        error "standin_run: ngspice is not on PATH"
    }
    set dir [file normalize [tf::patched_copy $name tests/faults/margin_standin.patch]]
    set f [open [file join $dir benches cfpuf_margin.sp]]
    set lines [split [read $f] \n]
    close $f
    set f [open [file join $dir run.sp] w]
    puts $f [join [linsert $lines 1 ".param vdd = 1.2"] \n]
    close $f
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1"
    close $f

    set here [pwd]
    cd $dir
    try {
        lassign [tf::run {*}$exe -b run.sp] code log
    } finally {
        cd $here
    }
    set f [open [file join $dir run.log] w]
    puts $f $log
    close $f
    if {$code != 0} {
        error "standin_run: ngspice exited $code on the stand-in deck:\n$log"
    }
    return $dir
}

# last BR edge 99.9 ns after release: 0 a rise, 2 a fall after a rise at 97.9 ns;
# 100.1 ns: 1 a rise, 3 a fall after a rise at 98.1 ns
test margin_check-2.1 {a last BR edge at 99.9 ns after release is converged, at 100.1 ns it is not} -body {
    tf::crp_records [standin_run margin_check-2.1]
} -result {{xdut 0 1 1 1 5500 105400 7025 4000} {xdut 1 1 0 1 5500 105600 7025 4000} {xdut 2 0 1 0 5500 103400 7025 5000} {xdut 3 1 0 0 5500 103600 7025 5000}}

test margin_check-2.2 {the post script reads the stand-in's records as written} -body {
    set dir [standin_run margin_check-2.2]
    set env(SIGNOFF_DIR) $dir
    try {
        tf::run $python benches/cfpuf_margin_post.py --challenges [file join $dir tests cases challenges16.txt]
    } finally {
        unset env(SIGNOFF_DIR)
    }
} -result {0 {conv_frac = 0.5
p1 = 0.75
t_br_mean_ns = 99
t_ro_median_ns = 4.5}}

cleanupTests
