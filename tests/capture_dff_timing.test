package require tcltest 2.5
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set config signoff/capture_dff_timing.toml

# one capture_dff_timing run on the schematics at tt, 27 C, with the decks in
# BENCHES; returns {exit-code log figures}, the log signoff's output and the
# deck's, figures a dict row -> ps of the rows that it printed
proc timing_run {name benches} {
    set out [tf::run_dir $name]
    lassign [tf::signoff sim $::config capture_dff_timing -D benches=$benches \
                 --schematic --corner tt --at temp=27 --out $out] code log
    foreach path [glob -nocomplain [file join $out spec capture_dff_timing * run.log]] {
        set f [open $path]
        append log \n [read $f]
        close $f
    }
    set figures [dict create]
    foreach row {dff_clk_q_rise dff_clk_q_fall dff_setup_1 dff_setup_0 dff_min_clk_high dff_min_clk_low} {
        if {[tf::has_figure $out $row]} {
            dict set figures $row [lindex [tf::figures $out $row] 0 1]
        }
    }
    return [list $code $log $figures]
}

# the same run on a copy of the deck with a deliberate test bug
proc faulty_run {name patch} {
    set copy [tf::patched_copy $name-deck tests/faults/$patch]
    return [timing_run $name [file join $copy benches]]
}

proc between {value low high} {
    return [expr {$value >= $low && $value <= $high}]
}

test capture_dff_timing-1.1 {the searches end inside their brackets, away from both ends} -body {
    lassign [timing_run capture_dff_timing-1.1 benches] code log ::clean
    if {$code != 0 || [dict size $::clean] != 6} {
        error "expected clk to q, setup and minimum clock figures, signoff exited $code with '$::clean':\n$log"
    }
    list [between [dict get $::clean dff_setup_1] -100 100] \
        [between [dict get $::clean dff_setup_0] -100 100] \
        [between [dict get $::clean dff_min_clk_high] 150 1000] \
        [between [dict get $::clean dff_min_clk_low] 150 1000]
} -result {1 1 1 1}

test capture_dff_timing-1.2 {a pass test that takes a wrong q for a right one fails the bracket check, and no figure is printed} -body {
    lassign [faulty_run capture_dff_timing-1.2 dff_timing_inverted_pass.patch] code log figures
    list [dict size $figures] \
        [regexp {setup_1_ps: no figure, the bracket does not hold the answer} $log] \
        [regexp {min_clk_high_ps: no figure, the bracket does not hold the answer} $log]
} -result {0 1 1}

# without the bracket check the same bug prints a figure, and it must differ
test capture_dff_timing-1.3 {the same pass test without the bracket check moves both figures} -body {
    if {![info exists ::clean]} {
        error "needs the figures of capture_dff_timing-1.1"
    }
    lassign [faulty_run capture_dff_timing-1.3 dff_timing_no_bracket_check.patch] code log figures
    set moved {}
    foreach row {dff_setup_1 dff_min_clk_high} {
        if {![dict exists $figures $row]} {
            lappend moved none
        } else {
            lappend moved [expr {abs([dict get $figures $row] - [dict get $::clean $row]) > 10}]
        }
    }
    set moved
} -result {1 1}

test capture_dff_timing-1.4 {a missing deck is an error and leaves no figure} -body {
    lassign [timing_run capture_dff_timing-1.4 tests/cases/absent] code log figures
    list [expr {$code != 0}] [dict size $figures] \
        [regexp {no file tests/cases/absent/capture_dff_timing.sp} $log]
} -result {1 0 1}

# the second means: capture_dff_drive.sp and capture_dff_drive_low.sp run by
# plain ngspice, measured here
set dff_deck tests/cases/capture_dff_drive.sp
set dff_low_deck tests/cases/capture_dff_drive_low.sp
set vdd 1.2
# q is read 4 ns after each clock edge at the tap buffer's input, in ns
set read_times {6.5 11}

