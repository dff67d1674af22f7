package require tcltest 2.5
namespace import -force tcltest::*
source [file join $tf::root tests common.tcl]

test later-1 {passes, after common.tcl is sourced again} -body {expr {1 + 1}} -result 2

cleanupTests
