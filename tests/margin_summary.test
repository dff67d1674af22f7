package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set python build/venv/bin/python
set challenges tests/cases/margin_challenges4.txt

# a signoff --out folder holding the given cases as the run logs of samples,
# each case as {case point}
proc margin_out {name args} {
    set out [tf::run_dir $name]
    foreach item $args {
        lassign $item case point
        set folder [file join $out spec cfpuf_margin $point]
        file mkdir $folder
        file copy tests/cases/margin_$case.txt [file join $folder run.log]
    }
    return $out
}

# the body rows of the printed table, and the listed responses
proc table_rows {text} {
    lrange [lsearch -all -inline [split $text \n] "| *"] 1 end
}
proc listed {text} {
    lsearch -all -inline [split $text \n] "- *"
}

proc summary {args} {
    if {![file executable $::python]} {
        error "$::python is missing: make test sets up the venv"
    }
    return [tf::run $::python benches/margin_summary.py --challenges $::challenges {*}$args]
}

test margin-1.1 {two corners, hand-computed} -body {
    set tt [margin_out margin-1.1-tt {tt_sample1 tt_sample_1} {tt_sample2 tt_sample_2}]
    set ss [margin_out margin-1.1-ss {ss_sample1 ss_sample_1}]
    lassign [summary $tt $ss] code out
    list $code [table_rows $out]
} -result {0 {{| ss | 125 | 1 | 4 | 75.0 % | 50.00 | 132.25 | 145.00 | 6.050 | 6.185 | 0.250 | 0 | 3 of 4 |} {| tt | 27 | 2 | 8 | 87.5 % | 30.00 | 99.00 | 120.00 | 4.050 | 4.430 | 0.625 | 1 | 6 of 7 |}}}

test margin-1.2 {two corners and a run without mismatch in one folder are kept apart} -body {
    set out [margin_out margin-1.2 {tt_sample1 tt_sample_1} {ss_sample1 ss_sample_1} {tt_sample2 tt_sample_2} {tt_sample1 tt}]
    lassign [summary $out] code text
    list $code [table_rows $text]
} -result {0 {{| ss | 125 | 1 | 4 | 75.0 % | 50.00 | 132.25 | 145.00 | 6.050 | 6.185 | 0.250 | 0 | 3 of 4 |} {| tt | 27 | 2 | 8 | 87.5 % | 30.00 | 99.00 | 120.00 | 4.050 | 4.430 | 0.625 | 1 | 6 of 7 |} {| tt | 27 | 1 nominal | 4 | 75.0 % | 30.00 | 111.00 | 120.00 | 4.050 | 4.185 | 0.500 | 1 | 2 of 3 |}}}

test margin-1.5 {samples and a run without mismatch stay apart in the folders that signoff names under --at} -body {
    set out [margin_out margin-1.5 {tt_sample1 tt_temp_27.0_sample_1} {tt_sample2 tt_temp_27.0_sample_2} {tt_sample1 tt_temp_27.0}]
    lassign [summary $out] code text
    list $code [table_rows $text]
} -result {0 {{| tt | 27 | 2 | 8 | 87.5 % | 30.00 | 99.00 | 120.00 | 4.050 | 4.430 | 0.625 | 1 | 6 of 7 |} {| tt | 27 | 1 nominal | 4 | 75.0 % | 30.00 | 111.00 | 120.00 | 4.050 | 4.185 | 0.500 | 1 | 2 of 3 |}}}

test margin-1.6 {--nominal lists each evaluation of the run without mismatch, and none of the samples} -body {
    set out [margin_out margin-1.6 {tt_sample2 tt_temp_27.0_sample_1} {tt_sample1 tt_temp_27.0}]
    lassign [summary --nominal $out] code text
    set lines [split [string trim $text] \n]
    set at [lsearch -glob $lines "| corner | temp (C) | challenge |*"]
    list $code [lrange $lines [expr {$at + 2}] end]
} -result {0 {{| tt | 27 | 0 | 0 | - | yes | 4.000 |} {| tt | 27 | 9 | 1 | - | yes | 4.200 |} {| tt | 27 | 18 | 1 | 120.30 | no | 3.800 |} {| tt | 27 | 27 | 0 | - | yes | 4.100 |}}}

