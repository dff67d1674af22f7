source [file join [file dirname [info script]] lib draw.tcl]
source [file join [file dirname [info script]] lib stage.tcl]

# parameters (um)
set wn   [tf::param sw_wn 0.42]
set wp   [tf::param sw_wp 0.42]
set l    [tf::param sw_l 0.35]
set wsel [tf::param sw_wsel 0.84]

# each half holds one mux: its select buffer pair beside its pass pair, both
# drawn as two-finger devices. mux t is mux b turned by 180 degrees about the
# block centre, so the pass pairs sit diagonally and the block is one buffer
# and one pass pair wide. in_t and in_b jog across the middle.

# vertical plan of the lower half, from the VSS rail
set pitch  [expr {$l + 0.29}]   ;# contact pitch of the kit generator
set y_t1   0.51                 ;# crossed nfet gate line
set y_pad  0.85                 ;# pass nfet gate pads
set nbot   [expr {$y_pad + 0.085 + 0.19}]
set ntop   [expr {$nbot + $wn}]
set pbot   [expr {$ntop + 0.70}]
set ptop   [expr {$pbot + $wp}]
set yp_pad [expr {$ptop + 0.32}]          ;# pass pfet gate pads
set y_gap  [expr {$ntop + $tf::ndiff_to_pad}]   ;# buffer gate pads
set sel_nbot [expr {$ntop - $wsel}]
set sel_ptop [expr {$pbot + $wsel}]
if {$sel_nbot < 0.44} {
    error "switch_block: a select buffer of $wsel um does not fit above the VSS rail (ndiff at $sel_nbot um, 0.44 needed)"
}
set yp_t1  [expr {max($yp_pad + 0.415, $sel_ptop + 0.315)}]  ;# crossed pfet gate line
# 0.02 more than the rail needs, for the in line jogs
set H      [expr {ceil(($yp_t1 + 0.13 + 0.14 + 0.24) / 0.01 - 1e-9) * 0.01 + 0.02}]

# horizontal plan of the lower half
# buffer contacts, left to right: sel_t, the rails, sel_b
# 0.325 from diffusion to the cell edge leaves room for the VSS straps
set edge   0.325
set x_buf  [expr {$edge + $pitch + 0.145}]
set x_selt [expr {$x_buf - $pitch}]
set x_selb [expr {$x_buf + $pitch}]
set x_spine [expr {$x_selb + 0.115 + 0.14 + 0.16}]      ;# sel_t to the pass gates
set xm     [expr {$x_spine + 0.13 + 0.14 + 0.13 + $pitch}]   ;# pass pair centre
# a width on the 0.01 um grid keeps the rail contacts on the 0.005 um grid
set W      [expr {ceil(($xm + $pitch + 0.145 + $edge) / 0.01 - 1e-9) * 0.01}]
set x_inb  [expr {$xm - $pitch}]
set x_int  [expr {$xm + $pitch}]
if {$xm - $pitch - 0.145 < $x_buf + $pitch + 0.145 + 0.27} {
    error "switch_block: the pass and buffer diffusions are closer than 0.27 um"
}

# in_b and in_t cross the middle on two levels
set jog     0.15
set y_via   [expr {($ntop + $pbot) / 2.0}]   ;# in_b and in_t on their straps
set y_out   [expr {$nbot + 0.275}]           ;# out on its strap
set y_turn  0.25                             ;# out turns aside
set aside   0.50                             ;# by this much

tf::new_cell switch_block

