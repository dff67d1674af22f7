package require tcltest 2.5
namespace import -force tcltest::*

test clean-1 {passes} -body {expr {1 + 1}} -result 2
tf::listed_miss clean-2 "fails, and is listed"
test clean-2 {fails, listed} -body {expr {1 + 1}} -result 4
tf::listed_miss clean-3 "listed, but passes"
test clean-3 {passes, listed} -body {expr {1 + 1}} -result 2

cleanupTests