# the clock to q figures of the second deck must lie within 2 % of the
# bench's. the two agree to 0.01 ps on the same models, while the rise and
# the fall differ by 10 % at tt, 27 C, so a swap or a factor of 2 is caught.
set tolerance 0.02
set clk_q_rows {dff_clk_q_rise dff_clk_q_fall}

proc ns {seconds} {
    return [format %.3f [expr {1e9 * $seconds}]]
}

# DECK run by plain ngspice with each .param line named in SETTINGS set to
# its value there in seconds; returns its waveforms
proc drive_wave {name deck settings} {
    lassign [tf::plain_run $name $deck $settings] dir
    return [tf::wave_read [file join $dir [file rootname [file tail $deck]].txt] {v(clk) v(d) v(q)}]
}

# the samples of WAVE from TIME on
proc wave_after {wave time} {
    set times [dict get $wave time]
    set first 0
    while {$first < [llength $times] && [lindex $times $first] < $time} {
        incr first
    }
    set result [dict create]
    dict for {name values} $wave {
        if {$name eq "path"} {
            dict set result path $values
        } else {
            dict set result $name [lrange $values $first end]
        }
    }
    return $result
}

# SIGNAL at TIME in seconds, interpolated linearly
proc value_at {wave signal time} {
    set path [dict get $wave path]
    set times [dict get $wave time]
    set values [dict get $wave $signal]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "value_at: $path runs from [ns [lindex $times 0]] to [ns [lindex $times end]] ns, not to [ns $time] ns"
    }
    for {set i 1} {$i < [llength $times]} {incr i} {
        set end [lindex $times $i]
        if {$end >= $time} {
            set start [lindex $times [expr {$i - 1}]]
            set before [lindex $values [expr {$i - 1}]]
            set after [lindex $values $i]
            if {$end == $start} {
                return $after
            }
            return [expr {$before + ($after - $before) * ($time - $start) / ($end - $start)}]
        }
    }
    return [lindex $values end]
}

# clk to q of the captured 1 and of the captured 0 in ps, 0.6 V crossings at
# the pins. q must move after the clock edge that captured it and before the
# next, so that no delay is read from the wrong edge.
proc clk_q_figures {wave} {
    set half [expr {$::vdd / 2}]
    set path [dict get $wave path]
    set clk_rise [tf::crossing $wave v(clk) $half rise]
    set clk_fall [tf::crossing [wave_after $wave $clk_rise] v(clk) $half fall]
    set clk_rise2 [tf::crossing [wave_after $wave $clk_fall] v(clk) $half rise]
    set q_rise [tf::crossing $wave v(q) $half rise]
    set q_fall [tf::crossing $wave v(q) $half fall]
    if {$q_rise <= $clk_rise || $q_rise >= $clk_rise2} {
        error "clk_q_figures: q in $path rises at [ns $q_rise] ns, not between the clock edges at [ns $clk_rise] and [ns $clk_rise2] ns"
    }
    if {$q_fall <= $clk_rise2} {
        error "clk_q_figures: q in $path falls at [ns $q_fall] ns, before the second clock edge at [ns $clk_rise2] ns"
    }
    return [dict create dff_clk_q_rise [expr {1e12 * ($q_rise - $clk_rise)}] \
                dff_clk_q_fall [expr {1e12 * ($q_fall - $clk_rise2)}]]
}

# the first clock LEVEL (high or low) at the pin in ps, 0.6 V to 0.6 V
proc clk_pulse_at_pin {wave level} {
    switch -- $level {
        high {lassign {rise fall} first second}
        low {lassign {fall rise} first second}
        default {error "clk_pulse_at_pin: level '$level' is neither high nor low"}
    }
    set half [expr {$::vdd / 2}]
    set start [tf::crossing $wave v(clk) $half $first]
    set end [tf::crossing [wave_after $wave $start] v(clk) $half $second]
    return [expr {1e12 * ($end - $start)}]
}

