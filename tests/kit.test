package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set nokit tests/cases/nokit.toml

test kit-1.1 {the kit nokit is refused} -body {
    expr {[lindex [tf::signoff validate $nokit] 0] != 0}
} -result 1

test kit-1.2 {the same configuration with the specification's kit validates} -body {
    set f [open signoff/taffeta.limits.toml]
    regexp -line {^kit\s*=\s*"([^"]+)"} [read $f] -> kit
    close $f
    set f [open $nokit]
    set text [read $f]
    close $f
    set out [tf::run_dir kit-1.2]
    file mkdir $out
    set control [file join $out project_kit.toml]
    set f [open $control w]
    puts -nonewline $f [string map [list {kit = "nokit"} "kit = \"$kit\""] $text]
    close $f
    list [regexp -all {kit = "nokit"} $text] [lindex [tf::signoff validate $control] 0]
} -result {1 0}

cleanupTests
