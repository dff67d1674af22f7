package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set buffer_figures {delay_rise_ps delay_fall_ps trans_rise_ps trans_fall_ps}
# the rows of signoff/port_buffer_load.toml that carry them
set buffer_rows {port_delay_rise delay_rise_ps port_delay_fall delay_fall_ps
                 port_transition_rise trans_rise_ps port_transition_fall trans_fall_ps}
set drive_deck tests/cases/port_buffer_drive.sp

# each figure of the second deck must lie within 2 % of the bench's. the two
# agree to 0.1 ps on the same models, while the rise delay read for the fall
# is 8.5 % off at tt, 27 C and the transitions differ by 20 %.
set tolerance 0.02

# the published figures: port_buffer_load through signoff sim at tt, 27 C
# on the schematics
proc bench_figures {name config} {
    set out [tf::run_dir $name]
    lassign [tf::signoff sim $config port_buffer_load --schematic --corner tt \
                 --at temp=27 --out $out] code log
    if {$code != 0} {
        error "signoff sim exited $code on $config:\n$log"
    }
    set result [dict create]
    foreach {row name} $::buffer_rows {
        set figures [tf::figures $out $row]
        if {[llength $figures] != 1} {
            error "bench_figures: $out/spec/values.csv holds [llength $figures] figures of $row, not 1"
        }
        dict set result $name [lindex $figures 0 1]
    }
    return $result
}

# delays from the tap's 50 % crossing to the port's, transitions from 10 %
# to 90 % of VDD at the port, in ps
proc wave_figures {wave vdd} {
    set half [expr {0.5 * $vdd}]
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]
    set result [dict create]
    foreach edge {rise fall} {
        set in [tf::crossing $wave v(tap) $half $edge]
        set out [tf::crossing $wave v(port) $half $edge]
        dict set result delay_${edge}_ps [expr {1e12 * ($out - $in)}]
    }
    dict set result trans_rise_ps [expr {1e12 * ([tf::crossing $wave v(port) $high rise] \
                                                  - [tf::crossing $wave v(port) $low rise])}]
    dict set result trans_fall_ps [expr {1e12 * ([tf::crossing $wave v(port) $low fall] \
                                                  - [tf::crossing $wave v(port) $high fall])}]
    return $result
}

# the second means: port_buffer_drive.sp run by plain ngspice, its waveforms
# measured here
proc drive_figures {name} {
    lassign [tf::plain_run $name $::drive_deck] dir
    return [wave_figures [tf::wave_read [file join $dir port_buffer_drive.txt] {v(tap) v(port)}] 1.2]
}

# the second deck runs once for every case that compares with it
proc drive {} {
    if {![info exists ::drive]} {
        set ::drive [drive_figures port_buffer-drive]
    }
    return $::drive
}

proc figure_line {label figures} {
    set line "$label:"
    dict for {name value} $figures {
        append line [format " %s %.2f" $name $value]
    }
    return $line
}

test port_buffer-1.1 {the published delays and transitions into 10 fF match a second deck at tt, 27 C} -body {
    set bench [bench_figures port_buffer-1.1 signoff/port_buffer_load.toml]
    puts [figure_line "port_buffer_load through signoff sim" $bench]
    puts [figure_line "second deck, measured in Tcl" [drive]]
    tf::off_tolerance $buffer_figures $bench [drive] $tolerance
} -result {}

test port_buffer-1.2 {a bench that reports each delay on the other edge is caught} -body {
    set dir [tf::patched_copy port_buffer-1.2-fault tests/faults/port_buffer_load_swapped_delay.patch]
    set bench [bench_figures port_buffer-1.2 [file join $dir signoff/port_buffer_load.toml]]
    tf::off_tolerance $buffer_figures $bench [drive] $tolerance
} -result {delay_rise_ps delay_fall_ps}

test port_buffer-1.3 {a bench that loads the port with 20 fF is caught} -body {
    set dir [tf::patched_copy port_buffer-1.3-fault tests/faults/port_buffer_load_double_load.patch]
    set bench [bench_figures port_buffer-1.3 [file join $dir signoff/port_buffer_load.toml]]
    tf::off_tolerance $buffer_figures $bench [drive] $tolerance
} -result {delay_rise_ps delay_fall_ps trans_rise_ps trans_fall_ps}

# the tolerance at its edge, with each side the larger in turn
set reference_figures {delay_rise_ps 200.0 delay_fall_ps 200.0 trans_rise_ps 100.0 trans_fall_ps 100.0}

test port_buffer-2.1 {figures 1.9 % off either way are within the tolerance} -body {
    tf::off_tolerance $buffer_figures $reference_figures {delay_rise_ps 203.8 delay_fall_ps 196.2 trans_rise_ps 101.9 trans_fall_ps 98.1} 0.02
} -result {}

