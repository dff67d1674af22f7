package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set python build/venv/bin/python

proc net_caps {netlist} {
    if {![file executable $::python]} {
        error "$::python is missing: make test sets up the venv"
    }
    return [tf::run $::python benches/net_caps.py $netlist]
}

# one column of the printed table's body, 0 for the pair
proc column {text index} {
    set values {}
    foreach row [lrange [lsearch -all -inline [split $text \n] "| *"] 1 end] {
        lappend values [string trim [lindex [split $row |] [expr {$index + 1}]]]
    }
    return $values
}

# t1 and b1 share 0.5 fF, t2 has 250 aF to VDD, b3 has 0.1 fF to ti3, t4 is
# continued on a second line, t7 has 1.5 fF to bi8 and 200 aF to VSS; the
# 9 fF of dummy_end is not in cfpuf_core
set clean [join {
    {| pair | top (fF) | bottom (fF) | top - bottom (fF) |}
    {|---|---|---|---|}
    {| t1/b1 | 1.500 | 1.500 | 0.000 |}
    {| t2/b2 | 2.250 | 2.000 | 0.250 |}
    {| t3/b3 | 3.000 | 3.100 | -0.100 |}
    {| t4/b4 | 4.000 | 4.000 | 0.000 |}
    {| t5/b5 | 5.000 | 5.000 | 0.000 |}
    {| t6/b6 | 6.000 | 6.000 | 0.000 |}
    {| t7/b7 | 8.700 | 7.000 | 1.700 |}
    {| t8/b8 | 8.000 | 8.000 | 0.000 |}
    {| ti1/bi1 | 1.000 | 1.000 | 0.000 |}
    {| ti2/bi2 | 1.000 | 1.000 | 0.000 |}
    {| ti3/bi3 | 1.100 | 1.000 | 0.100 |}
    {| ti4/bi4 | 1.000 | 1.000 | 0.000 |}
    {| ti5/bi5 | 1.000 | 1.000 | 0.000 |}
    {| ti6/bi6 | 1.000 | 1.000 | 0.000 |}
    {| ti7/bi7 | 1.000 | 1.000 | 0.000 |}
    {| ti8/bi8 | 1.000 | 2.500 | -1.500 |}
    {largest_difference_ff = 1.700 (t7/b7)}
} \n]

test net_caps-1.1 {clean case, hand-computed} -body {
    net_caps tests/cases/net_caps_clean.spice
} -result [list 0 $clean]

test net_caps-1.2 {largest difference on a top net, a smaller one the other way} -body {
    lassign [net_caps tests/cases/net_caps_top.spice] code out
    list $code [column $out 3] [lindex [split $out \n] end]
} -result {0 {0.000 0.000 0.400 0.000 0.000 0.000 0.000 0.000 0.000 0.000 0.000 0.000 -0.300 0.000 0.000 0.000} {largest_difference_ff = 0.400 (t3/b3)}}

test net_caps-1.3 {largest difference on a bottom net, a smaller one the other way} -body {
    lassign [net_caps tests/cases/net_caps_bottom.spice] code out
    list $code [column $out 3] [lindex [split $out \n] end]
} -result {0 {0.000 0.300 0.000 0.000 0.000 0.000 0.000 0.000 0.000 0.000 0.000 0.000 0.000 0.000 -0.500 0.000} {largest_difference_ff = -0.500 (ti7/bi7)}}

# a, p, plain, n, u, m, k, meg, g, t, fF, PF, plain decimal, E, A, MEG
test net_caps-1.4 {every SPICE suffix} -body {
    lassign [net_caps tests/cases/net_caps_suffixes.spice] code out
    list $code [column $out 1] [lsort -unique [column $out 2]]
} -result {0 {1.500 2.000 3.000 4.000 5.000 6.000 7.000 8.000 2.000 3.000 2.500 3.500 4.500 6.000 7.000 8.000} 1.000}

test net_caps-2.1 {a garbled value fails, naming the line and the capacitor} -body {
    net_caps tests/cases/net_caps_garbled_value.spice
} -result {1 {net_caps: error: tests/cases/net_caps_garbled_value.spice line 7: capacitor C3: value '0.12.3f' is not a number with a SPICE suffix}}

test net_caps-2.2 {a capacitor with one node fails, naming the line} -body {
    net_caps tests/cases/net_caps_garbled_nodes.spice
} -result {1 {net_caps: error: tests/cases/net_caps_garbled_nodes.spice line 36: capacitor C32 has 1 node, not 2}}

