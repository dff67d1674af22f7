package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
tcltest::configure -testdir $here -tmpdir [file join $tf::root build tests tmp] {*}$argv
file mkdir [tcltest::temporaryDirectory]

# counts are read here at the end, so no file may print and reset them
set tcltest::testSingleFile false

# a listed miss that fails is moved from the failures to the misses
rename tcltest::test tcltest::test_counted
proc tcltest::test {name args} {
    set before $tcltest::numTests(Failed)
    uplevel 1 [list tcltest::test_counted $name {*}$args]
    if {![dict exists $tf::misses $name]} {
        return
    }
    if {$tcltest::numTests(Failed) > $before} {
        incr tcltest::numTests(Failed) -1
        lappend ::missed $name
    } else {
        lappend ::miss_passed $name
    }
}
set missed {}
set miss_passed {}

set file_errors 0
foreach file [lsort [glob -nocomplain -directory [tcltest::testsDirectory] *.test]] {
    puts [file tail $file]
    if {[catch {source $file} message]} {
        puts "test file error: [file tail $file]: $message"
        incr file_errors
    }
}

foreach name $missed {
    puts "listed miss: $name: [dict get $tf::misses $name]"
}
foreach name $miss_passed {
    puts "listed miss now passes, take it off the list: $name"
}

set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) + $file_errors}]
# tests are skipped only when -match or -skip is given; make test gives neither
set skipped $tcltest::numTests(Skipped)
if {$passed + $failed + [llength $missed] == 0} {
    puts "no test ran"
    incr failed
}
if {$failed && [llength $tcltest::failFiles]} {
    puts "files with failing tests: $tcltest::failFiles"
}
if {[llength $missed]} {
    puts "listed misses: [llength $missed]"
}
if {$skipped} {
    puts "$passed passed, $failed failed, $skipped skipped"
} else {
    puts "$passed passed, $failed failed"
}
exit [expr {$failed > 0}]