# one half, drawn in the lower frame
proc half {mux} {
    global wn wp l wsel pitch y_t1 y_pad nbot ntop pbot ptop yp_pad yp_t1 y_gap H
    global sel_nbot sel_ptop x_buf x_selt x_selb x_spine xm x_inb x_int

    # select buffer pair: sel to sel_b on the right finger, sel_b to sel_t on
    # the left
    tf::mos nfet ${mux}_seln $wsel $l $x_buf [expr {$sel_nbot + $wsel / 2.0}] 0 0 2
    tf::mos pfet ${mux}_selp $wsel $l $x_buf [expr {$pbot + $wsel / 2.0}] 0 0 2
    foreach side {-1 1} {
        set xg [expr {$x_buf + $side * $pitch / 2.0}]
        tf::rect poly [expr {$xg - $l / 2.0}] [expr {$ntop + 0.13}] [expr {$xg + $l / 2.0}] [expr {$pbot - 0.13}]
        tf::gate_pad $xg $y_gap
    }
    # shared sources to the rails
    tf::rect m1 [expr {$x_buf - 0.115}] 0 [expr {$x_buf + 0.115}] $ntop
    tf::rect m1 [expr {$x_buf - 0.115}] $pbot [expr {$x_buf + 0.115}] $H
    # drains strapped on each device only, to leave the gap to the gate pads
    foreach x [list $x_selt $x_selb] {
        tf::rect m1 [expr {$x - 0.115}] $sel_nbot [expr {$x + 0.115}] $ntop
        tf::rect m1 [expr {$x - 0.115}] $pbot [expr {$x + 0.115}] $sel_ptop
    }

    # pass pair: left finger straight, right crossed
    tf::mos nfet ${mux}_n $wn $l $xm [expr {$nbot + $wn / 2.0}] 0 0 2
    tf::mos pfet ${mux}_p $wp $l $xm [expr {$pbot + $wp / 2.0}] 0 0 2
    foreach x [list $x_inb $xm $x_int] {
        tf::rect m1 [expr {$x - 0.115}] $nbot [expr {$x + 0.115}] $ptop
    }
    foreach {ypad yend} [list $y_pad [expr {$nbot - 0.13}] $yp_pad [expr {$ptop + 0.13}]] {
        foreach side {-1 1} {
            set xg [expr {$xm + $side * $pitch / 2.0}]
            tf::rect poly [expr {$xg - 0.165}] [expr {min($ypad, $yend)}] [expr {$xg + 0.165}] [expr {max($ypad, $yend)}]
            tf::gate_pad $xg $ypad
        }
    }
    set x_left  [expr {$xm - $pitch / 2.0}]
    set x_right [expr {$xm + $pitch / 2.0}]

    # sel_b: n drain, straight nfet pad and crossed pfet pad in metal 1, the
    # p drain and the sel_t buffer gate through a metal 2 spine
    tf::rect m1 $x_selb [expr {$y_pad - 0.07}] $x_left [expr {$y_pad + 0.07}]
    tf::rect m1 [expr {$x_right - 0.07}] $yp_pad [expr {$x_right + 0.07}] $yp_t1
    tf::rect m1 $x_selb [expr {$yp_t1 - 0.07}] [expr {$x_right + 0.07}] [expr {$yp_t1 + 0.07}]
    set y_n [expr {$ntop - 0.30}]
    set y_p [expr {$pbot + 0.30}]
    tf::via1 $x_selb $y_n
    tf::via1 $x_selb $y_p
    tf::via1 $x_selb $yp_t1
    tf::rect m2 [expr {$x_selb - 0.07}] $y_n [expr {$x_selb + 0.07}] $yp_t1
    set xg [expr {$x_buf - $pitch / 2.0 + 0.04}]
    set y_link [expr {$pbot + 0.255}]
    tf::via1 $xg $y_gap
    tf::rect m2 [expr {$xg - 0.07}] $y_gap [expr {$xg + 0.07}] $y_link
    tf::rect m2 [expr {$xg - 0.07}] [expr {$y_link - 0.07}] $x_selb [expr {$y_link + 0.07}]

    # sel_t: both drains through metal 2, under the nfets to its spine, and
    # from there to the crossed nfet pad and the straight pfet pad
    set y_under [expr {$y_t1 - 0.06}]
    tf::via1 $x_selt [expr {$sel_nbot + 0.30}]
    tf::via1 $x_selt [expr {$sel_ptop - 0.235}]
    tf::rect m2 [expr {$x_selt - 0.07}] [expr {$y_under - 0.07}] [expr {$x_selt + 0.07}] [expr {$sel_ptop - 0.235}]
    tf::rect m2 [expr {$x_selt - 0.07}] [expr {$y_under - 0.07}] $x_spine [expr {$y_under + 0.07}]
    tf::via1 $x_spine $y_t1
    tf::via1 $x_spine $yp_pad
    tf::rect m2 [expr {$x_spine - 0.07}] [expr {$y_under - 0.07}] [expr {$x_spine + 0.07}] $yp_pad
    tf::rect m1 $x_spine [expr {$y_t1 - 0.07}] [expr {$x_right + 0.07}] [expr {$y_t1 + 0.07}]
    tf::rect m1 [expr {$x_right - 0.07}] $y_t1 [expr {$x_right + 0.07}] $y_pad
    tf::rect m1 $x_spine [expr {$yp_pad - 0.07}] $x_left [expr {$yp_pad + 0.07}]

    # sel in to the buffer's right gate, up to metal 3
    set xs [expr {$x_buf + $pitch / 2.0 - 0.04}]
    tf::via1 $xs $y_gap
    tf::via2 $xs $y_gap
    return [list $xs $y_gap]
}

# lower half, mux b
set tf::mirror_x ""
set tf::mirror_y ""
lassign [half mux_b] sx sy
tf::rect m3 [expr {$sx - 0.15}] $sy [expr {$sx + 0.15}] $H

# upper half, mux t, turned by 180 degrees about (W/2, H)
set tf::mirror_x $W
set tf::mirror_y [expr {2 * $H}]
half mux_t
tf::rect m3 [expr {$sx - 0.15}] $sy [expr {$sx + 0.15}] $H
set tf::mirror_x ""
set tf::mirror_y ""

# sel bar over the VDD rail
tf::rect m3 [expr {$sx - 0.15}] [expr {$H - 0.15}] [expr {$W - $sx + 0.15}] [expr {$H + 0.15}]

