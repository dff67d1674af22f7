#!/usr/bin/env tclsh
# writes cfpuf_core.spice beside this script: tclsh cells/write_cfpuf_core.tcl

set positions 8
set nand_at 4
set nor_at 8
set drift_at {2 6}

proc element {p} {
    global nand_at nor_at drift_at
    if {$p == $nand_at} { return reset_nand }
    if {$p == $nor_at} { return reset_nor }
    if {$p in $drift_at} { return inv_drift }
    return inv_stage
}

set lines {}
lappend lines "* cfpuf_core: written by cells/write_cfpuf_core.tcl, do not edit"
lappend lines ".subckt cfpuf_core c1 c2 c3 c4 c5 c6 c7 rst resp br_tap ro_tap VDD VSS"

# ring elements: top t<p>, bottom b<p>, inputs ti<p> and bi<p>
lappend lines "* ring elements"
for {set p 1} {$p <= $positions} {incr p} {
    set cell [element $p]
    switch $cell {
        reset_nand { set extra " rst_nand" }
        reset_nor  { set extra " rst_nor" }
        default    { set extra "" }
    }
    lappend lines "xt$p ti$p$extra t$p VDD VSS $cell"
    if {$p == 1} {
        lappend lines "xb1a bi1 b1a VDD VSS inv_stage"
        lappend lines "xb1 b1a b1 VDD VSS inv_stage"
    } else {
        lappend lines "xb$p bi$p$extra b$p VDD VSS $cell"
    }
}

# switch blocks, S_8 on the parity of c1..c7
lappend lines "* switch blocks"
for {set p 1} {$p <= $positions} {incr p} {
    set next [expr {$p % $positions + 1}]
    set sel [expr {$p < $positions ? "c$p" : "parity"}]
    lappend lines "xs$p t$p b$p $sel ti$next bi$next VDD VSS switch_block"
}

lappend lines "* support"
lappend lines "xparity c1 c2 c3 c4 c5 c6 c7 parity VDD VSS parity7"
lappend lines "xsplit rst rst_nor rst_nand VDD VSS reset_split"
lappend lines "xtap_br t1 br VDD VSS tap_buffer"
lappend lines "xtap_ro b1 ro VDD VSS tap_buffer"
lappend lines "xport_br br br_tap VDD VSS port_buffer"
lappend lines "xport_ro ro ro_tap VDD VSS port_buffer"
lappend lines "xdff ro br rst resp VDD VSS capture_dff"
lappend lines ".ends cfpuf_core"

set out [open [file join [file dirname [info script]] cfpuf_core.spice] w]
puts $out [join $lines \n]
close $out