# d to clk at the pins in ps, 0.6 V crossings, as the bench reads it: the
# first d rise to the first clk rise for the 1 (EDGE rise), the first d fall
# to the second clk rise for the 0 (EDGE fall)
proc setup_at_pin {wave edge} {
    set half [expr {$::vdd / 2}]
    set clk [tf::crossing $wave v(clk) $half rise]
    switch -- $edge {
        rise {}
        fall {
            set clk_fall [tf::crossing [wave_after $wave $clk] v(clk) $half fall]
            set clk [tf::crossing [wave_after $wave $clk_fall] v(clk) $half rise]
        }
        default {error "setup_at_pin: edge '$edge' is neither rise nor fall"}
    }
    set d [tf::crossing $wave v(d) $half $edge]
    return [expr {1e12 * ($clk - $d)}]
}

# q at each read time as 1 or 0, each within 10 % of VDD of its rail, as the
# bench reads it
proc q_levels {wave} {
    set levels {}
    foreach time $::read_times {
        set value [value_at $wave v(q) [expr {1e-9 * $time}]]
        if {$value >= 0.9 * $::vdd} {
            lappend levels 1
        } elseif {$value <= 0.1 * $::vdd} {
            lappend levels 0
        } else {
            error "q_levels: q in [dict get $wave path] is [format %.3f $value] V at $time ns, within 10 % of VDD of neither rail"
        }
    }
    return $levels
}

# a run of a second deck whose first clock LEVEL (high or low) at the pin
# lies within 1 % of TARGET ps, 6 runs at most. the tap buffer stretches a
# 2 ns high pulse by 75 ps and a 265 ps one by only 6 ps, and shortens a
# 450 ps low pulse by 107 ps, so a low starts 100 ps wider at the input. the
# width there is then moved by the error at the pin, and after that by the
# secant method. returns {pin-width wave}.
proc pulse_run {name target level} {
    switch -- $level {
        high {lassign [list $::dff_deck clk_high 0.0] deck parameter lead}
        low {lassign [list $::dff_low_deck clk_low 100.0] deck parameter lead}
        default {error "pulse_run: level '$level' is neither high nor low"}
    }
    if {![string is double -strict $target] || $target <= 0} {
        error "pulse_run: no clock $level of '$target' ps can be driven"
    }
    set tried {}
    for {set count 0} {$count < 6} {incr count} {
        switch -- $count {
            0 {set width [expr {$target + $lead}]}
            1 {set width [expr {$width + $target - $pin}]}
            default {
                lassign [lrange $tried end-3 end] width0 pin0 width1 pin1
                if {$pin1 == $pin0} {
                    error "pulse_run: inputs of $width0 and $width1 ps both give $pin1 ps at the pin"
                }
                set width [expr {$width1 + ($target - $pin1) * ($width1 - $width0) / ($pin1 - $pin0)}]
            }
        }
        set wave [drive_wave $name-$count $deck [list $parameter [expr {1e-12 * $width}]]]
        set pin [clk_pulse_at_pin $wave $level]
        if {abs($pin - $target) <= 0.01 * $target} {
            return [list $pin $wave]
        }
        lappend tried $width $pin
    }
    error "pulse_run: no clock $level within 1 % of $target ps at the pin in 6 runs (input, pin in ps: $tried)"
}

# a run of the second deck whose d to clk time at the pins lies within
# SETUP_TOLERANCE of TARGET ps, for the 1 (EDGE rise) or the 0 (EDGE fall).
# d is moved at the input by the error at the pin, 4 runs at most, because
# a shift there passes through the tap buffer almost unchanged. returns
# {pin-time wave}.
proc setup_run {name target edge} {
    switch -- $edge {
        rise {lassign {d_rise 2500.0} parameter clock}
        fall {lassign {d_fall 7000.0} parameter clock}
        default {error "setup_run: edge '$edge' is neither rise nor fall"}
    }
    if {![string is double -strict $target]} {
        error "setup_run: the d to clk time '$target' is not a number"
    }
    set time [expr {$clock - $target}]
    set tried {}
    for {set count 0} {$count < 4} {incr count} {
        set wave [drive_wave $name-$count $::dff_deck [list $parameter [expr {1e-12 * $time}]]]
        set pin [setup_at_pin $wave $edge]
        if {abs($pin - $target) <= $::setup_tolerance} {
            return [list $pin $wave]
        }
        lappend tried $time $pin
        set time [expr {$time + $pin - $target}]
    }
    error "setup_run: no d to clk time within $::setup_tolerance ps of $target ps at the pins in 4 runs (d at the input, time at the pins in ps: $tried)"
}

