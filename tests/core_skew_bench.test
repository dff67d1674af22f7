package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $tf::root benches core_skew.tcl]

set standin tests/cases/core_skew_standin.spice

# the symmetric stand-in reads under 0.01 ps at every block but S_8, which
# reads up to 0.15 ps from opening 3 because T_1 drives S_1 and a tap while
# B_1a drives only B_1b
set even_tolerance 0.02
set s8_tolerance 0.2

# the bench and the plain deck run the same circuit and time step, so they
# agree to about 0.005 ps
set plain_tolerance 0.1

# 1 fF on ti5 reads about 22 to 24 ps at S_4; 0.095 fF reads 2.26 ps
set sense_cap 1f
set past_limit_cap 0.095f

# crossings (s) of S_4 at challenge 0: top delays 100 and 120 ps, bottom 90
# and 100 ps, each path in its own drive's windows
proc good_times {} {
    dict create \
        in_t4_rise 1.0e-9 out_t4_rise 1.1e-9 in_t4_fall 10.0e-9 out_t4_fall 10.12e-9 \
        in_b4_rise 19.0e-9 out_b4_rise 19.09e-9 in_b4_fall 28.0e-9 out_b4_fall 28.1e-9
}

proc skews_rounded {times} {
    lmap item [core_skew::skews $times 4 open3_c0.sp] {
        lassign $item q edge skew
        list $q $edge [format %.3f $skew]
    }
}

# the devices whose lines open_core changed, as {device gate}, then the
# opened header's ports past VSS and the lines after the body
proc moved {cuts} {
    set lines [core_skew::statements $::standin]
    set opened [split [core_skew::open_core $lines $cuts $::standin] \n]
    set start [lsearch -regexp $lines {^\.subckt}]
    set end [lsearch -regexp $lines {^\.ends}]
    set body [lrange $lines $start+1 $end-1]
    set changed {}
    foreach old $body new [lrange $opened 1 [llength $body]] {
        if {$old ne $new} {
            lappend changed [list [lindex $new 0] [lindex $new 2]]
        }
    }
    set header [lindex $opened 0]
    list $changed [lindex $header 1] [lrange $header 15 end] \
        [lrange $opened [llength $body]+1 end]
}

# a copy of the stand-in with each {line replacement} of EDITS applied, in a
# run folder; returns its path
proc standin_copy {name reason edits} {
    set f [open $::standin]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    foreach {old new} $edits {
        set at [lsearch -all -exact $lines $old]
        if {[llength $at] != 1} {
            error "standin_copy: $::standin holds '$old' [llength $at] times, not once"
        }
        lset lines [lindex $at 0] $new
    }
    set dir [tf::run_dir $name-netlist]
    file mkdir $dir
    set path [file join $dir cfpuf_core.spice]
    set f [open $path w]
    puts $f "* Deliberate test bug: $reason"
    puts $f [join $lines \n]
    close $f
    return $path
}

proc planted {name cap} {
    standin_copy $name "$cap on ti5, the output of S_4's top path when straight" \
        [list ".ends cfpuf_core" "cplant ti5 VSS $cap\n.ends cfpuf_core"]
}

# core_skew through signoff sim on NETLIST at tt, 27 C; returns {out code log}
proc skew_sim {name netlist} {
    set out [tf::run_dir $name]
    lassign [tf::signoff sim tests/cases/core_skew_standin.toml core_skew \
                 -D netlist=$netlist --schematic --corner tt --at temp=27 --out $out] code log
    # exit 1 only says the row missed
    if {$code ni {0 1}} {
        error "signoff sim exited $code:\n$log"
    }
    return [list $out $code $log]
}

# every "name = number" line that the bench printed in a run, as a dict
proc printed {out} {
    set logs [glob -nocomplain -directory [file join $out spec core_skew] */command.log]
    if {[llength $logs] != 1} {
        error "printed: [llength $logs] command logs under $out/spec/core_skew, not one"
    }
    set f [open [lindex $logs 0]]
    set text [read $f]
    close $f
    set values [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\S+) = (\S+)$} $line - name value] || ![regexp $tf::decimal $value]} {
            error "printed: [lindex $logs 0] holds '$line', not a name and a number"
        }
        dict set values $name $value
    }
    return $values
}

