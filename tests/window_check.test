package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set python build/venv/bin/python

# the lines that the window bench prints for each challenge
proc records {dir} {
    set f [open [file join $dir run.log]]
    set text [read $f]
    close $f
    set found {}
    foreach line [regexp -all -inline -line {^crp,.*$} $text] {
        lappend found [lrange [split $line ,] 1 end]
    }
    return $found
}

proc record_of {dir challenge} {
    foreach record [records $dir] {
        if {[lindex $record 1] == $challenge} {
            return $record
        }
    }
    return none
}

proc error_lines {dir} {
    set f [open [file join $dir run.log]]
    set text [read $f]
    close $f
    return [regexp -all -inline -line {^cfpuf_window: error:.*$} $text]
}

# the post script on the run log in DIR
proc post {dir args} {
    if {![file executable $::python]} {
        error "$::python is missing: make test sets up the venv"
    }
    set ::env(SIGNOFF_DIR) $dir
    try {
        return [tf::run $::python benches/cfpuf_margin_post.py {*}$args]
    } finally {
        unset ::env(SIGNOFF_DIR)
    }
}

# the stand-in copy of the window bench, run once by ngspice alone with vdd
# set as signoff sets it; returns the folder that holds its run.log. a failed
# run fails every test that reads it without being run again.
proc standin_run {} {
    global standin_dir standin_error
    if {[info exists standin_error]} {
        error $standin_error
    }
    if {[info exists standin_dir]} {
        return $standin_dir
    }
    try {
        set exe [auto_execok ngspice]
        if {$exe eq ""} {
            error "standin_run: ngspice is not on PATH"
        }
        set dir [file normalize [tf::patched_copy window_check-standin tests/faults/window_standin.patch]]
        set f [open [file join $dir benches cfpuf_window.sp]]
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
    } on error message {
        set standin_error $message
        error $message
    }
    set standin_dir $dir
    return $dir
}

# record fields: core, challenge, response, converged, BR level at the read,
# release, last BR rise up to the read, first RO rise (ps), T_RO (ps).
# the RO tap of challenges 0 to 7 rises at 7.025 + 4 k ns, 25 times up to
# 105.5 ns, so T_RO = (103.025 - 7.025) / 24 = 4 ns and the read is at
# 105.5 + 0.75 * 4 = 108.5 ns.
# 0: last edge a rise at 5.5 + 99.9 = 105.4 ns, at most 105.5, converged
# 1: a rise at 105.6 ns, not converged
# 2: a fall at 105.4 ns after a rise at 103.4 ns, converged and low at the read
# 3: a fall at 105.6 ns after a rise at 103.6 ns, not converged
test window_check-1.1 {a last BR edge 99.9 ns after release is converged and one 100.1 ns after is not, as a rise and as a fall} -body {
    set dir [standin_run]
    lmap challenge {0 1 2 3} {record_of $dir $challenge}
} -result {{xdut 0 0 1 1 5500 105400 7025 4000} {xdut 1 1 0 1 5500 105600 7025 4000} {xdut 2 0 1 0 5500 103400 7025 4000} {xdut 3 0 0 0 5500 103600 7025 4000}}

# 4: fall at 100 ns, rise at 108.4 ns, before the read at 108.5 ns, so that rise
#    is the last, not converged, and high at the read
# 5: rise at 60 ns, fall at 100 ns (94.5 ns after release), rise at 108.6 ns
#    after the read, so the last rise is at 60 ns, converged, low at the read
test window_check-1.2 {a BR rise between the window's end and the read counts, and one after the read does not} -body {
    set dir [standin_run]
    lmap challenge {4 5} {record_of $dir $challenge}
} -result {{xdut 4 0 0 1 5500 108400 7025 4000} {xdut 5 0 1 0 5500 60000 7025 4000}}

# the BR tap of challenge 0. resp rises at 108.4 ns (6) and at 108.6 ns (7),
# and is high at the run's end in both
test window_check-1.3 {the response is resp's level at the read} -body {
    set dir [standin_run]
    lmap challenge {6 7} {record_of $dir $challenge}
} -result {{xdut 6 1 1 1 5500 105400 7025 4000} {xdut 7 0 1 1 5500 105400 7025 4000}}

