package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# run the inv_stage generator in a folder of its own; returns {output folder}
proc generate {name environment} {
    set magic [tf::magic]
    set work [file join [tf::run_dir $name] mag]
    file mkdir $work
    foreach {key value} $environment {
        set ::env($key) $value
    }
    set generator [file join $tf::root layout inv_stage.tcl]
    cd $work
    lassign [tf::run {*}$magic $generator] - out
    cd $tf::root
    foreach {key value} $environment {
        unset ::env($key)
    }
    return [list $out $work]
}

test layout-1.1 {a garbled width is refused by name and writes no layout} -body {
    lassign [generate layout-1.1 {TF_wn wide}] out work
    list [string match "*TF_wn = 'wide' is not a number*" $out] \
        [file exists [file join $work inv_stage.mag]]
} -result {1 0}

test layout-1.2 {the default sizes build a clean layout} -body {
    lassign [generate layout-1.2 {}] out work
    list [string match "*tf::save: inv_stage: Magic full DRC errors: 0*" $out] \
        [file exists [file join $work inv_stage.mag]]
} -result {1 1}

cleanupTests
