package require csv

namespace eval tf {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # each test file sources this again
    if {![info exists misses]} {
        variable misses [dict create]
    }
    # a finite decimal number, because string is double also takes nan and inf
    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# signoff resolves every path of a configuration from where it starts
cd $tf::root

# a case that fails today and stays in: run, printed, not counted as failed
proc tf::listed_miss {name reason} {
    dict set tf::misses $name $reason
}

# a program's {exit-code output}; a program that cannot start is an error
proc tf::run {args} {
    if {[catch {exec {*}$args < /dev/null 2>@1} out options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $out
        }
        regsub {\n?child process exited abnormally$} $out {} out
        return [list $code $out]
    }
    return [list 0 $out]
}

# run signoff in the root; returns {exit-code output}
proc tf::signoff {args} {
    set exe [auto_execok signoff]
    if {$exe eq ""} {
        error "signoff is not on PATH: the tests need the sign-off command"
    }
    return [tf::run {*}$exe {*}$args]
}

# Magic in batch mode with the kit's rc file, as a command list
proc tf::magic {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file exists $rc]} {
        error "no Magic rc file at $rc"
    }
    set magic [auto_execok magic]
    if {$magic eq ""} {
        error "magic is not on PATH"
    }
    return [list {*}$magic -dnull -noconsole -rcfile $rc]
}

# an empty run folder of the test's own, relative to the root
proc tf::run_dir {name} {
    set dir [file join build tests [regsub -all {[^A-Za-z0-9_.-]+} $name _]]
    file delete -force $dir
    file mkdir [file dirname $dir]
    return $dir
}

# the rows of a run's spec/values.csv for one specification row, as a list
# of {where value}; a missing file, header or number is an error
proc tf::figures {dir row} {
    set path [file join $dir spec values.csv]
    if {![file exists $path]} {
        error "tf::figures: $path does not exist"
    }
    set f [open $path]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    set header [lindex $lines 0]
    if {$header ne "row,where,value,unit,netlist"} {
        error "tf::figures: $path line 1 is not the header row,where,value,unit,netlist: '$header'"
    }
    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "tf::figures: $path line $number has [llength $fields] fields, not 5: '$line'"
        }
        lassign $fields name where value
        if {![string is double -strict $value]} {
            error "tf::figures: $path line $number: value '$value' is not a number"
        }
        if {$name eq $row} {
            lappend found [list $where $value]
        }
    }
    return $found
}

# whether a run left any figure of ROW (a run that failed may leave no file)
proc tf::has_figure {dir row} {
    if {![file exists [file join $dir spec values.csv]]} {
        return 0
    }
    return [expr {[llength [tf::figures $dir $row]] > 0}]
}

# a point as values.csv names it ("tt dly_t_ps=10.0 temp=27.0") as a dict,
# the corner under the key corner
proc tf::point {where} {
    set point [dict create corner [lindex $where 0]]
    foreach item [lrange $where 1 end] {
        lassign [split $item =] key value
        dict set point $key $value
    }
    return $point
}

# a copy of a test deck in the test's run folder, with $PDK_ROOT spelled out
# (ngspice does not read the environment in .include) and the one netlist
# line swapped for NETLIST; returns the copy's path
proc tf::deck_copy {name deck line netlist} {
    if {![file exists $netlist]} {
        error "tf::deck_copy: netlist $netlist does not exist"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "tf::deck_copy: PDK_ROOT is not set, and $deck reads the kit's models from it"
    }
    set f [open $deck]
    set lines [split [read $f] \n]
    close $f
    set at [lsearch -all -exact $lines $line]
    if {[llength $at] != 1} {
        error "tf::deck_copy: $deck holds '$line' [llength $at] times, not once"
    }
    lset lines [lindex $at 0] ".include [file normalize $netlist]"
    set text [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [join $lines \n]]

    set dir [tf::run_dir $name]
    file mkdir $dir
    set run [file join $dir [file tail $deck]]
    set f [open $run w]
    puts -nonewline $f $text
    close $f
    return $run
}