# the run ends at 5.5 + 116.013 = 121.513 ns, so the read fits while
# 105.5 + 0.75 T_RO <= 121.513 ns, that is T_RO <= 16.013 / 0.75 = 21.3507 ns.
# 8: RO rises at 7.025 + 21.3 k ns, five up to 105.5 ns, so
#    T_RO = (92.225 - 7.025) / 4 = 21.3 ns and the read is at 121.475 ns.
#    the BR rise at 121.3 ns is the last, not converged, with resp high
test window_check-1.4 {an RO period of 21.3 ns reads inside the run} -body {
    record_of [standin_run] 8
} -result {xdut 8 1 0 1 5500 121300 7025 21300}

# 9: RO rises at 7.025 + 21.4 k ns, T_RO = (92.625 - 7.025) / 4 = 21.4 ns, read
#    at 105.5 + 16.05 = 121.55 ns, 37 ps after the run's end
test window_check-1.5 {an RO period of 21.4 ns gives an error line and no record} -body {
    set dir [standin_run]
    list [record_of $dir 9] [lsearch -all -inline [error_lines $dir] "*challenge 9:*"]
} -result {none {{cfpuf_window: error: challenge 9: T_RO 2.14E-08 s puts the read after the run's end}}}

# 10: the RO tap rises at 7.025 ns and next at 110 ns, after the window
test window_check-1.6 {an RO tap that rises once in the window gives an error line and no record} -body {
    set dir [standin_run]
    list [record_of $dir 10] [lsearch -all -inline [error_lines $dir] "*challenge 10:*"]
} -result {none {{cfpuf_window: error: challenge 10: the RO tap rose 1 times in the window, so T_RO is not measured}}}

test window_check-1.7 {the stand-in prints a record of challenges 0 to 8 in order, and two error lines} -body {
    set dir [standin_run]
    list [lmap record [records $dir] {lindex $record 1}] [llength [error_lines $dir]]
} -result {{0 1 2 3 4 5 6 7 8} 2}

# over challenges 0 to 8: converged at 0, 2, 5, 6 and 7, 5 / 9 = 0.555556;
# resp 1 at 1, 6 and 8, 3 / 9 = 0.333333; last BR rises after release 99.9,
# 100.1, 97.9, 98.1, 102.9, 54.5, 99.9, 99.9 and 115.8 ns, 869 / 9 = 96.5556;
# T_RO 4 ns eight times and 21.3 ns once, median 4
test window_check-2.1 {the post script's figures of the stand-in's records} -body {
    post [standin_run] --challenges tests/cases/window_challenges_0_8.txt
} -result {0 {conv_frac = 0.555556
p1 = 0.333333
t_br_mean_ns = 96.5556
t_ro_median_ns = 4}}

test window_check-2.2 {the post script fails on the stand-in's own list, naming the challenges without a record} -body {
    set dir [standin_run]
    post $dir --challenges [file join $dir tests cases challenges16.txt]
} -match glob -result {1 {cfpuf_margin_post: error: *window_check-standin/run.log: no record of challenge 9 10}}

test window_check-2.3 {the post script fails on the read past the run's end, naming the challenge} -body {
    post [standin_run] --challenges tests/cases/window_challenges_0_9.txt
} -match glob -result {1 {cfpuf_margin_post: error: *run.log: no record of challenge 9}}

test window_check-2.4 {the post script fails on the RO tap with one rise, naming the challenge} -body {
    post [standin_run] --challenges tests/cases/window_challenges_0_8_10.txt
} -match glob -result {1 {cfpuf_margin_post: error: *run.log: no record of challenge 10}}

# missing input
test window_check-4.1 {the post script of a copy whose challenge list is missing fails, naming the list} -body {
    set dir [tf::patched_copy window_check-4.1 tests/faults/window_standin.patch]
    file copy benches/cfpuf_margin_post.py benches/margin_summary.py [file join $dir benches]
    file delete [file join $dir tests cases challenges16.txt]
    file copy [file join [standin_run] run.log] $dir
    set ::env(SIGNOFF_DIR) $dir
    try {
        tf::run $python [file join $dir benches cfpuf_margin_post.py]
    } finally {
        unset ::env(SIGNOFF_DIR)
    }
} -match glob -result {1 {cfpuf_margin_post: error: *window_check-4.1/tests/cases/challenges16.txt: No such file or directory}}

cleanupTests