test net_caps-2.3 {a missing net fails, naming it} -body {
    net_caps tests/cases/net_caps_missing_net.spice
} -result {1 {net_caps: error: tests/cases/net_caps_missing_net.spice line 2: .subckt cfpuf_core has no net bi6}}

test net_caps-2.4 {a net without a capacitor fails, naming it} -body {
    net_caps tests/cases/net_caps_no_capacitor.spice
} -result {1 {net_caps: error: tests/cases/net_caps_no_capacitor.spice line 2: net ti1 of .subckt cfpuf_core has no capacitor}}

test net_caps-2.5 {a netlist of another cell fails} -body {
    net_caps tests/cases/net_caps_no_subckt.spice
} -result {1 {net_caps: error: tests/cases/net_caps_no_subckt.spice: no .subckt cfpuf_core}}

test net_caps-2.6 {a missing file fails, naming it} -body {
    net_caps [file join [tf::run_dir net_caps-2.6] absent.spice]
} -result {1 {net_caps: error: build/tests/net_caps-2.6/absent.spice: No such file or directory}}

test net_caps-2.7 {a folder is not read as a netlist} -body {
    net_caps tests/cases
} -result {1 {net_caps: error: tests/cases: Is a directory}}

test net_caps-2.8 {a negative value fails, naming the line and the capacitor} -body {
    net_caps tests/cases/net_caps_negative.spice
} -result {1 {net_caps: error: tests/cases/net_caps_negative.spice line 9: capacitor C5: value '-1f' is negative}}

test net_caps-2.9 {a parameter as a value fails, naming the line} -body {
    net_caps tests/cases/net_caps_parameter.spice
} -result {1 {net_caps: error: tests/cases/net_caps_parameter.spice line 24: capacitor C20: value '{cwire}' is an expression, not a number with a SPICE suffix}}

test net_caps-2.10 {an expression with spaces is named as the value, not counted as nodes} -body {
    net_caps tests/cases/net_caps_expression.spice
} -result {1 {net_caps: error: tests/cases/net_caps_expression.spice line 24: capacitor C20: value '{ 2 * cwire }' is an expression, not a number with a SPICE suffix}}

test net_caps-2.11 {a quoted expression as a value fails, naming the line} -body {
    net_caps tests/cases/net_caps_quoted.spice
} -result {1 {net_caps: error: tests/cases/net_caps_quoted.spice line 24: capacitor C20: value ''2*cwire'' is an expression, not a number with a SPICE suffix}}

test net_caps-2.12 {a second .subckt cfpuf_core fails, naming both lines} -body {
    net_caps tests/cases/net_caps_second_core.spice
} -result {1 {net_caps: error: tests/cases/net_caps_second_core.spice line 39: a second .subckt cfpuf_core, the first is on line 2}}

test net_caps-2.13 {a .subckt inside cfpuf_core fails, naming its line} -body {
    net_caps tests/cases/net_caps_nested.spice
} -result {1 {net_caps: error: tests/cases/net_caps_nested.spice line 21: a .subckt inside .subckt cfpuf_core}}

test net_caps-2.14 {a missing .ends at the end of the file fails, naming the .subckt line} -body {
    net_caps tests/cases/net_caps_no_ends.spice
} -result {1 {net_caps: error: tests/cases/net_caps_no_ends.spice line 2: .subckt cfpuf_core has no .ends}}

test net_caps-2.15 {a missing .ends before the next cell fails at that cell's .subckt line} -body {
    net_caps tests/cases/net_caps_no_ends_next.spice
} -result {1 {net_caps: error: tests/cases/net_caps_no_ends_next.spice line 37: a .subckt inside .subckt cfpuf_core}}

# the same sums as net_caps_top.spice
test net_caps-3.1 {a cell after cfpuf_core is left out, because its nets t1, t3 and bi5 are its own} -body {
    set top [net_caps tests/cases/net_caps_top.spice]
    list [lindex $top 0] [expr {[net_caps tests/cases/net_caps_second_subckt.spice] eq $top}]
} -result {0 1}

test net_caps-3.2 {cfpuf_core defined inside another cell is read alone, because its .ends closes it} -body {
    set top [net_caps tests/cases/net_caps_top.spice]
    list [lindex $top 0] [expr {[net_caps tests/cases/net_caps_nested_core.spice] eq $top}]
} -result {0 1}

cleanupTests