# a run folder holding a copy of each file that a deliberate test bug patches,
# at its path in the project, with the patch applied; returns the folder
proc tf::patched_copy {name patch} {
    if {![file exists $patch]} {
        error "tf::patched_copy: patch $patch does not exist"
    }
    set f [open $patch]
    set text [read $f]
    close $f
    if {![string match "Deliberate test bug:*" $text]} {
        error "tf::patched_copy: $patch does not open with 'Deliberate test bug:'"
    }
    set targets [regexp -all -inline -line {^\+\+\+ b/(\S+)} $text]
    if {![llength $targets]} {
        error "tf::patched_copy: $patch names no file to patch (no '+++ b/PATH' line)"
    }
    set program [auto_execok patch]
    if {$program eq ""} {
        error "tf::patched_copy: patch is not on PATH"
    }

    set dir [tf::run_dir $name]
    foreach {- path} $targets {
        if {![file exists $path]} {
            error "tf::patched_copy: $patch patches $path, which does not exist"
        }
        file mkdir [file join $dir [file dirname $path]]
        file copy $path [file join $dir $path]
    }
    lassign [tf::run {*}$program -s -p1 -d $dir -i [file normalize $patch]] code out
    if {$code != 0} {
        error "tf::patched_copy: $patch does not apply:\n$out"
    }
    return $dir
}

# columns of a wrdata file with one time column and a header row, as a dict
# keyed by the header's names
proc tf::wave_read {path names} {
    if {![file exists $path]} {
        error "tf::wave_read: $path does not exist"
    }
    set f [open $path]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    if {[lindex $lines 0] eq ""} {
        error "tf::wave_read: $path is empty"
    }
    set header [list time {*}$names]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $header} {
        error "tf::wave_read: $path line 1 is not the header '$header': '[lindex $lines 0]'"
    }
    set columns [lrepeat [llength $header] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "tf::wave_read: $path line $number has [llength $fields] fields, not [llength $header]: '$line'"
        }
        set column 0
        foreach field $fields {
            if {![regexp $tf::decimal $field]} {
                error "tf::wave_read: $path line $number: '$field' is not a number"
            }
            lset columns $column end+1 $field
            incr column
        }
    }
    if {$number < 3} {
        error "tf::wave_read: $path holds [expr {$number - 1}] samples, fewer than 2"
    }
    set wave [dict create path $path]
    foreach name $header column $columns {
        dict set wave $name $column
    }
    return $wave
}

# time of the first crossing of LEVEL by SIGNAL going DIRECTION (rise or
# fall), interpolated linearly between the samples on either side
proc tf::crossing {wave signal level direction} {
    set path [dict get $wave path]
    if {![dict exists $wave $signal]} {
        error "tf::crossing: $path has no column $signal"
    }
    set times [dict get $wave time]
    set values [dict get $wave $signal]
    for {set i 1} {$i < [llength $values]} {incr i} {
        set before [lindex $values [expr {$i - 1}]]
        set after [lindex $values $i]
        switch -- $direction {
            rise {set crossed [expr {$before < $level && $after >= $level}]}
            fall {set crossed [expr {$before > $level && $after <= $level}]}
            default {error "tf::crossing: direction '$direction' is neither rise nor fall"}
        }
        if {$crossed} {
            set start [lindex $times [expr {$i - 1}]]
            set end [lindex $times $i]
            return [expr {$start + ($level - $before) * ($end - $start) / ($after - $before)}]
        }
    }
    error "tf::crossing: $signal in $path never crosses $level V going $direction"
}