proc clean_figure {row} {
    if {![info exists ::clean]} {
        error "needs the figures of capture_dff_timing-1.1"
    }
    if {![dict exists $::clean $row]} {
        error "capture_dff_timing-1.1 left no figure of $row"
    }
    return [dict get $::clean $row]
}

# captures of a 1 and a 0 with setup of 1.5 ns and a 2 ns clock high
proc drive_clk_q {} {
    if {![info exists ::drive_clk_q]} {
        set ::drive_clk_q [clk_q_figures [drive_wave capture_dff_timing-drive $::dff_deck {}]]
    }
    return $::drive_clk_q
}

test capture_dff_timing-2.1 {the published clk to q delays match a second deck at tt, 27 C} -body {
    set bench [dict create]
    foreach row {dff_clk_q_rise dff_clk_q_fall} {
        dict set bench $row [clean_figure $row]
    }
    puts [format "clk to q, rise and fall of q: bench %.2f and %.2f ps, second deck %.2f and %.2f ps" \
              {*}[dict values $bench] {*}[dict values [drive_clk_q]]]
    tf::off_tolerance $clk_q_rows $bench [drive_clk_q] $tolerance
} -result {}

test capture_dff_timing-2.2 {a bench that gives each clk to q delay the other's name is caught} -body {
    lassign [faulty_run capture_dff_timing-2.2 dff_timing_swapped_clk_q.patch] code log figures
    tf::off_tolerance $clk_q_rows $figures [drive_clk_q] $tolerance
} -result {dff_clk_q_rise dff_clk_q_fall}

# a clock high at the pin just wider and just narrower than the bench's
# minimum, each captures a 1 at the first edge and a 0 at the second or not
test capture_dff_timing-2.3 {a clock high 1.1 times the minimum at the pin captures the 1 and the 0} -body {
    set minimum [clean_figure dff_min_clk_high]
    lassign [pulse_run capture_dff_timing-2.3 [expr {1.1 * $minimum}] high] pin wave
    puts [format "clock high at the pin %.1f ps, %.3f of the bench's %.1f ps: q %s" \
              $pin [expr {$pin / $minimum}] $minimum [q_levels $wave]]
    list [expr {abs($pin / $minimum - 1.1) <= 0.011}] [q_levels $wave]
} -result {1 {1 0}}

test capture_dff_timing-2.4 {a clock high 0.9 times the minimum at the pin captures nothing} -body {
    set minimum [clean_figure dff_min_clk_high]
    lassign [pulse_run capture_dff_timing-2.4 [expr {0.9 * $minimum}] high] pin wave
    puts [format "clock high at the pin %.1f ps, %.3f of the bench's %.1f ps: q %s" \
              $pin [expr {$pin / $minimum}] $minimum [q_levels $wave]]
    list [expr {abs($pin / $minimum - 0.9) <= 0.009}] [q_levels $wave]
} -result {1 {0 0}}

# the same for a clock low at the pin before each rising edge, the clock
# starting high. the master takes a 1 from a low of between 315 and 318 ps
# at the pin on, and a 0 only from the bench's figure on, so at 0.9 times the
# 1 may be taken or not, and the pair never is.
test capture_dff_timing-2.5 {a clock low 1.1 times the minimum at the pin captures the 1 and the 0} -body {
    set minimum [clean_figure dff_min_clk_low]
    lassign [pulse_run capture_dff_timing-2.5 [expr {1.1 * $minimum}] low] pin wave
    puts [format "clock low at the pin %.1f ps, %.3f of the bench's %.1f ps: q %s" \
              $pin [expr {$pin / $minimum}] $minimum [q_levels $wave]]
    list [expr {abs($pin / $minimum - 1.1) <= 0.011}] [q_levels $wave]
} -result {1 {1 0}}

