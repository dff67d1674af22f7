# core_skew: the two paths of each switch block in place in the extracted
# cfpuf_core, a command bench of signoff (doc/benches/core_skew.md)

namespace eval core_skew {
    variable positions 8
    # the order in which the deck wires the core
    variable ports {c1 c2 c3 c4 c5 c6 c7 rst resp br_tap ro_tap VDD VSS}
    # opening: {cut nets (top bottom), counted blocks}
    variable openings {
        1 {{ti1 b1a} {1 2 3 4 5 6 7}}
        3 {{ti3 bi3} {3 4 5 6 7 8}}
    }
    # drive edges (ns): top up, top down, bottom up, bottom down. one edge
    # at a time is in the ring: an edge leaves the open ring about 7 ns after
    # its drive edge at ss, so the next starts 9 ns later.
    variable edges {0.2 9.2 18.2 27.2}
    variable edge 0.1
    variable t_stop 36.2
    # the step is capped at 5 ps: at tt, 27 C on the extracted core, 2 ps
    # and 1 ps moved no skew by more than 0.02 ps
    variable step 5
}

# statements of a SPICE file, continuation lines joined; a missing file is an
# error that names it
proc core_skew::statements {path} {
    if {![file readable $path]} {
        error "core_skew: no netlist at $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set result {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $result]} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# the cfpuf_core subcircuit with each cut net's two gates moved to
# <net>_drive, a port of the copy named cfpuf_core_open. errors name the net
# and the file.
proc core_skew::open_core {lines cuts path} {
    set start [lsearch -regexp $lines {^\.subckt\s+cfpuf_core\s}]
    if {$start < 0} {
        error "core_skew: $path has no .subckt cfpuf_core"
    }
    set end [lsearch -start $start -regexp $lines {^\.ends}]
    if {$end < 0} {
        error "core_skew: $path: .subckt cfpuf_core has no .ends"
    }
    set body [lrange $lines [expr {$start + 1}] [expr {$end - 1}]]
    foreach net $cuts {
        set kinds {}
        set index 0
        foreach line $body {
            set words [regexp -all -inline {\S+} $line]
            # an extracted device: X<n> drain gate source bulk model ...
            if {[regexp -nocase {^x} [lindex $words 0]] && [llength $words] >= 6
                    && [regexp {^sky130_fd_pr__([np])fet_} [lindex $words 5] - kind]
                    && [lindex $words 2] eq $net} {
                lset words 2 ${net}_drive
                lset body $index [join $words]
                lappend kinds $kind
            }
            incr index
        }
        if {[lsort $kinds] ne {n p}} {
            error "core_skew: $path: the gates on $net are [llength $kinds] devices ([join [lsort $kinds] {, }]), not one nfet and one pfet of a flat extracted inv_stage"
        }
    }
    # the cut net keeps one inv_stage gate as its load
    foreach net $cuts {
        lappend body "xload_$net $net load_$net VDD VSS inv_stage"
    }
    set header [regexp -all -inline {\S+} [lindex $lines $start]]
    variable ports
    if {[lrange $header 2 end] ne $ports} {
        error "core_skew: $path: cfpuf_core's ports are [lrange $header 2 end], not $ports"
    }
    lset header 1 cfpuf_core_open
    set drives {}
    foreach net $cuts {
        lappend drives ${net}_drive
    }
    return [join [list [join [concat $header $drives]] {*}$body .ends] \n]
}

# output net of S_q's path from its top (t) or bottom (b) input
proc core_skew::output {q row crossed} {
    variable positions
    set next [expr {$q % $positions + 1}]
    if {$crossed} {
        set row [expr {$row eq "t" ? "b" : "t"}]
    }
    return ${row}i$next
}

# the deck of one opening at one challenge
proc core_skew::deck {header core cuts blocks challenge vdd} {
    variable edges
    variable edge
    variable t_stop
    variable step
    lassign $cuts cut_t cut_b
    set crossed [expr {$challenge != 0}]
    set lines [list "* core_skew: opening at $cut_t and $cut_b, challenge $challenge" \
                   ".include \"$header\"" $core ".include \"[file join $::core_skew::root cells inv_stage.spice]\"" \
                   "vdd VDD 0 $vdd" "vss VSS 0 0" "vrst rst 0 0"]
    for {set bit 1} {$bit <= 7} {incr bit} {
        lappend lines "vc$bit c$bit 0 [expr {($challenge >> ($bit - 1)) & 1 ? $vdd : 0}]"
    }
    # the drives
    lassign $edges up_t down_t up_b down_b
    foreach row {t b} up [list $up_t $up_b] down [list $down_t $down_b] cut [list $cut_t $cut_b] {
        set points [list 0 0 ${up}n 0 [expr {$up + $edge}]n $vdd ${down}n $vdd [expr {$down + $edge}]n 0]
        lappend lines "vsrc_$row src_$row 0 pwl([join $points])" \
            "rsrc_$row src_$row drv_${row}1 1k" \
            "xdrv_${row}1 drv_${row}1 drv_${row}2 VDD VSS inv_stage" \
            "xdrv_${row}2 drv_${row}2 ${cut}_drive VDD VSS inv_stage"
    }
    lappend lines "xdut c1 c2 c3 c4 c5 c6 c7 rst resp br_tap ro_tap VDD VSS ${cut_t}_drive ${cut_b}_drive cfpuf_core_open" \
        "cbr br_tap VSS 10f" "cro ro_tap VSS 10f" ".control"
    set nets {}
    foreach q $blocks {
        foreach row {t b} {
            lappend nets $row$q [output $q $row $crossed]
        }
    }
    lappend lines "save [join [lmap net [lsort -unique $nets] {string cat v(xdut. $net )}]]" \
        "tran ${step}p ${t_stop}n 0 ${step}p"
    set vh [expr {$vdd / 2.0}]
    foreach q $blocks {
        foreach row {t b} {
            set out [output $q $row $crossed]
            foreach e {rise fall} {
                set name ${row}${q}_$e
                lappend lines "meas tran in_$name when v(xdut.$row$q)=$vh $e=1" \
                    "meas tran out_$name when v(xdut.$out)=$vh $e=1 td=\$&in_$name"
            }
        }
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# the crossing times (s) that a log's meas lines print, as a dict
proc core_skew::values {log} {
    set result [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*((in|out)_[tb]\d_(rise|fall))\s*=\s*(\S+)} $line - name - - value]} {
            dict set result $name $value
        }
    }
    return $result
}

# the drive window (0 to 3) that holds a time, or -1 outside them all
proc core_skew::window {t} {
    variable edges
    variable t_stop
    set bounds [concat $edges $t_stop]
    for {set k 0} {$k < 4} {incr k} {
        if {$t >= [lindex $bounds $k] * 1e-9 && $t < [lindex $bounds $k+1] * 1e-9} {
            return $k
        }
    }
    return -1
}

# skews of one run: {q edge skew_ps} for each counted block and edge. a
# missing or unparsed crossing is an error that names the deck, and so is a
# path whose two crossings fall in different drive windows (an edge still in
# the ring when the next drive moved) or two paths of a block that one drive
# moved.
proc core_skew::skews {times blocks deck} {
    set result {}
    foreach q $blocks {
        foreach e {rise fall} {
            set delays {}
            set drives {}
            foreach row {t b} {
                set crossing {}
                foreach end {in out} {
                    set name ${end}_${row}${q}_$e
                    if {![dict exists $times $name]} {
                        error "core_skew: $deck printed no $name (a crossing of S_$q's $row path, $e, is missing)"
                    }
                    set value [dict get $times $name]
                    if {![string is double -strict $value]} {
                        error "core_skew: $deck printed $name = $value, not a number"
                    }
                    lappend crossing $value
                }
                lassign $crossing t_in t_out
                set k [window $t_in]
                if {$k < 0 || [window $t_out] != $k || $t_out <= $t_in} {
                    error "core_skew: $deck: S_$q's $row path, $e, crosses at $t_in s and $t_out s, not within one drive window"
                }
                lappend delays [expr {1e12 * ($t_out - $t_in)}]
                lappend drives [expr {$k / 2}]
            }
            if {[lindex $drives 0] == [lindex $drives 1]} {
                error "core_skew: $deck: one drive moved both paths of S_$q ($e)"
            }
            lappend result [list $q $e [expr {[lindex $delays 0] - [lindex $delays 1]}]]
        }
    }
    return $result
}

# the worst skew of each block and over all: a dict q -> signed skew of the
# largest magnitude, and the figure
proc core_skew::worst {skews} {
    set by_block [dict create]
    foreach item $skews {
        lassign $item q - skew
        if {![dict exists $by_block $q] || abs($skew) > abs([dict get $by_block $q])} {
            dict set by_block $q $skew
        }
    }
    if {![dict size $by_block]} {
        error "core_skew: no skew was measured"
    }
    set figure 0.0
    dict for {q skew} $by_block {
        set figure [expr {max($figure, abs($skew))}]
    }
    return [list $by_block $figure]
}

# a failed measure is left to skews, which names the crossing
proc core_skew::run_deck {dir name text netlist} {
    set path [file join $dir $name.sp]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    set f [open [file join $dir $name.log]]
    set log [read $f]
    close $f
    set errors [regexp -all -inline -line {^.*(?:\m(?:Error|ERROR|Fatal)\M|Timestep too small|simulation\(s\) aborted|unknown subckt).*$} $log]
    set errors [lsearch -all -inline -not -regexp $errors {(?i)measure}]
    if {[llength $errors]} {
        error "core_skew: ngspice failed on $path with the core from $netlist: [string trim [lindex $errors 0]]"
    }
    if {$code} {
        error "core_skew: ngspice exited with an error on $path with the core from $netlist (see $name.log)"
    }
    return $log
}

proc core_skew::main {} {
    variable openings
    foreach var {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($var)]} {
            error "core_skew: $var is not set; signoff sets it for a command bench"
        }
    }
    if {[auto_execok ngspice] eq ""} {
        error "core_skew: ngspice is not on PATH"
    }
    set dir [file normalize $::env(SIGNOFF_DIR)]
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist $::env(SIGNOFF_NETLIST)
    set vdd $::env(SIGNOFF_VDD)
    set lines [statements $netlist]
    # one thread, and the kit's BSIM behaviour
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10"
    close $f
    set ::env(SPICE_USERINIT_DIR) $dir

    set all {}
    dict for {opening spec} $openings {
        lassign $spec cuts blocks
        set core [open_core $lines $cuts $netlist]
        foreach challenge {0 127} {
            set name open${opening}_c$challenge
            set log [run_deck $dir $name [deck $header $core $cuts $blocks $challenge $vdd] $netlist]
            foreach item [skews [values $log] $blocks $name.sp] {
                lassign $item q e skew
                puts [format "s%d_%s_c%d_open%d_ps = %.3f" $q $e $challenge $opening $skew]
                lappend all $item
            }
        }
    }
    lassign [worst $all] by_block figure
    foreach q [lsort -integer [dict keys $by_block]] {
        puts [format "s%d_skew_ps = %.3f" $q [dict get $by_block $q]]
    }
    puts [format "skew_ps = %.3f" $figure]
}

set core_skew::root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch core_skew::main message]} {
        puts stderr $message
        exit 1
    }
}