# DECK run by plain ngspice in a run folder of its own, with $PDK_ROOT, $ROOT
# and $RUN (the folder) spelled out, the cells read from cells/, each .param
# line named in SETTINGS set to its value, and with SPINIT the kit's start-up
# file beside it; returns {folder log}
proc tf::plain_run {name deck {settings {}} {spinit 0}} {
    if {![file exists $deck]} {
        error "tf::plain_run: deck $deck does not exist"
    }
    set exe [auto_execok ngspice]
    if {$exe eq ""} {
        error "tf::plain_run: ngspice is not on PATH"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "tf::plain_run: PDK_ROOT is not set, and $deck reads the kit's models from it"
    }
    set f [open $deck]
    set lines [split [read $f] \n]
    close $f
    dict for {parameter value} $settings {
        set at [lsearch -all -regexp $lines "^\\.param $parameter="]
        if {[llength $at] != 1} {
            error "tf::plain_run: $deck sets $parameter on [llength $at] .param lines, not one"
        }
        lset lines [lindex $at 0] [format {.param %s=%.9g} $parameter $value]
    }

    set dir [file normalize [tf::run_dir $name]]
    file mkdir $dir
    set text [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$ROOT} $tf::root {$RUN} $dir \
                              ../../cells/ [file join $tf::root cells]/] [join $lines \n]]
    set run [file join $dir [file tail $deck]]
    set f [open $run w]
    puts -nonewline $f $text
    close $f
    if {$spinit} {
        file copy [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit] [file join $dir .spiceinit]
    }

    # wrdata writes into the folder that ngspice starts in
    set here [pwd]
    cd $dir
    try {
        lassign [tf::run {*}$exe -b [file tail $run]] code log
    } finally {
        cd $here
    }
    if {$code != 0} {
        error "tf::plain_run: ngspice exited $code on $run:\n$log"
    }
    return [list $dir $log]
}

# values printed as "NAME = VALUE" in the run logs of a signoff --out folder
proc tf::printed {out bench name} {
    set logs [glob -nocomplain -directory [file join $out spec $bench] */run.log]
    if {![llength $logs]} {
        error "tf::printed: no run log under [file join $out spec $bench]"
    }
    set values {}
    foreach log $logs {
        set f [open $log]
        set text [read $f]
        close $f
        foreach {- value} [regexp -all -inline -line "^$name = (.*)\$" $text] {
            lappend values [string trim $value]
        }
    }
    return $values
}

# the figures of NAMES where OWN is off BENCH by more than TOLERANCE of BENCH
proc tf::off_tolerance {names bench own tolerance} {
    set off {}
    foreach name $names {
        foreach {side figures} [list bench $bench own $own] {
            if {![dict exists $figures $name]} {
                error "tf::off_tolerance: the $side figures hold no $name"
            }
        }
        set reference [dict get $bench $name]
        if {abs([dict get $own $name] - $reference) > $tolerance * abs($reference)} {
            lappend off $name
        }
    }
    return $off
}

# a project that signoff can run from: the files that PATCH changes, patched,
# and unchanged copies of the rest that the margin and window benches read
proc tf::project_copy {name patch} {
    if {![file executable $::python]} {
        error "$::python is missing: make test sets up the venv"
    }
    set dir [tf::patched_copy $name $patch]
    set paths [concat [glob signoff/*.toml cells/*.spice benches/*.sp benches/*.py] tests/cases/challenges16.txt]
    foreach path $paths {
        set copy [file join $dir $path]
        if {![file exists $copy]} {
            file mkdir [file dirname $copy]
            file copy $path $copy
        }
    }
    file mkdir [file join $dir build]
    file link -symbolic [file join $dir build venv] [file normalize build/venv]
    return $dir
}

# the crp records of the run.log in DIR, each a list of its fields after "crp"
proc tf::crp_records {dir} {
    set f [open [file join $dir run.log]]
    set text [read $f]
    close $f
    set found {}
    foreach line [regexp -all -inline -line {^crp,.*$} $text] {
        lappend found [lrange [split $line ,] 1 end]
    }
    return $found
}
