package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set idd_deck benches/cfpuf_idd.sp

# the challenges on the deck's one foreach line, in its order
proc challenges {deck} {
    set f [open $deck]
    set text [read $f]
    close $f
    set found [regexp -all -inline -line {^\s*foreach challenge\s+(.*)$} $text]
    if {[llength $found] != 2} {
        error "$deck holds [expr {[llength $found] / 2}] 'foreach challenge' lines, not one"
    }
    return [regexp -all -inline {\S+} [lindex $found 1]]
}

# a copy of the deck with its challenges in reverse order; returns its path
proc reversed_deck {name} {
    set f [open $::idd_deck]
    set text [read $f]
    close $f
    set list [challenges $::idd_deck]
    regsub -line {^(\s*foreach challenge\s+).*$} $text "\\1[lreverse $list]" text
    set dir [tf::run_dir $name-deck]
    file mkdir $dir
    set copy [file join $dir [file tail $::idd_deck]]
    set f [open $copy w]
    puts -nonewline $f $text
    close $f
    if {[challenges $copy] ne [lreverse $list]} {
        error "the copy $copy does not hold the challenges reversed"
    }
    return $copy
}

# cfpuf_idd on the stand-in core at tt, 27 C, with -D settings SETTINGS
# (load=FILE, core=FILE, deck=PATH); returns {out exit-code}
proc idd_sim {name settings} {
    set out [tf::run_dir $name]
    set defines {}
    dict for {key value} $settings {
        lappend defines -D $key=$value
    }
    lassign [tf::signoff sim tests/cases/cfpuf_idd_standin.toml cfpuf_idd {*}$defines \
                 --schematic --corner tt --at temp=27 --out $out] code log
    # exit 1 only says the run misses the row or gave no value
    if {$code ni {0 1}} {
        error "signoff sim exited $code:\n$log"
    }
    return [list $out $code]
}

# the one supply_current figure of a run
proc idd_figure {out} {
    set figures [tf::figures $out supply_current]
    if {[llength $figures] != 1} {
        error "expected one supply_current figure in $out/spec/values.csv, found [llength $figures]"
    }
    return [lindex $figures 0 1]
}

# whether VALUE is within 0.01 uA of PLANTED
proc near {value planted} {
    return [expr {abs($value - $planted) <= 0.01}]
}

# for the stand-in's base_ua + slope_ua * n: whether each challenge's printed
# average and the row's figure read the planted currents, and the challenge
# whose current the figure took
proc planted_read {name load base slope {deck {}}} {
    set settings [dict create load tests/cases/cfpuf_idd_$load.spice]
    if {$deck ne ""} {
        dict set settings deck $deck
    }
    lassign [idd_sim $name $settings] out code
    set figure [idd_figure $out]
    set read {}
    set largest {}
    foreach challenge [challenges [expr {$deck eq "" ? $::idd_deck : $deck}]] {
        set planted [expr {$base + $slope * $challenge}]
        lappend read [near [lindex [tf::printed $out cfpuf_idd idd_c${challenge}_ua] 0] $planted]
        if {$largest eq "" || $planted > [lindex $largest 1]} {
            set largest [list $challenge $planted]
        }
    }
    return [list $code $read [near $figure [lindex $largest 1]] [lindex $largest 0]]
}

# the printed values of NAME in a run that gave none, with any that hold a
# digit
proc unprinted {out name} {
    set printed [tf::printed $out cfpuf_idd $name]
    return [list [llength $printed] [lsearch -all -inline -regexp $printed {[0-9]}]]
}

set list [challenges $idd_deck]
set last [tcl::mathfunc::max {*}$list]
set first [tcl::mathfunc::min {*}$list]
set ones [lrepeat [llength $list] 1]

test idd-1.1 {each challenge's average reads its planted current, and the figure the largest} -body {
    planted_read idd-1.1 rising 40 0.5
} -result [list 0 $ones 1 $last]

test idd-1.2 {the largest current is taken with the challenges in reverse order} -body {
    planted_read idd-1.2 rising 40 0.5 [reversed_deck idd-1.2]
} -result [list 0 $ones 1 $last]

test idd-1.3 {a current that falls with the challenge number reads its largest, the first challenge's} -body {
    planted_read idd-1.3 falling 110 -0.5
} -result [list 0 $ones 1 $first]

test idd-1.4 {the falling current with the challenges in reverse order} -body {
    planted_read idd-1.4 falling 110 -0.5 [reversed_deck idd-1.4]
} -result [list 0 $ones 1 $first]

test idd-1.5 {500 uA drawn only while rst is high is not counted} -body {
    lassign [idd_sim idd-1.5 {load tests/cases/cfpuf_idd_reset.spice}] out code
    list $code [near [idd_figure $out] 40]
} -result {0 1}

test idd-1.6 {100 uA over the second half of the window counts for half} -body {
    lassign [idd_sim idd-1.6 {load tests/cases/cfpuf_idd_late.spice}] out code
    list $code [near [idd_figure $out] 90]
} -result {0 1}

test idd-1.7 {151 uA reads past the row's 150 uA, and the row is missed} -body {
    lassign [idd_sim idd-1.7 {load tests/cases/cfpuf_idd_past_limit.spice}] out code
    set figure [idd_figure $out]
    list $code [near $figure 151] [expr {$figure > 150}]
} -result {1 1 1}

# no figure: the run exits 1 and prints idd_ua without a number
test idd-2.1 {80 uA pushed into the supply prints no figure rather than -80} -body {
    lassign [idd_sim idd-2.1 {load tests/cases/cfpuf_idd_into_supply.spice}] out code
    list $code [tf::has_figure $out supply_current] [unprinted $out idd_ua] \
        [lsort -unique [lmap challenge $::list {lindex [tf::printed $out cfpuf_idd idd_c${challenge}_ua] 0}]]
} -result {1 0 {1 {}} {{}}}

test idd-2.2 {a core without its ro_tap port gives no figure} -body {
    lassign [idd_sim idd-2.2 {core tests/cases/cfpuf_idd_no_port.spice}] out code
    list $code [tf::has_figure $out supply_current]
} -result {1 0}

test idd-2.3 {a core whose load line lost its value gives no figure, not 0} -body {
    lassign [idd_sim idd-2.3 {core tests/cases/cfpuf_idd_broken.spice}] out code
    list $code [tf::has_figure $out supply_current] [unprinted $out idd_ua]
} -result {1 0 {1 {}}}

test idd-2.4 {a run that stops inside its window leaves its challenge and the figure without a number} -body {
    lassign [idd_sim idd-2.4 {core tests/cases/cfpuf_idd_stops.spice}] out code
    set read {}
    set planted {}
    foreach challenge $::list {
        set printed [lindex [tf::printed $out cfpuf_idd idd_c${challenge}_ua] 0]
        lappend read [expr {$printed eq "" ? "none" : [near $printed 40]}]
        lappend planted [expr {$challenge & 64 ? "none" : 1}]
    }
    list $code [tf::has_figure $out supply_current] [unprinted $out idd_ua] \
        [expr {$read eq $planted}] [expr {"none" in $planted && 1 in $planted}]
} -result {1 0 {1 {}} 1 1}

cleanupTests