test margin-1.7 {--bench reads the run logs of another bench, and the default bench's folder is then missing} -body {
    set out [tf::run_dir margin-1.7]
    set folder [file join $out spec cfpuf_drift tt_temp_27.0]
    file mkdir $folder
    file copy tests/cases/margin_tt_sample1.txt [file join $folder run.log]
    lassign [summary --bench cfpuf_drift $out] code text
    lassign [summary $out] refused message
    list $code [lindex [table_rows $text] 0] $refused [string match "*no run folder*spec/cfpuf_margin*" $message]
} -result {0 {| tt | 27 | 1 nominal | 4 | 75.0 % | 30.00 | 111.00 | 120.00 | 4.050 | 4.185 | 0.500 | 1 | 2 of 3 |} 1 1}

test margin-1.3 {each response other than the RO tap's level is listed, with the last BR pulse where measured} -body {
    set tt [margin_out margin-1.3-tt {tt_sample1 tt_sample_1} {tt_sample2 tt_sample_2}]
    set ss [margin_out margin-1.3-ss {ss_sample1 ss_sample_1}]
    lassign [summary $tt $ss] code out
    set lines [listed $out]
    list $code [llength $lines] \
        [string match "- *margin-1.3-ss/spec/cfpuf_margin/ss_sample_1/run.log, challenge 18: resp 0, BR tap's last rise at 25.500 ns, RO tap 1.200 V" [lindex $lines 0]] \
        [string match "- *margin-1.3-tt/spec/cfpuf_margin/tt_sample_1/run.log, challenge 18: resp 1, BR tap's last rise at 125.500 ns, RO tap 0.000 V, last BR pulse 300 ps" [lindex $lines 1]]
} -result {0 2 1 1}

test margin-1.4 {the post script prints one sample's figures} -body {
    set out [margin_out margin-1.3 {tt_sample1 tt_sample_1}]
    set env(SIGNOFF_DIR) [file join $out spec cfpuf_margin tt_sample_1]
    try {
        tf::run $python benches/cfpuf_margin_post.py --challenges $challenges
    } finally {
        unset env(SIGNOFF_DIR)
    }
} -result {0 {conv_frac = 0.75
p1 = 0.5
t_br_mean_ns = 53.3333
t_ro_median_ns = 4.05}}

test margin-2.1 {a garbled record fails, naming the line and the field} -body {
    set out [margin_out margin-2.1 {tt_sample1 tt_sample_1} {garbled tt_sample_2}]
    summary $out
} -match glob -result {1 {margin_summary: error: *tt_sample_2/run.log line 8: t_ro_first_rise_ps '620O' is not a whole number}}

test margin-2.2 {a missing folder fails, naming it} -body {
    summary [tf::run_dir margin-2.2]
} -match glob -result {1 {margin_summary: error: *margin-2.2: no run folder *margin-2.2/spec/cfpuf_margin}}

test margin-2.3 {a repeated record fails} -body {
    summary [margin_out margin-2.3 {repeated tt_sample_1}]
} -match glob -result {1 {margin_summary: error: *run.log line 8: challenge 9 is recorded twice}}

test margin-2.4 {a record out of order fails} -body {
    summary [margin_out margin-2.4 {out_of_order tt_sample_1}]
} -match glob -result {1 {margin_summary: error: *run.log line 7: challenge 18 is out of order, expected 9}}

test margin-2.5 {a missing record fails, naming the challenge} -body {
    summary [margin_out margin-2.5 {missing tt_sample_1}]
} -match glob -result {1 {margin_summary: error: *run.log: no record of challenge 27}}

