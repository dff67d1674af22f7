package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set python build/venv/bin/python
set plain_deck tests/cases/window_plain.sp

# end of the window (release at 5.5 ns plus 100 ns) and tap threshold, the
# same in the bench, the stand-in and the plain deck
set t_window_end 105.5e-9
set vh 0.6

proc record_of {dir challenge} {
    foreach record [tf::crp_records $dir] {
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
    global window_standin_dir window_standin_error
    if {[info exists window_standin_error]} {
        error $window_standin_error
    }
    if {[info exists window_standin_dir]} {
        return $window_standin_dir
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
        set window_standin_error $message
        error $message
    }
    set window_standin_dir $dir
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
    list [lmap record [tf::crp_records $dir] {lindex $record 1}] [llength [error_lines $dir]]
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

# the window bench on the schematics at tt, 27 C without mismatch, run by
# signoff in the copy DIR; returns the run's folder
proc window_run {dir} {
    set here [pwd]
    cd $dir
    try {
        lassign [tf::signoff sim signoff/characterise.toml cfpuf_window --schematic --corner tt \
                     --at temp=27 --samples 0 -j 1 --out out] code log
    } finally {
        cd $here
    }
    set run [file join $dir out spec cfpuf_window tt_temp_27.0]
    if {$code ni {0 1}} {
        error "signoff sim of cfpuf_window in $dir exited $code:\n$log"
    }
    if {![file exists [file join $run run.log]]} {
        error "signoff sim of cfpuf_window in $dir left no $run/run.log:\n$log"
    }
    return $run
}

# every crossing of LEVEL by SIGNAL as {time rise|fall}, interpolated linearly
# between the samples on either side; high is above LEVEL, as in the bench
proc crossings {wave signal level} {
    set times [dict get $wave time]
    set values [dict get $wave $signal]
    set found {}
    set high [expr {[lindex $values 0] > $level}]
    for {set i 1} {$i < [llength $values]} {incr i} {
        set now [expr {[lindex $values $i] > $level}]
        if {$now != $high} {
            set start [lindex $times [expr {$i - 1}]]
            set end [lindex $times $i]
            set before [lindex $values [expr {$i - 1}]]
            set after [lindex $values $i]
            set time [expr {$start + ($level - $before) * ($end - $start) / ($after - $before)}]
            lappend found [list $time [expr {$now ? "rise" : "fall"}]]
        }
        set high $now
    }
    return $found
}

# SIGNAL at TIME, interpolated linearly
proc level_at {wave signal time} {
    set times [dict get $wave time]
    set values [dict get $wave $signal]
    for {set i 1} {$i < [llength $times]} {incr i} {
        set end [lindex $times $i]
        if {$end >= $time} {
            set start [lindex $times [expr {$i - 1}]]
            set before [lindex $values [expr {$i - 1}]]
            set after [lindex $values $i]
            return [expr {$before + ($after - $before) * ($time - $start) / ($end - $start)}]
        }
    }
    error "level_at: $signal in [dict get $wave path] ends before [expr {1e9 * $time}] ns"
}

# the plain deck run by ngspice alone, and the record's figures measured here
# from its waveforms, times in seconds
proc plain_run {name} {
    global t_window_end vh
    lassign [tf::plain_run $name $::plain_deck {} 1] dir
    set names {v(br_tap) v(ro_tap) v(resp) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)}
    set wave [tf::wave_read [file join $dir taps.txt] $names]

    set challenge 0
    foreach bit {v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)} weight {1 2 4 8 16 32 64} {
        if {[lindex [dict get $wave $bit] 0] > $vh} {
            incr challenge $weight
        }
    }

    set ro_rises {}
    foreach crossing [crossings $wave v(ro_tap) $vh] {
        lassign $crossing time direction
        if {$direction eq "rise" && $time <= $t_window_end} {
            lappend ro_rises $time
        }
    }
    if {[llength $ro_rises] < 2} {
        error "plain_run: the RO tap rose [llength $ro_rises] times in the window"
    }
    set period [expr {([lindex $ro_rises end] - [lindex $ro_rises 0]) / ([llength $ro_rises] - 1)}]
    set t_read [expr {$t_window_end + 0.75 * $period}]

    set last_rise -1
    set last_edge -1
    foreach crossing [crossings $wave v(br_tap) $vh] {
        lassign $crossing time direction
        if {$time > $t_read} {
            break
        }
        set last_edge $time
        if {$direction eq "rise"} {
            set last_rise $time
        }
    }

    return [dict create challenge $challenge ro_first [lindex $ro_rises 0] period $period t_read $t_read \
                last_rise $last_rise converged [expr {$last_edge <= $t_window_end}] \
                response [expr {[level_at $wave v(resp) $t_read] > $vh}] \
                br_final [expr {[level_at $wave v(br_tap) $t_read] > $vh}]]
}

# both evaluations of challenge 45, run once for the tests below; a failed
# run fails every test without being run again
proc both_runs {} {
    global window_record window_plain window_runs_error
    if {[info exists window_runs_error]} {
        error $window_runs_error
    }
    if {[info exists window_plain]} {
        return
    }
    try {
        set found [tf::crp_records [window_run [tf::project_copy window_check-bench tests/faults/window_one_challenge.patch]]]
        if {[llength $found] != 1} {
            error "the one-challenge bench printed [llength $found] records, not 1: $found"
        }
        set window_record [lindex $found 0]
        set window_plain [plain_run window_check-plain]
    } on error message {
        set window_runs_error $message
        error $message
    }
}

test window_check-3.1 {the bench and the plain deck evaluate the same challenge} -body {
    both_runs
    list [lindex $window_record 1] [dict get $window_plain challenge]
} -result {45 45}

test window_check-3.2 {T_RO agrees within 2 ps} -body {
    both_runs
    set period [expr {1e12 * [dict get $window_plain period]}]
    expr {abs([lindex $window_record 8] - $period) <= 2 ? "agree" : "bench [lindex $window_record 8] ps, plain $period ps"}
} -result agree

test window_check-3.3 {the last BR rise up to the read agrees within the 20 ps step} -body {
    both_runs
    set rise [expr {1e12 * [dict get $window_plain last_rise]}]
    expr {abs([lindex $window_record 6] - $rise) <= 20 ? "agree" : "bench [lindex $window_record 6] ps, plain $rise ps"}
} -result agree

test window_check-3.4 {the converged flag, the response and the BR level at the read agree} -body {
    both_runs
    set plain [lmap name {response converged br_final} {dict get $window_plain $name}]
    set bench [lrange $window_record 2 4]
    expr {$bench eq $plain ? "agree" : "bench $bench, plain $plain"}
} -result agree

test window_check-3.5 {the release and the first RO rise agree} -body {
    both_runs
    set first [expr {1e12 * [dict get $window_plain ro_first]}]
    list [lindex $window_record 5] [expr {abs([lindex $window_record 7] - $first) <= 20}]
} -result {5500 1}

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