test capture_dff_timing-2.6 {a clock low 0.9 times the minimum at the pin does not capture the 1 and the 0} -body {
    set minimum [clean_figure dff_min_clk_low]
    lassign [pulse_run capture_dff_timing-2.6 [expr {0.9 * $minimum}] low] pin wave
    puts [format "clock low at the pin %.1f ps, %.3f of the bench's %.1f ps: q %s" \
              $pin [expr {$pin / $minimum}] $minimum [q_levels $wave]]
    list [expr {abs($pin / $minimum - 0.9) <= 0.009}] [expr {[q_levels $wave] in {{0 0} {1 1}}}]
} -result {1 1}

# the minimum clock high is 11 % below the minimum low, so a bench that gave
# it the low's name would fail the 1.1 times run
test capture_dff_timing-2.7 {a clock low 1.1 times the minimum clock high at the pin takes the 1 and misses the 0} -body {
    set minimum [clean_figure dff_min_clk_high]
    lassign [pulse_run capture_dff_timing-2.7 [expr {1.1 * $minimum}] low] pin wave
    puts [format "clock low at the pin %.1f ps, %.3f of the bench's minimum high of %.1f ps: q %s" \
              $pin [expr {$pin / $minimum}] $minimum [q_levels $wave]]
    q_levels $wave
} -result {1 1}

# a bench that read the low pulse between the wrong edges would print it
# negated, and no pulse of that width can be driven
test capture_dff_timing-2.8 {a negated minimum clock low is an error that names it} -body {
    pulse_run capture_dff_timing-2.8 -382.679 low
} -returnCodes error -result "pulse_run: no clock low of '-382.679' ps can be driven"

# d is moved 5 ps either side of the bench's setup, d to clk at the pins, a
# negative setup meaning that d may arrive after clk. the second deck's
# decisions lie within 0.3 ps of the bench's figures (the 1 is taken from
# between -25.70 and -25.60 ps, the 0 from between 14.67 and 14.93 ps), and
# q reads at a rail in the runs that bound them. 5 ps is also below half the
# smaller setup, so a figure of the wrong sign, or off by a factor of 2, puts
# both runs on the same side.
set setup_margin 5.0
set setup_tolerance 0.5

proc setup_case {name row edge offset} {
    set figure [clean_figure $row]
    set target [expr {$figure + $offset}]
    lassign [setup_run $name $target $edge] pin wave
    puts [format "d to clk at the pins %.2f ps, %+.2f ps from the bench's %s of %.2f ps: q %s" \
              $pin [expr {$pin - $figure}] $row $figure [q_levels $wave]]
    list [expr {abs($pin - $target) <= $::setup_tolerance}] [q_levels $wave]
}

test capture_dff_timing-2.9 {d rising 5 ps before the setup of a 1 is captured} -body {
    setup_case capture_dff_timing-2.9 dff_setup_1 rise $setup_margin
} -result {1 {1 0}}

test capture_dff_timing-2.10 {d rising 5 ps after the setup of a 1 is not} -body {
    setup_case capture_dff_timing-2.10 dff_setup_1 rise -$setup_margin
} -result {1 {0 0}}

test capture_dff_timing-2.11 {d falling 5 ps before the setup of a 0 is captured} -body {
    setup_case capture_dff_timing-2.11 dff_setup_0 fall $setup_margin
} -result {1 {1 0}}

test capture_dff_timing-2.12 {d falling 5 ps after the setup of a 0 is not} -body {
    setup_case capture_dff_timing-2.12 dff_setup_0 fall -$setup_margin
} -result {1 {1 1}}

