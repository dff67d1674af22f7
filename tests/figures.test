package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# a run folder holding one of the cases as its spec/values.csv
proc values_case {name case} {
    set out [tf::run_dir $name]
    file mkdir [file join $out spec]
    file copy tests/cases/$case [file join $out spec values.csv]
    return $out
}

test figures-1.1 {a row's figures are read with their points} -body {
    tf::figures [values_case figures-1.1 values_two_rows.csv] skew
} -result {{{tt temp=-40} 0.0} {{ss temp=125} 1.25}}

test figures-1.2 {another row of the same file is left out} -body {
    tf::figures [values_case figures-1.2 values_two_rows.csv] core_area
} -result {{tt 113.05}}

test figures-2.1 {a missing file is an error naming it} -body {
    set out [tf::run_dir figures-2.1]
    tf::figures $out skew
} -returnCodes error -match glob -result "*figures-2.1/spec/values.csv does not exist"

test figures-2.2 {a value that is not a number is an error naming the line} -body {
    tf::figures [values_case figures-2.2 values_garbled.csv] skew
} -returnCodes error -match glob -result "*values.csv line 3: value '0.0ps' is not a number"

test figures-2.3 {a file without the header is an error} -body {
    tf::figures [values_case figures-2.3 values_no_header.csv] skew
} -returnCodes error -match glob -result "*values.csv line 1 is not the header*"

test figures-2.4 {a line cut short is an error naming the line} -body {
    tf::figures [values_case figures-2.4 values_truncated.csv] skew
} -returnCodes error -match glob -result "*values.csv line 3 has 2 fields, not 5*"

test figures-3.1 {a run with no values.csv has no figure} -body {
    tf::has_figure [tf::run_dir figures-3.1] skew
} -result 0

test figures-3.2 {a point is split into its corner and parameters} -body {
    tf::point "tt dly_t_ps=10.0 temp=27.0"
} -result {corner tt dly_t_ps 10.0 temp 27.0}

cleanupTests
