source [file join [file dirname [info script]] lib draw.tcl]
source [file join [file dirname [info script]] lib stage.tcl]

# parameters (um)
set wn   [tf::param sw_wn 0.42]
set wp   [tf::param sw_wp 0.42]
set l    [tf::param sw_l 0.35]
set wsel [tf::param sw_wsel 0.84]

# vertical plan from the VSS rail
set y_t1   0.51                 ;# right-pad met1 line
set y_pad  0.85                 ;# gate-pad row
set nbot   [expr {$y_pad + 0.085 + 0.19}]     ;# 0.19 from pad contact to ndiff
set ntop   [expr {$nbot + $wn}]
set pbot   [expr {$ntop + 0.70}]              ;# 0.34 from ndiff to the n-well
set ptop   [expr {$pbot + $wp}]
set yp_pad [expr {$ptop + 0.235 + 0.085}]     ;# 0.235 from pad contact to pdiff
set yp_t1  [expr {$yp_pad + 0.13 + 0.14 + 0.07}]
# the half height is rounded up to a 0.34 um grid with 0.14 from the top
# line's via pad to the VDD rail (4.08 um for the default devices).
set H [expr {ceil(($yp_t1 + 0.13 + 0.14 + 0.24) / 0.34 - 1e-9) * 0.34}]
set y_via  [expr {($ntop + $pbot) / 2.0}]     ;# in_b and in_t vias

# horizontal plan of the lower half
set pitch  [expr {$l + 0.29}]   ;# contact pitch of the kit generator
set x_vss  0.30                 ;# VSS strap
set x_buf  0.60                 ;# first buffer column
set wcol   [expr {2 * (0.5 * $pitch + 0.145 + 0.225)}]
set x_selb [expr {$x_buf + 2 * $wcol + 0.42}]  ;# sel_b spine
set x_selt [expr {$x_selb + 0.60}]             ;# sel_t spine
# clear met2 beside in_b and in_t
set clear  1.00
set xm     [expr {$x_selt + 0.13 + $clear + 0.13 + $pitch}]  ;# block centre
set x_inb  [expr {$xm - $pitch}]
set x_int  [expr {$xm + $pitch}]
set W      [expr {2 * $xm}]

tf::new_cell switch_block

# one half in its own frame
proc half {mux} {
    global wn wp l wsel H y_t1 y_pad nbot ntop pbot ptop yp_pad yp_t1
    global xm x_selb x_selt x_inb x_int pitch x_buf wcol
    set spine [dict create sel_b $x_selb sel_t $x_selt]
    tf::mos nfet ${mux}_n $wn $l $xm [expr {$nbot + $wn / 2.0}] 0 0 2
    tf::mos pfet ${mux}_p $wp $l $xm [expr {$pbot + $wp / 2.0}] 0 0 2
    # S/D straps across the gap
    foreach x [list $x_inb $xm $x_int] {
        tf::rect m1 [expr {$x - 0.115}] $nbot [expr {$x + 0.115}] $ptop
    }
    # left finger straight, right crossed
    foreach {ypad yline yend nets} [list $y_pad $y_t1 [expr {$nbot - 0.13}] {sel_b sel_t} \
                                         $yp_pad $yp_t1 [expr {$ptop + 0.13}] {sel_t sel_b}] {
        foreach side {0 1} net $nets {
            set xg [expr {$xm + ($side - 0.5) * $pitch}]
            # poly from end-cap to pad
            tf::rect poly [expr {$xg - 0.165}] [expr {min($ypad, $yend)}] [expr {$xg + 0.165}] [expr {max($ypad, $yend)}]
            tf::gate_pad $xg $ypad
            tf::rect m1 [expr {$xg - 0.19}] [expr {$ypad - 0.13}] [expr {$xg + 0.19}] [expr {$ypad + 0.13}]
            set xs [dict get $spine $net]
            if {$side == 0} {
                tf::rect m1 $xs [expr {$ypad - 0.07}] $xg [expr {$ypad + 0.07}]
                tf::via1 $xs $ypad
            } else {
                tf::rect m1 [expr {$xg - 0.07}] [expr {min($ypad, $yline)}] [expr {$xg + 0.07}] [expr {max($ypad, $yline)}]
                tf::rect m1 $xs [expr {$yline - 0.07}] [expr {$xg + 0.07}] [expr {$yline + 0.07}]
                tf::via1 $xs $yline
            }
        }
    }
    # select spines
    foreach x [list $x_selb $x_selt] {
        tf::rect m2 [expr {$x - 0.10}] [expr {$y_t1 - 0.16}] [expr {$x + 0.10}] [expr {$yp_t1 + 0.16}]
    }
    # the buffer pfets are placed level with the mux pfets so that one n-well
    # edge serves the whole half.
    set nb [expr {$pbot - 0.70 - $wsel}]
    if {$nb < 0.44} {
        error "switch_block: a select buffer of $wsel um does not fit under its pfet (ndiff at $nb um, 0.44 needed)"
    }
    set c1 [tf::stage_column ${mux}_selb $wsel $wsel $l 1 $x_buf $nb $H]
    set c2 [tf::stage_column ${mux}_selt $wsel $wsel $l 1 [expr {$x_buf + $wcol}] $nb $H]
    set yg [dict get $c1 gate_y]
    # sel_b to column 2 and its spine
    set xo1 [expr {[lindex [dict get $c1 out_strap] 0] + 0.115}]
    lassign [dict get $c2 in_pad] px1 py1 px2 py2
    tf::rect m1 $xo1 [expr {$yg - 0.07}] $px1 [expr {$yg + 0.07}]
    set xv [expr {$xo1 - 0.115}]
    set yh [expr {$yg + 0.45}]
    tf::rect m1 [expr {$xv - 0.115}] $yg [expr {$xv + 0.115}] $yh
    tf::via1 $xv $yh
    tf::rect m2 $xv [expr {$yh - 0.07}] $x_selb [expr {$yh + 0.07}]
    tf::via1 $x_selb $yh
    # sel_t to its spine
    set xo2 [expr {[lindex [dict get $c2 out_strap] 0] + 0.115}]
    tf::rect m1 $xo2 [expr {$yg - 0.07}] $x_selt [expr {$yg + 0.07}]
    tf::via1 $x_selt $yg
    lassign [dict get $c1 in_pad] qx1 qy1 qx2 qy2
    return [list [expr {($qx1 + $qx2) / 2.0}] $yg]
}

