package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# reset_skew on the stand-in core at tt, 27 C, both rst_fall values, with the
# shifts of tests/cases/reset_skew_SHIFTS.spice; returns the --out folder
proc reset_sim {name shifts} {
    set out [tf::run_dir $name]
    lassign [tf::signoff sim tests/cases/reset_skew_standin.toml reset_skew \
                 -D shifts=tests/cases/reset_skew_$shifts.spice --schematic --corner tt \
                 --at temp=27 --out $out] code log
    # exit 1 only says a case misses the row
    if {$code ni {0 1}} {
        error "signoff sim exited $code:\n$log"
    }
    return $out
}

# for each rst_fall, whether release_skew_ps and start_skew_ps read the
# planted spread within the deck's 0.5 ps step
proc spread_read {name shifts release start} {
    set out [reset_sim $name $shifts]
    set read {}
    foreach {row planted} [list reset_release_skew $release reset_start_skew $start] {
        set figures [tf::figures $out $row]
        if {[llength $figures] != 2} {
            error "expected two $row figures in $out/spec/values.csv, found [llength $figures]"
        }
        foreach figure $figures {
            lassign $figure where value
            dict lappend read [dict get [tf::point $where] rst_fall] \
                [expr {abs($value - $planted) <= 0.5}]
        }
    }
    return [lsort -real -stride 2 $read]
}

test reset-1.1 {equal reset paths read no spread} -body {
    spread_read reset-1.1 even 0 0
} -result {5e-11 {1 1} 1e-09 {1 1}}

test reset-1.2 {T_4 7 ps ahead of the rest reads 7 ps} -body {
    spread_read reset-1.2 t4_first 7 7
} -result {5e-11 {1 1} 1e-09 {1 1}}

test reset-1.3 {T_4 7 ps after the rest reads 7 ps} -body {
    spread_read reset-1.3 t4_last 7 7
} -result {5e-11 {1 1} 1e-09 {1 1}}

test reset-1.4 {T_8 and B_8 10.5 ps apart, just past the row, read 10.5 ps} -body {
    spread_read reset-1.4 past_limit 10.5 10.5
} -result {5e-11 {1 1} 1e-09 {1 1}}

test reset-1.5 {B_4 20 ps late counts in release_skew_ps and not in start_skew_ps} -body {
    spread_read reset-1.5 b4_late 20 0
} -result {5e-11 {1 1} 1e-09 {1 1}}

# a reset net that never crosses within the run
test reset-2.1 {B_8 missing leaves both figures without a number} -body {
    set out [reset_sim reset-2.1 b8_missing]
    set release [tf::printed $out reset_skew release_skew_ps]
    set start [tf::printed $out reset_skew start_skew_ps]
    list [llength $release] [lsearch -all -inline -regexp $release {[0-9]}] \
        [llength $start] [lsearch -all -inline -regexp $start {[0-9]}]
} -result {2 {} 2 {}}

test reset-2.2 {B_4 missing leaves release_skew_ps without a number and start_skew_ps at 0} -body {
    set out [reset_sim reset-2.2 b4_missing]
    set release [tf::printed $out reset_skew release_skew_ps]
    list [llength $release] [lsearch -all -inline -regexp $release {[0-9]}] \
        [tf::printed $out reset_skew start_skew_ps]
} -result {2 {} {0 0}}

cleanupTests