# the per-edge skews of a run, name to value
proc edge_skews {values} {
    dict filter $values key s*_c*_open*_ps
}

# the 1 fF run, shared by the sense and plain cases
proc sense_run {} {
    if {![info exists ::sense_values]} {
        lassign [skew_sim core_skew-5.2 [planted core_skew-5.2 $::sense_cap]] out
        set ::sense_values [printed $out]
    }
    return $::sense_values
}

# the bench started straight, with the variables that signoff sets for a
# command. signoff sim stops at a missing schematic before any command
# starts, so the bench's own message is reached only this way.
proc bench_run {name netlist} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "bench_run: PDK_ROOT is not set, and the header reads the kit's models from it"
    }
    set dir [file normalize [tf::run_dir $name]]
    file mkdir $dir
    set header [file join $dir header.spice]
    set f [open $header w]
    puts $f ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27"
    close $f
    tf::run env SIGNOFF_NETLIST=$netlist SIGNOFF_HEADER=$header SIGNOFF_DIR=$dir \
        SIGNOFF_VDD=1.2 SIGNOFF_CORNER=tt SIGNOFF_TEMP=27 SIGNOFF_SEED=1 \
        [info nameofexecutable] benches/core_skew.tcl
}

# output
test core_skew-1.1 {a straight block keeps each path in its row} -body {
    list [core_skew::output 4 t 0] [core_skew::output 4 b 0]
} -result {ti5 bi5}

test core_skew-1.2 {a crossed block swaps the rows} -body {
    list [core_skew::output 4 t 1] [core_skew::output 4 b 1]
} -result {bi5 ti5}

test core_skew-1.3 {S_8 feeds position 1} -body {
    list [core_skew::output 8 t 0] [core_skew::output 8 b 0] \
        [core_skew::output 8 t 1] [core_skew::output 8 b 1]
} -result {ti1 bi1 bi1 ti1}

# worst
test core_skew-2.1 {the larger of two skews is kept in either order} -body {
    list [core_skew::worst {{4 rise 1.5} {4 fall 2.5}}] \
        [core_skew::worst {{4 rise 2.5} {4 fall 1.5}}]
} -result {{{4 2.5} 2.5} {{4 2.5} 2.5}}

test core_skew-2.2 {a negative skew of larger magnitude keeps its sign, the figure its magnitude} -body {
    list [core_skew::worst {{4 rise 1.5} {4 fall -2.5}}] \
        [core_skew::worst {{4 rise -2.5} {4 fall 1.5}}]
} -result {{{4 -2.5} 2.5} {{4 -2.5} 2.5}}

test core_skew-2.3 {each block keeps its own worst, the figure is the largest magnitude} -body {
    core_skew::worst {{3 rise 0.5} {5 fall -1.0} {3 fall -0.25} {5 rise 0.75}}
} -result {{3 0.5 5 -1.0} 1.0}

test core_skew-2.4 {no skew at all is an error} -body {
    core_skew::worst {}
} -returnCodes error -result {core_skew: no skew was measured}

# skews
test core_skew-3.1 {a good set reads top less bottom for each edge} -body {
    skews_rounded [good_times]
} -result {{4 rise 10.000} {4 fall 20.000}}

