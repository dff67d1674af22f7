package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# the suite's runner on a folder of cases; returns {exit-code last-line output}
proc run_suite {folder} {
    lassign [tf::run [info nameofexecutable] tests/all.tcl -testdir tests/cases/$folder] code out
    return [list $code [lindex [split [string trimright $out \n] \n] end] $out]
}

test runner-1.1 {a failure fails the suite, a listed miss does not count} -body {
    lassign [run_suite runner_mixed] code last out
    list $code $last [string match "*listed miss: mixed-3: fails, and is listed*" $out]
} -result {1 {1 passed, 1 failed} 1}

test runner-1.2 {listed misses alone leave the suite passing} -body {
    lassign [run_suite runner_clean] code last out
    list $code $last [string match "*listed miss: clean-2: fails, and is listed*" $out] \
        [string match "*listed miss now passes, take it off the list: clean-3*" $out]
} -result {0 {3 passed, 0 failed} 1 1}

test runner-1.3 {a test file that stops with an error fails the suite} -body {
    lassign [run_suite runner_broken] code last out
    list $code $last
} -result {1 {1 passed, 1 failed}}

cleanupTests
