package require tcltest 2.5
namespace import -force tcltest::*

test mixed-1 {passes} -body {expr {1 + 1}} -result 2
test mixed-2 {fails} -body {expr {1 + 1}} -result 3
tf::listed_miss mixed-3 "fails, and is listed"
test mixed-3 {fails, listed} -body {expr {1 + 1}} -result 4

cleanupTests
