package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# The stand-in's outputs are delayed copies of rst's linear fall, and the
# measures interpolate linearly inside that fall, so a figure reads its planted
# value up to rounding. 0.1 ps keeps the 10.5 ps case clear of the 10 ps limit.
set tolerance 0.1

# BENCH on the stand-in core at tt, 27 C, both rst_fall values, with the
# shifts of tests/cases/reset_skew_SHIFTS.spice; returns the --out folder
proc reset_sim {name shifts {bench reset_skew}} {
    set out [tf::run_dir $name]
    lassign [tf::signoff sim tests/cases/reset_skew_standin.toml $bench \
                 -D shifts=tests/cases/reset_skew_$shifts.spice --schematic --corner tt \
                 --at temp=27 --out $out] code log
    # exit 1 only says a case misses a row or leaves it without a figure
    if {$code ni {0 1}} {
        error "signoff sim exited $code:\n$log"
    }
    return $out
}

# VALUE as EXPECTED when within the tolerance of it, else as read
proc near {value expected} {
    if {abs($value - $expected) <= $::tolerance} {
        return $expected
    }
    return $value
}

# for each rst_fall, c0_skew_ps, c1_skew_ps and release_skew_ps through their
# rows, each compared with its value in PLANTED
proc spread_read {name shifts planted} {
    set out [reset_sim $name $shifts]
    set read {}
    foreach row {reset_skew_challenge_0 reset_skew_challenge_1 reset_release_skew} \
        expected $planted {
        set figures [tf::figures $out $row]
        if {[llength $figures] != 2} {
            error "expected two $row figures in $out/spec/values.csv, found [llength $figures]"
        }
        foreach figure $figures {
            lassign $figure where value
            dict lappend read [dict get [tf::point $where] rst_fall] [near $value $expected]
        }
    }
    return [lsort -real -stride 2 $read]
}

# what each run log printed for NAME, sorted, with "none" for a blank
proc printed_sorted {out name} {
    set values {}
    foreach value [tf::printed $out reset_skew $name] {
        if {[regexp $tf::decimal $value]} {
            lappend values $value
        } elseif {$value eq ""} {
            lappend values none
        } else {
            error "$name printed as '$value' in $out"
        }
    }
    return [lsort $values]
}

test reset-1.1 {equal reset paths read no spread} -body {
    spread_read reset-1.1 even {0 0 0}
} -result {5e-11 {0 0 0} 1e-09 {0 0 0}}

test reset-1.2 {T_4 7 ps ahead of the rest reads 7 ps at challenge 0 only} -body {
    spread_read reset-1.2 t4_first {7 0 7}
} -result {5e-11 {7 0 7} 1e-09 {7 0 7}}

test reset-1.3 {T_4 7 ps after the rest reads 7 ps at challenge 0 only} -body {
    spread_read reset-1.3 t4_last {7 0 7}
} -result {5e-11 {7 0 7} 1e-09 {7 0 7}}

test reset-1.4 {B_4 20 ps late reads 20 ps at challenge 1 only} -body {
    spread_read reset-1.4 b4_late {0 20 20}
} -result {5e-11 {0 20 20} 1e-09 {0 20 20}}

test reset-1.5 {T_8 and B_8 10.5 ps apart, just past the row, read 10.5 ps} -body {
    spread_read reset-1.5 past_limit {10.5 10.5 10.5}
} -result {5e-11 {10.5 10.5 10.5} 1e-09 {10.5 10.5 10.5}}

# T_4, B_4, T_8 and B_8 lengthened by 1, 2, 3 and 4 ps
test reset-1.6 {each printed delay belongs to its net at its challenge} -body {
    set out [reset_sim reset-1.6 roles]
    set read {}
    foreach name {c0_br_nand_ps c0_br_nor_ps c0_ro_nor_ps c1_br_nand_ps c1_br_nor_ps c1_ro_nor_ps} \
        expected {101 103 104 102 104 103} {
        lappend read [lmap value [printed_sorted $out $name] {near $value $expected}]
    }
    set read
} -result {{101 101} {103 103} {104 104} {102 102} {104 104} {103 103}}

# a reset net that never crosses within the run; signoff then keeps no figure
# of the run, so the numbers are read from the run logs
test reset-2.1 {B_8 missing leaves both challenges and the row without a number} -body {
    set out [reset_sim reset-2.1 b8_missing]
    list {*}[lmap name {c0_skew_ps c1_skew_ps release_skew_ps} {printed_sorted $out $name}] \
        [tf::has_figure $out reset_release_skew]
} -result {{none none} {none none} {none none} 0}

test reset-2.2 {B_4 missing leaves challenge 1 and the row without a number} -body {
    set out [reset_sim reset-2.2 b4_missing]
    list {*}[lmap name {c0_skew_ps c1_skew_ps release_skew_ps} {printed_sorted $out $name}] \
        [tf::has_figure $out reset_release_skew]
} -result {{0 0} {none none} {none none} 0}

# the row's figure then rests on challenge 0's spread, kept across the second
# transient
test reset-2.3 {T_4 missing leaves challenge 0 and the row without a number} -body {
    set out [reset_sim reset-2.3 t4_missing]
    list {*}[lmap name {c0_skew_ps c1_skew_ps release_skew_ps} {printed_sorted $out $name}] \
        [tf::has_figure $out reset_release_skew]
} -result {{none none} {0 0} {none none} 0}

# T_8 goes to 1.2 V and back 105 ps and 165 ps into the run, and rst starts
# to fall at 300 ps
test reset-3.1 {a glitch on T_8 ahead of the release leaves every figure as it was} -body {
    set probe [reset_sim reset-3.1-probe t8_glitch reset_skew_glitch]
    set glitch [lmap name {glitch_up_ps glitch_down_ps} {
        set values [tf::printed $probe reset_skew_glitch $name]
        expr {[llength $values] == 1 && [regexp $tf::decimal [lindex $values 0]]
              && [lindex $values 0] < 300}
    }]

    set even [reset_sim reset-3.1-even even]
    set out [reset_sim reset-3.1 t8_glitch]
    set changed {}
    foreach name {rst_fall_ps c0_br_nand_ps c0_br_nor_ps c0_ro_nor_ps c0_skew_ps
                  c1_br_nand_ps c1_br_nor_ps c1_ro_nor_ps c1_skew_ps release_skew_ps} {
        if {[printed_sorted $out $name] ne [printed_sorted $even $name]} {
            lappend changed $name
        }
    }
    list $glitch $changed [spread_read reset-3.1-rows t8_glitch {0 0 0}]
} -result {{1 1} {} {5e-11 {0 0 0} 1e-09 {0 0 0}}}

test reset-4.1 {rst_fall_ps is the fall that signoff set} -body {
    set out [reset_sim reset-4.1 even]
    set read {}
    foreach figure [tf::figures $out reset_fall] {
        lassign $figure where value
        lappend read [dict get [tf::point $where] rst_fall] [format %g $value]
    }
    lsort -real -stride 2 $read
} -result {5e-11 50 1e-09 1000}

cleanupTests