# with the setups swapped, d of the 1 at the 0's setup less the margin is
# still captured and d of the 0 at the 1's setup plus the margin is not. the
# other two runs are left out, because they place d earlier than in 2.9 and
# later than in 2.12 and would pass.
test capture_dff_timing-2.13 {a bench that gives each setup the other's name is caught} -body {
    lassign [faulty_run capture_dff_timing-2.13 dff_timing_swapped_setup.patch] code log figures
    foreach row {dff_setup_1 dff_setup_0} {
        if {![dict exists $figures $row]} {
            error "the bench with swapped setups left no figure of $row, signoff exited $code:\n$log"
        }
    }
    set one [expr {[dict get $figures dff_setup_1] - $setup_margin}]
    set zero [expr {[dict get $figures dff_setup_0] + $setup_margin}]
    lassign [setup_run capture_dff_timing-2.13-1 $one rise] - wave_one
    lassign [setup_run capture_dff_timing-2.13-0 $zero fall] - wave_zero
    list [q_levels $wave_one] [q_levels $wave_zero]
} -result {{1 0} {1 1}}

# the tolerance at its edge, with each side the larger in turn
set reference_figures {dff_clk_q_rise 900.0 dff_clk_q_fall 800.0}

test capture_dff_timing-3.1 {delays 1.9 % off either way are within the tolerance} -body {
    tf::off_tolerance $clk_q_rows $reference_figures {dff_clk_q_rise 917.1 dff_clk_q_fall 784.8} 0.02
} -result {}

test capture_dff_timing-3.2 {delays 2.1 % off either way are outside it} -body {
    tf::off_tolerance $clk_q_rows $reference_figures {dff_clk_q_rise 918.9 dff_clk_q_fall 783.2} 0.02
} -result {dff_clk_q_rise dff_clk_q_fall}

test capture_dff_timing-3.3 {the bench's delays 2.1 % off ours either way are outside it} -body {
    tf::off_tolerance $clk_q_rows {dff_clk_q_rise 918.9 dff_clk_q_fall 783.2} $reference_figures 0.02
} -result {dff_clk_q_rise dff_clk_q_fall}

test capture_dff_timing-3.4 {delays with rise and fall swapped, or one twice the other, are outside it} -body {
    list [tf::off_tolerance $clk_q_rows $reference_figures {dff_clk_q_rise 800.0 dff_clk_q_fall 900.0} 0.02] \
        [tf::off_tolerance $clk_q_rows $reference_figures {dff_clk_q_rise 1800.0 dff_clk_q_fall 800.0} 0.02]
} -result {{dff_clk_q_rise dff_clk_q_fall} dff_clk_q_rise}

test capture_dff_timing-3.5 {a delay missing on one side is an error that names it} -body {
    tf::off_tolerance $clk_q_rows {dff_clk_q_rise 900.0} $reference_figures 0.02
} -returnCodes error -result "tf::off_tolerance: the bench figures hold no dff_clk_q_fall"

# the measurement on small waveforms
test capture_dff_timing-4.1 {clk to q, clock high and q from a waveform with straight edges} -body {
    set wave [tf::wave_read tests/cases/capture_dff_wave_ramps.txt {v(clk) v(q)}]
    set result {}
    dict for {name value} [clk_q_figures $wave] {
        lappend result $name [format %.3f $value]
    }
    list {*}$result [format %.3f [clk_pulse_at_pin $wave high]] [q_levels $wave]
} -result {dff_clk_q_rise 900.000 dff_clk_q_fall 800.000 2100.000 {1 0}}

test capture_dff_timing-4.2 {q that rises only after the second clock edge is an error} -body {
    clk_q_figures [tf::wave_read tests/cases/capture_dff_wave_late_rise.txt {v(clk) v(q)}]
} -returnCodes error -result "clk_q_figures: q in tests/cases/capture_dff_wave_late_rise.txt rises at 7.500 ns, not between the clock edges at 2.100 and 7.100 ns"