test core_skew-3.2 {a missing crossing is an error that names the deck} -body {
    skews_rounded [dict remove [good_times] out_b4_fall]
} -returnCodes error -result {core_skew: open3_c0.sp printed no out_b4_fall (a crossing of S_4's b path, fall, is missing)}

test core_skew-3.3 {a garbled crossing is an error that names the deck} -body {
    skews_rounded [dict replace [good_times] out_t4_rise failed]
} -returnCodes error -result {core_skew: open3_c0.sp printed out_t4_rise = failed, not a number}

test core_skew-3.4 {a path across two drive windows is an error that names the deck} -body {
    skews_rounded [dict replace [good_times] in_t4_fall 9.1e-9 out_t4_fall 9.22e-9]
} -returnCodes error -result {core_skew: open3_c0.sp: S_4's t path, fall, crosses at 9.1e-9 s and 9.22e-9 s, not within one drive window}

test core_skew-3.5 {two paths moved by one drive are an error that names the deck} -body {
    skews_rounded [dict replace [good_times] in_b4_rise 12.0e-9 out_b4_rise 12.09e-9 \
                       in_b4_fall 15.0e-9 out_b4_fall 15.1e-9]
} -returnCodes error -result {core_skew: open3_c0.sp: one drive moved both paths of S_4 (rise)}

# open_core
test core_skew-4.1 {a missing netlist is an error that names it} -body {
    core_skew::statements tests/cases/absent.spice
} -returnCodes error -result {core_skew: no netlist at tests/cases/absent.spice}

test core_skew-4.2 {a netlist without cfpuf_core is an error that names it} -body {
    core_skew::open_core [core_skew::statements cells/inv_stage.spice] {ti1 b1a} cells/inv_stage.spice
} -returnCodes error -result {core_skew: cells/inv_stage.spice has no .subckt cfpuf_core}

test core_skew-4.3 {the hierarchical schematic is refused, naming the net and the file} -body {
    core_skew::open_core [core_skew::statements cells/cfpuf_core.spice] {ti1 b1a} cells/cfpuf_core.spice
} -returnCodes error -result {core_skew: cells/cfpuf_core.spice: the gates on ti1 are 0 devices (), not one nfet and one pfet of a flat extracted inv_stage}

test core_skew-4.4 {a cfpuf_core without .ends is an error that names the file} -body {
    set lines [lsearch -all -inline -not -regexp [core_skew::statements $standin] {^\.ends}]
    core_skew::open_core $lines {ti1 b1a} $standin
} -returnCodes error -result "core_skew: $standin: .subckt cfpuf_core has no .ends"

test core_skew-4.5 {opening 1 moves exactly T_1's and B_1b's gates} -body {
    moved {ti1 b1a}
} -result {{{X0 ti1_drive} {X1 ti1_drive} {X4 b1a_drive} {X5 b1a_drive}} cfpuf_core_open {ti1_drive b1a_drive} {{xload_ti1 ti1 load_ti1 VDD VSS inv_stage} {xload_b1a b1a load_b1a VDD VSS inv_stage} .ends}}

test core_skew-4.6 {opening 3 moves exactly T_3's and B_3's gates} -body {
    moved {ti3 bi3}
} -result {{{X10 ti3_drive} {X11 ti3_drive} {X12 bi3_drive} {X13 bi3_drive}} cfpuf_core_open {ti3_drive bi3_drive} {{xload_ti3 ti3 load_ti3 VDD VSS inv_stage} {xload_bi3 bi3 load_bi3 VDD VSS inv_stage} .ends}}

# the stand-in through signoff sim
test core_skew-5.1 {the symmetric stand-in reads no skew and meets the row} -body {
    lassign [skew_sim core_skew-5.1 $standin] out code
    set skews [edge_skews [printed $out]]
    set off {}
    dict for {name value} $skews {
        set tolerance [expr {[string match s8_* $name] ? $s8_tolerance : $even_tolerance}]
        if {abs($value) > $tolerance} {
            lappend off $name
        }
    }
    list [dict size $skews] $off $code [llength [tf::figures $out core_skew]]
} -result {52 {} 0 1}

# ti5 is also T_5's input, and its slower edge shows at S_5 as about a tenth
# of S_4's skew
test core_skew-5.2 {1 fF on ti5 slows S_4's top path straight and its bottom path crossed} -body {
    set values [sense_run]
    set signs {}
    set s4 {}
    dict for {name value} [edge_skews $values] {
        if {[string match s4_* $name]} {
            lappend signs [expr {[string match *_c0_* $name] ? $value > 0 : $value < 0}]
            lappend s4 [expr {abs($value)}]
        }
    }
    set least [tcl::mathfunc::min {*}$s4]
    set loud {}
    dict for {name value} [edge_skews $values] {
        if {![string match s4_* $name] && abs($value) >= $least / 5} {
            lappend loud $name
        }
    }
    list $signs $loud [expr {[dict get $values skew_ps] == abs([dict get $values s4_skew_ps])}] \
        [expr {[dict get $values skew_ps] == [tcl::mathfunc::max {*}$s4]}]
} -result {{1 1 1 1 1 1 1 1} {} 1 1}

test core_skew-5.3 {0.095 fF on ti5 reads just over 2 ps and fails the row} -body {
    lassign [skew_sim core_skew-5.3 [planted core_skew-5.3 $past_limit_cap]] out code log
    set figures [tf::figures $out core_skew]
    if {[llength $figures] != 1} {
        error "expected one core_skew figure in $out/spec/values.csv, found [llength $figures]"
    }
    set value [lindex $figures 0 1]
    list $code [expr {$value > 2.0 && $value <= 2.5}] [regexp {row core_skew, missed} $log]
} -result {1 1 1}

# the plain deck reads a copy written with the cut, and measures with trig and targ
test core_skew-5.4 {S_4's skews at challenge 0 from opening 3 agree with a plain deck} -body {
    set values [sense_run]
    lassign [tf::plain_run core_skew-5.4 tests/cases/core_skew_plain.sp {} 1] dir log
    set plain {}
    foreach edge {rise fall} {
        if {![regexp -line "^plain_skew_${edge}_ps = (\\S+)$" $log - value]
                || ![regexp $tf::decimal $value]} {
            error "no number for plain_skew_${edge}_ps in the log of core_skew_plain.sp:\n$log"
        }
        dict set plain $edge $value
    }
    set agree [lmap edge {rise fall} {
        expr {abs([dict get $values s4_${edge}_c0_open3_ps] - [dict get $plain $edge]) <= $plain_tolerance}
    }]
    # rise and fall far enough apart that a swapped edge shows
    list $agree [expr {abs([dict get $plain rise] - [dict get $plain fall]) > 2 * $plain_tolerance}]
} -result {{1 1} 1}

# missing and garbled inputs, the bench started straight
test core_skew-6.1 {a missing netlist stops the bench with a message that names it} -body {
    bench_run core_skew-6.1 tests/cases/absent.spice
} -result {1 {core_skew: no netlist at tests/cases/absent.spice}}

test core_skew-6.2 {a garbled device on a cut net stops the bench, naming the net and the netlist} -body {
    set copy [standin_copy core_skew-6.2 "T_1's nfet line cut short" [list \
        "X1 t1 ti1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35" "X1 t1 ti1 VSS"]]
    lassign [bench_run core_skew-6.2 $copy] code out
    list $code [string match "*$copy*ti1*" $out]
} -result {1 1}

test core_skew-6.3 {a garbled device off the cut nets stops the bench, naming the netlist or the device} -body {
    set copy [standin_copy core_skew-6.3 "S_4's straight top nfet line cut short" [list \
        "X74 ti5 s4_sel_b t4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35" "X74 ti5 s4_sel_b t4"]]
    lassign [bench_run core_skew-6.3 $copy] code out
    list $code [expr {[string match "*$copy*" $out] || [string match -nocase "*X74*" $out]}]
} -result {1 1}

test core_skew-6.4 {a core whose ports come in another order stops the bench, naming the ports} -body {
    set copy [standin_copy core_skew-6.4 "VDD and VSS swapped in the port list" [list \
        ".subckt cfpuf_core c1 c2 c3 c4 c5 c6 c7 rst resp br_tap ro_tap VDD VSS" \
        ".subckt cfpuf_core c1 c2 c3 c4 c5 c6 c7 rst resp br_tap ro_tap VSS VDD"]]
    lassign [bench_run core_skew-6.4 $copy] code out
    list $code [string match "*$copy*ports*VSS VDD*" $out]
} -result {1 1}

cleanupTests