# lower half, mux b
set tf::mirror_x ""
set tf::mirror_y ""
lassign [half mux_b] sx sy
# sel up to the middle
tf::via1 $sx $sy
tf::rect m2 [expr {$sx - 0.13}] $sy [expr {$sx + 0.13}] $H
tf::via2 $sx $H

# upper half, mux t
# mux t is drawn as mux b turned by 180 degrees about (xm, H) so that in_t and
# in_b see the same wiring. the extracted skew reads about 5 ps for 0.1 fF of
# imbalance on one input at ss, -40 C.
set tf::mirror_x [expr {2 * $xm}]
set tf::mirror_y [expr {2 * $H}]
half mux_t
tf::via1 $sx $sy
tf::rect m2 [expr {$sx - 0.13}] $sy [expr {$sx + 0.13}] $H
tf::via2 $sx $H
set tf::mirror_x ""
set tf::mirror_y ""

# sel bar over the VDD rail
tf::rect m3 [expr {$sx - 0.165}] [expr {$H - 0.15}] [expr {2 * $xm - $sx + 0.165}] [expr {$H + 0.15}]

# in_b and in_t lines
foreach x [list $x_inb $x_int] {
    tf::via1 $x $y_via
    tf::via1 $x [expr {2 * $H - $y_via}]
    tf::rect m2 [expr {$x - 0.13}] [expr {$y_via - 0.16}] [expr {$x + 0.13}] [expr {2 * $H - $y_via + 0.16}]
}

# rails, taps, n-well, VSS straps
tf::rect nwell -0.18 [expr {$pbot - 0.31}] [expr {$W + 0.18}] [expr {2 * $H - $pbot + 0.31}]
tf::rail ptap 0 $W 0
tf::rail ntap 0 $W $H
tf::rail ptap 0 $W [expr {2 * $H}]
foreach xv [list $x_vss [expr {$W - $x_vss}]] {
    tf::via1 $xv 0.0
    tf::via1 $xv [expr {2 * $H}]
    tf::rect m2 [expr {$xv - 0.13}] -0.16 [expr {$xv + 0.13}] [expr {2 * $H + 0.16}]
}

# ports in schematic order
set yo [expr {($ntop + $pbot) / 2.0}]
tf::pin in_t m2 [expr {$x_int - 0.13}] [expr {$H - 0.40}] [expr {$x_int + 0.13}] [expr {$H - 0.20}] 1
tf::pin in_b m2 [expr {$x_inb - 0.13}] [expr {$H - 0.40}] [expr {$x_inb + 0.13}] [expr {$H - 0.20}] 2
tf::pin sel m3 [expr {$xm - 0.15}] [expr {$H - 0.15}] [expr {$xm + 0.15}] [expr {$H + 0.15}] 3
tf::pin out_t m1 [expr {$xm - 0.115}] [expr {2 * $H - $yo - 0.1}] [expr {$xm + 0.115}] [expr {2 * $H - $yo + 0.1}] 4
tf::pin out_b m1 [expr {$xm - 0.115}] [expr {$yo - 0.1}] [expr {$xm + 0.115}] [expr {$yo + 0.1}] 5
tf::pin VDD m1 0 [expr {$H - 0.24}] $W [expr {$H + 0.24}] 6 power
tf::pin VSS m1 0 -0.24 $W 0.24 7 ground
tf::abutment $W [expr {2 * $H}] VSS VSS
tf::save switch_block
quit -noprompt