test capture_dff_timing-4.3 {q that falls before the second clock edge is an error} -body {
    clk_q_figures [tf::wave_read tests/cases/capture_dff_wave_early_fall.txt {v(clk) v(q)}]
} -returnCodes error -result "clk_q_figures: q in tests/cases/capture_dff_wave_early_fall.txt falls at 5.200 ns, before the second clock edge at 7.100 ns"

test capture_dff_timing-4.4 {q at 1.09 V and 0.11 V reads as 1 and 0} -body {
    q_levels [tf::wave_read tests/cases/capture_dff_wave_near_rails.txt {v(clk) v(q)}]
} -result {1 0}

test capture_dff_timing-4.5 {q at 1.07 V is an error that names the file and time} -body {
    q_levels [tf::wave_read tests/cases/capture_dff_wave_off_high.txt {v(clk) v(q)}]
} -returnCodes error -result "q_levels: q in tests/cases/capture_dff_wave_off_high.txt is 1.070 V at 6.5 ns, within 10 % of VDD of neither rail"

test capture_dff_timing-4.6 {q at 0.13 V is an error that names the file and time} -body {
    q_levels [tf::wave_read tests/cases/capture_dff_wave_off_low.txt {v(clk) v(q)}]
} -returnCodes error -result "q_levels: q in tests/cases/capture_dff_wave_off_low.txt is 0.130 V at 11 ns, within 10 % of VDD of neither rail"

test capture_dff_timing-4.7 {a waveform that ends before a read time is an error that names it} -body {
    q_levels [tf::wave_read tests/cases/capture_dff_wave_short.txt {v(clk) v(q)}]
} -returnCodes error -result "value_at: tests/cases/capture_dff_wave_short.txt runs from 0.000 to 9.000 ns, not to 11.000 ns"

test capture_dff_timing-4.8 {a deck without the clock high line is an error that names it} -body {
    drive_wave capture_dff_timing-4.8 tests/cases/port_buffer_drive.sp {clk_high 2e-9}
} -returnCodes error -result "tf::plain_run: tests/cases/port_buffer_drive.sp sets clk_high on 0 .param lines, not one"

test capture_dff_timing-4.9 {a missing deck is an error that names it} -body {
    drive_wave capture_dff_timing-4.9 tests/cases/absent/capture_dff_drive.sp {clk_high 2e-9}
} -returnCodes error -result "tf::plain_run: deck tests/cases/absent/capture_dff_drive.sp does not exist"

test capture_dff_timing-4.10 {clock low and high and d to clk of each level from a waveform with straight edges} -body {
    set wave [tf::wave_read tests/cases/capture_dff_wave_edges.txt {v(clk) v(d) v(q)}]
    set result {}
    foreach value [list [clk_pulse_at_pin $wave low] [clk_pulse_at_pin $wave high] \
                       [setup_at_pin $wave rise] [setup_at_pin $wave fall]] {
        lappend result [format %.3f $value]
    }
    set result
} -result {500.000 2000.000 -20.000 15.000}

test capture_dff_timing-4.11 {d that never falls is an error that names the file} -body {
    setup_at_pin [tf::wave_read tests/cases/capture_dff_wave_no_d_fall.txt {v(clk) v(d) v(q)}] fall
} -returnCodes error -result "tf::crossing: v(d) in tests/cases/capture_dff_wave_no_d_fall.txt never crosses 0.6 V going fall"

test capture_dff_timing-4.12 {a d to clk time that is not a number is an error that names it} -body {
    setup_run capture_dff_timing-4.12 -25.5ps rise
} -returnCodes error -result "setup_run: the d to clk time '-25.5ps' is not a number"

test capture_dff_timing-4.13 {a d edge other than rise or fall is an error that names it} -body {
    setup_run capture_dff_timing-4.13 -25.5 high
} -returnCodes error -result "setup_run: edge 'high' is neither rise nor fall"

test capture_dff_timing-4.14 {a clock width that is not a number is an error that names it} -body {
    pulse_run capture_dff_timing-4.14 {} low
} -returnCodes error -result "pulse_run: no clock low of '' ps can be driven"

cleanupTests