# ring lines
# each in line runs from the upper pass pair to the lower one with a jog just
# off the middle. in_t also runs up to the top edge and in_b down to the
# bottom edge, where the core meets them. out_t turns aside near the top and
# out_b near the bottom, so that the core's hop risers keep clear of the
# element inputs above and below.
set x_int_up [expr {$W - $x_inb}]
set x_inb_up [expr {$W - $x_int}]
set x_out_up [expr {$W - $xm}]
set top [expr {2 * $H}]
foreach {x_up x_low y_jog} [list $x_int_up $x_int [expr {$H + $jog}] $x_inb_up $x_inb [expr {$H - $jog}]] {
    tf::via1 $x_up [expr {$top - $y_via}]
    tf::via1 $x_low $y_via
    tf::rect m2 [expr {$x_up - 0.07}] [expr {$y_jog - 0.07}] [expr {$x_up + 0.07}] [expr {$top - $y_via}]
    tf::rect m2 [expr {min($x_up, $x_low) - 0.07}] [expr {$y_jog - 0.07}] [expr {max($x_up, $x_low) + 0.07}] [expr {$y_jog + 0.07}]
    tf::rect m2 [expr {$x_low - 0.07}] $y_via [expr {$x_low + 0.07}] [expr {$y_jog + 0.07}]
}
tf::rect m2 [expr {$x_int_up - 0.07}] [expr {$top - $y_via}] [expr {$x_int_up + 0.07}] $top
tf::rect m2 [expr {$x_inb - 0.07}] 0 [expr {$x_inb + 0.07}] $y_via
set x_aside_low [expr {$xm + $aside}]
set x_aside_up  [expr {$W - $x_aside_low}]
foreach {x_strap x_aside y_strap y_turning y_edge} [list \
        $xm $x_aside_low $y_out $y_turn 0 \
        $x_out_up $x_aside_up [expr {$top - $y_out}] [expr {$top - $y_turn}] $top] {
    tf::via1 $x_strap $y_strap
    tf::rect m2 [expr {$x_strap - 0.07}] [expr {min($y_strap, $y_turning) - 0.07}] [expr {$x_strap + 0.07}] [expr {max($y_strap, $y_turning) + 0.07}]
    tf::rect m2 [expr {min($x_strap, $x_aside) - 0.07}] [expr {$y_turning - 0.07}] [expr {max($x_strap, $x_aside) + 0.07}] [expr {$y_turning + 0.07}]
    tf::rect m2 [expr {$x_aside - 0.07}] [expr {min($y_turning, $y_edge)}] [expr {$x_aside + 0.07}] [expr {max($y_turning, $y_edge)}]
}

# rails, taps and n-well
tf::rect nwell -0.18 [expr {$pbot - 0.31}] [expr {$W + 0.18}] [expr {2 * $H - $pbot + 0.31}]
tf::rail ptap 0 $W 0
tf::rail ntap 0 $W $H
tf::rail ptap 0 $W [expr {2 * $H}]

# VSS straps at both edges, joining the outer rails
# the vias keep inside the cell, so that abutted blocks never overlap theirs,
# and their met2 reaches the edge to merge with the neighbour's. the rail
# gives their met1 its end enclosure.
foreach {x x_via} [list 0.07 0.165 [expr {$W - 0.07}] [expr {$W - 0.165}]] {
    tf::rect m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] [expr {2 * $H}]
    foreach y [list 0 [expr {2 * $H}]] {
        tf::rect via1 [expr {$x_via - 0.13}] [expr {$y - 0.13}] [expr {$x_via + 0.13}] [expr {$y + 0.13}]
        tf::rect m2 [expr {min($x_via - 0.13, $x - 0.07)}] [expr {$y - 0.16}] [expr {max($x_via + 0.13, $x + 0.07)}] [expr {$y + 0.16}]
    }
}

# ports in schematic order, at the edges where the core meets them
tf::pin in_t m2 [expr {$x_int_up - 0.07}] [expr {$top - 0.30}] [expr {$x_int_up + 0.07}] [expr {$top - 0.10}] 1
tf::pin in_b m2 [expr {$x_inb - 0.07}] 0.10 [expr {$x_inb + 0.07}] 0.30 2
tf::pin sel m3 [expr {$W / 2.0 - 0.15}] [expr {$H - 0.15}] [expr {$W / 2.0 + 0.15}] [expr {$H + 0.15}] 3
tf::pin out_t m2 [expr {$x_aside_up - 0.07}] [expr {$top - 0.14}] [expr {$x_aside_up + 0.07}] [expr {$top - 0.02}] 4
tf::pin out_b m2 [expr {$x_aside_low - 0.07}] 0.02 [expr {$x_aside_low + 0.07}] 0.14 5
tf::pin VDD m1 0 [expr {$H - 0.24}] $W [expr {$H + 0.24}] 6 power
tf::pin VSS m1 0 -0.24 $W 0.24 7 ground
tf::abutment $W [expr {2 * $H}] VSS VSS
puts "switch_block: width $W um, height [expr {2 * $H}] um"
tf::save switch_block
quit -noprompt