test margin-2.6 {a run at another temperature than its corner's fails} -body {
    summary [margin_out margin-2.6 {wrong_temp ss_sample_1}]
} -match glob -result {1 {margin_summary: error: *run.log: the analysis ran at 27.000000 C, not the corner's 125 C}}

test margin-2.7 {the post script fails on a missing record} -body {
    set out [margin_out margin-2.7 {missing tt_sample_1}]
    set env(SIGNOFF_DIR) [file join $out spec cfpuf_margin tt_sample_1]
    try {
        tf::run $python benches/cfpuf_margin_post.py --challenges $challenges
    } finally {
        unset env(SIGNOFF_DIR)
    }
} -match glob -result {1 {cfpuf_margin_post: error: *run.log: no record of challenge 27}}

test margin-2.8 {challenge 128 in the challenge list fails, naming the list} -body {
    set out [margin_out margin-2.8 {record_127 tt_sample_1}]
    tf::run $python benches/margin_summary.py --challenges tests/cases/margin_challenges_with_128.txt $out
} -result {1 {margin_summary: error: tests/cases/margin_challenges_with_128.txt: '128' is not a challenge from 0 to 127}}

test margin-2.9 {challenge 127 in the list and in a record is read} -body {
    set out [margin_out margin-2.9 {record_127 tt_sample_1}]
    lassign [tf::run $python benches/margin_summary.py --challenges tests/cases/margin_challenges_with_127.txt $out] code text
    list $code [table_rows $text]
} -result {0 {{| tt | 27 | 1 | 4 | 75.0 % | 30.00 | 111.00 | 120.00 | 4.050 | 4.185 | 0.500 | 1 | 0 of 0 |}}}

foreach {id case challenge} {2.10 record_128 128 2.11 record_negative_challenge -1} {
    test margin-$id "challenge $challenge in a record fails, naming the line" -body {
        summary [margin_out margin-$id [list $case tt_sample_1]]
    } -match glob -result "1 {margin_summary: error: *run.log line 9: challenge $challenge is not from 0 to 127}"
}

test margin-2.12 {a zero RO period fails, naming the line} -body {
    summary [margin_out margin-2.12 {zero_period tt_sample_1}]
} -match glob -result {1 {margin_summary: error: *run.log line 8: t_ro_period_ps '0' is not a positive number}}

set id 13
foreach flag {response converged br_final} {
    foreach {value case message} {
        2 2 "$flag is 2, not 0 or 1"
        -1 minus1 "$flag is -1, not 0 or 1"
        x text "$flag 'x' is not a whole number"
    } {
        test margin-2.$id "$flag $value fails, naming the line" -body {
            summary [margin_out margin-2.$id [list ${flag}_$case tt_sample_1]]
        } -match glob -result "1 {margin_summary: error: *run.log line 8: [subst $message]}"
        incr id
    }
}

test margin-2.22 {a negative release fails, naming the line} -body {
    summary [margin_out margin-2.22 {negative_release tt_sample_1}]
} -match glob -result {1 {margin_summary: error: *run.log line 8: t_release_ps is negative}}

test margin-2.23 {a BR rise before the release fails} -body {
    summary [margin_out margin-2.23 {rise_before_release tt_sample_1}]
} -match glob -result {1 {margin_summary: error: *run.log line 8: t_br_last_rise_ps 5000 is neither -1 nor after the release at 5500}}

test margin-2.24 {a BR rise at the release fails} -body {
    summary [margin_out margin-2.24 {rise_at_release tt_sample_1}]
} -match glob -result {1 {margin_summary: error: *run.log line 8: t_br_last_rise_ps 5500 is neither -1 nor after the release at 5500}}

test margin-2.25 {a first RO rise at the release fails} -body {
    summary [margin_out margin-2.25 {ro_at_release tt_sample_1}]
} -match glob -result {1 {margin_summary: error: *run.log line 8: t_ro_first_rise_ps 5500 is not after the release at 5500}}

test margin-2.26 {BR and RO rises 1 ps after the release are read} -body {
    lassign [summary [margin_out margin-2.26 {rises_just_after_release tt_sample_1}]] code text
    list $code [table_rows $text]
} -result {0 {{| tt | 27 | 1 | 4 | 75.0 % | 10.00 | 28.00 | 30.00 | 4.050 | 4.185 | 0.500 | 1 | 0 of 0 |}}}

foreach {id case temp} {2.27 temp_high_off 27.011000 2.28 temp_low_off 26.989000} {
    test margin-$id "an analysis at $temp C against the corner's 27 C fails" -body {
        summary [margin_out margin-$id [list $case tt_sample_1]]
    } -match glob -result "1 {margin_summary: error: *run.log: the analysis ran at $temp C, not the corner's 27 C}"
}

foreach {id case temp} {2.29 temp_high_near 27.009 2.30 temp_low_near 26.991} {
    test margin-$id "an analysis at $temp C is read as the corner's 27 C" -body {
        lassign [summary [margin_out margin-$id [list $case tt_sample_1]]] code text
        list $code [table_rows $text]
    } -result {0 {{| tt | 27 | 1 | 4 | 75.0 % | 30.00 | 111.00 | 120.00 | 4.050 | 4.185 | 0.500 | 1 | 0 of 0 |}}}
}

test margin-3.1 {the committed challenge list is the 16 of the plan} -body {
    set f [open tests/cases/challenges16.txt]
    set list [split [string trim [read $f]] \n]
    close $f
    set list
} -result {0 9 18 27 36 45 54 63 64 73 82 91 100 109 118 127}

cleanupTests