test port_buffer-2.2 {figures 2.1 % off either way are outside it} -body {
    tf::off_tolerance $buffer_figures $reference_figures {delay_rise_ps 204.2 delay_fall_ps 195.8 trans_rise_ps 102.1 trans_fall_ps 97.9} 0.02
} -result {delay_rise_ps delay_fall_ps trans_rise_ps trans_fall_ps}

test port_buffer-2.3 {the bench's figures 2.1 % off ours either way are outside it} -body {
    tf::off_tolerance $buffer_figures {delay_rise_ps 204.2 delay_fall_ps 195.8 trans_rise_ps 102.1 trans_fall_ps 97.9} $reference_figures 0.02
} -result {delay_rise_ps delay_fall_ps trans_rise_ps trans_fall_ps}

test port_buffer-2.4 {a figure twice or half the reference is outside it} -body {
    tf::off_tolerance $buffer_figures $reference_figures {delay_rise_ps 400.0 delay_fall_ps 100.0 trans_rise_ps 100.0 trans_fall_ps 100.0} 0.02
} -result {delay_rise_ps delay_fall_ps}

test port_buffer-2.5 {a figure missing on one side is an error that names it} -body {
    tf::off_tolerance $buffer_figures $reference_figures {delay_rise_ps 200.0 delay_fall_ps 200.0 trans_rise_ps 100.0} 0.02
} -returnCodes error -result "tf::off_tolerance: the own figures hold no trans_fall_ps"

# the measurement on small waveforms
test port_buffer-3.1 {delays and transitions from a waveform with straight edges} -body {
    set wave [tf::wave_read tests/cases/port_buffer_wave_ramps.txt {v(tap) v(port)}]
    set result {}
    dict for {name value} [wave_figures $wave 1.2] {
        lappend result $name [format %.3f $value]
    }
    set result
} -result {delay_rise_ps 200.000 delay_fall_ps 300.000 trans_rise_ps 80.000 trans_fall_ps 160.000}

test port_buffer-3.2 {the first rising crossing is taken, after an earlier fall and before a later rise} -body {
    set wave [tf::wave_read tests/cases/port_buffer_wave_two_rises.txt {v(tap) v(port)}]
    list [format %.3e [tf::crossing $wave v(port) 0.6 rise]] [format %.3e [tf::crossing $wave v(port) 0.6 fall]]
} -result {2.500e-10 5.000e-11}

test port_buffer-3.3 {a signal that never crosses the level is an error that names the file} -body {
    set wave [tf::wave_read tests/cases/port_buffer_wave_ramps.txt {v(tap) v(port)}]
    tf::crossing $wave v(port) 1.3 rise
} -returnCodes error -result "tf::crossing: v(port) in tests/cases/port_buffer_wave_ramps.txt never crosses 1.3 V going rise"

test port_buffer-3.4 {a garbled sample is an error that names the file and line} -body {
    tf::wave_read tests/cases/port_buffer_wave_garbled.txt {v(tap) v(port)}
} -returnCodes error -result "tf::wave_read: tests/cases/port_buffer_wave_garbled.txt line 4: '6.0000e-01x' is not a number"

test port_buffer-3.5 {a short row is an error that names the file and line} -body {
    tf::wave_read tests/cases/port_buffer_wave_short_row.txt {v(tap) v(port)}
} -returnCodes error -result "tf::wave_read: tests/cases/port_buffer_wave_short_row.txt line 3 has 2 fields, not 3: ' 1.00000000e-10  6.00000000e-01'"

test port_buffer-3.6 {columns other than the expected ones are an error} -body {
    tf::wave_read tests/cases/port_buffer_wave_ramps.txt {v(port) v(tap)}
} -returnCodes error -result "tf::wave_read: tests/cases/port_buffer_wave_ramps.txt line 1 is not the header 'time v(port) v(tap)': ' time            v(tap)          v(port)        '"

test port_buffer-3.7 {a missing waveform file is an error that names it} -body {
    tf::wave_read tests/cases/absent/port_buffer_drive.txt {v(tap) v(port)}
} -returnCodes error -result "tf::wave_read: tests/cases/absent/port_buffer_drive.txt does not exist"

test port_buffer-3.8 {a waveform file with a header and no samples is an error} -body {
    tf::wave_read tests/cases/port_buffer_wave_header_only.txt {v(tap) v(port)}
} -returnCodes error -result "tf::wave_read: tests/cases/port_buffer_wave_header_only.txt holds 0 samples, fewer than 2"

test port_buffer-3.9 {an empty waveform file is an error} -body {
    tf::wave_read tests/cases/port_buffer_wave_empty.txt {v(tap) v(port)}
} -returnCodes error -result "tf::wave_read: tests/cases/port_buffer_wave_empty.txt is empty"

cleanupTests
