package require tcltest 2.5
namespace import -force tcltest::*

test broken-1 {passes} -body {expr {1 + 1}} -result 2
this_command_does_not_exist

cleanupTests
