source [file join [file dirname [info script]] lib draw.tcl]
source [file join [file dirname [info script]] lib stage.tcl]

set l [tf::param l 0.35]
set w 0.42
set pitch [expr {$l + 0.29}]
set half_l [expr {$l / 2.0}]

# rows and tracks (um)
set height $tf::row_height
set ntop   $tf::row_ndiff_top
set nbot   [expr {$ntop - $w}]
set pbot   [expr {$ntop + $tf::ndiff_to_pad + $tf::pad_to_pdiff}]
set ptop   [expr {$pbot + $w}]
set yg     [expr {$ntop + $tf::ndiff_to_pad}]
set lt1    1.105   ;# poly contact 0.19 under the ndiff
set lt2    0.765
set ut1    3.24    ;# poly contact 0.235 over the pdiff
set ut2    3.58
set band   [list [expr {$yg - 0.115}] [expr {$yg + 0.115}]]

# contact columns, one list a diffusion strip
# 0.56 um between strips is the 0.27 diffusion space and two 0.145 ends.
# the pfets of a3/c0 and the nfets of c2/s0 and s2/t0 share one diffusion.
set strips {
    {k0 k1 k2}
    {a0 a1 a2 a3}
    {c0 c1 c2}
    {s0 s1 s2}
    {t0 t1 t2 t3}
    {u0 u1 u2}
}
set gates {{B1 B2} {GA1 GA2 GA3} {G1 G2} {S1 S2} {GD1 GD2 GD3} {GE1 GE2}}

set span 0.0
foreach strip $strips {
    set span [expr {$span + ([llength $strip] - 1) * $pitch}]
}
set span [expr {$span + ([llength $strips] - 1) * 0.56}]
set width [tf::row_width [expr {$span + 0.29 + 2 * $tf::diffusion_margin}]]

set x [expr {($width - $span) / 2.0}]
foreach strip $strips names $gates {
    set last ""
    foreach c $strip {
        if {$last ne ""} {
            set x [expr {$x + $pitch}]
            set g [lindex $names 0]
            set names [lrange $names 1 end]
            set X($g) [expr {$x - $pitch / 2.0}]
        }
        set X($c) $x
        set last $c
    }
    set x [expr {$x + 0.56}]
}

proc at {name {dx 0}} {
    return [expr {$::X($name) + $dx}]
}

# drawing helpers
proc li {x1 y1 x2 y2} { tf::rect li $x1 $y1 $x2 $y2 }
proc m1 {x1 y1 x2 y2} { tf::rect m1 $x1 $y1 $x2 $y2 }

proc track {y x1 x2} {
    li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

proc mcon {x y} {
    tf::rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# poly of a gate column from y1 to y2
proc gate {g y1 y2} {
    set x [at $g]
    tf::rect poly [expr {$x - $::half_l}] $y1 [expr {$x + $::half_l}] $y2
}

# poly contact on a gate column; li drawn by the caller's track or pad
proc pc {g y} {
    set x [at $g]
    tf::rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# gate contact in the gap, with its own li pad from x1 to x2
proc gap_pc {g x1 x2} {
    pc $g $::yg
    li $x1 [expr {$::yg - 0.085}] $x2 [expr {$::yg + 0.085}]
}

# a column's contact to a track below the ndiff or above the pdiff, the via
# moved by shift
proc stub {c y {shift 0}} {
    set x [at $c]
    set xm [expr {$x + $shift}]
    set x1 [expr {min($x, $xm) - 0.115}]
    set x2 [expr {max($x, $xm) + 0.115}]
    if {$y < $::nbot} {
        m1 $x1 [expr {$y - 0.145}] $x2 $::nbot
    } else {
        m1 $x1 $::ptop $x2 [expr {$y + 0.145}]
    }
    mcon $xm $y
}

# straps to the rails
proc vss {c} { m1 [at $c -0.115] 0 [at $c 0.115] $::nbot }
proc vdd {c} { m1 [at $c -0.115] $::ptop [at $c 0.115] $::height }

# n to p through the gap
proc strap_m1 {c} { m1 [at $c -0.115] $::ntop [at $c 0.115] $::pbot }
proc strap_li {c} { li [at $c -0.085] $::ntop [at $c 0.085] $::pbot }

# the met1 band across the gap, and a column's contact up or down to it
proc band {x1 x2} { m1 $x1 [lindex $::band 0] $x2 [lindex $::band 1] }
proc rise {c} { m1 [at $c -0.115] [lindex $::band 0] [at $c 0.115] $::pbot }
proc drop {c} { m1 [at $c -0.115] $::ntop [at $c 0.115] [lindex $::band 1] }

tf::new_cell capture_dff

# devices, one multi-finger device a strip
set yn [expr {$nbot + $w / 2.0}]
set yp [expr {$pbot + $w / 2.0}]
foreach strip $strips {
    set first [lindex $strip 0]
    set nf [expr {[llength $strip] - 1}]
    set xc [expr {([at $first] + [at [lindex $strip end]]) / 2.0}]
    tf::mos nfet capture_dff_n_$first $w $l $xc $yn 0 0 $nf
    tf::mos pfet capture_dff_p_$first $w $l $xc $yp 0 0 $nf
}
tf::rect pdiff [at a3 0.145] $pbot [at c0 -0.145] $ptop
foreach {c next} {c2 s0 s2 t0} {
    tf::rect ndiff [at $c 0.145] $nbot [at $next -0.145] $ntop
}

# gate columns: poly from the lowest to the highest contact
foreach {g y1 y2} [list \
    B1 $ntop $pbot  B2 0.97 $pbot \
    GA1 $ntop 3.715  GA2 $ntop $pbot  GA3 0.63 $pbot \
    G1 0.97 $pbot  G2 $ntop 3.375 \
    S1 $ntop 3.375  S2 0.97 $pbot \
    GD1 0.97 $pbot  GD2 $ntop $pbot  GD3 0.63 $pbot \
    GE1 $ntop 3.375  GE2 0.97 $pbot] {
    gate $g $y1 $y2
}

# supplies
foreach c {k1 a2 t1 u1} { vss $c }
foreach c {k1 a0 a2 t1 t3 u1} { vdd $c }

# cn: k0 and the lower track to B2, G1 and S2
strap_m1 k0
stub k0 $lt1
track $lt1 [at k0 -0.085] [at S2 0.165]
foreach g {B2 G1 S2} { pc $g $lt1 }

# cp: k2 and the upper track to G2 and S1
strap_m1 k2
stub k2 $ut1
track $ut1 [at k2 -0.085] [at S1 0.165]
foreach g {G2 S1} { pc $g $ut1 }

# clk pad, right of the cn strap
gap_pc B1 [at B1 -0.165] [at B1 0.215]
mcon [at B1 0.13] $yg
band [at B1 -0.06] [at B1 0.32]

# mb: n at a0 to p at a1 through the gap, a0 over the lower track to GA3
drop a0
band [at a0 -0.115] [at a1 0.115]
rise a1
stub a0 $lt2
track $lt2 [at a0 -0.085] [at GA3 0.165]
pc GA3 $lt2

# ma: li through the gap at c1, upper track to GA1
strap_li c1
stub c1 $ut2
track $ut2 [at GA1 -0.165] [at c1 0.085]
pc GA1 $ut2

# mf: a3 through the gap, n at a3 over the lower track to s0, and s0 to p
# at s2 through the gap
# the a3 via is moved 0.1 right to keep its li 0.17 from GA3's contact.
strap_m1 a3
stub a3 $lt2 0.10
stub s0 $lt2
track $lt2 [at a3 0.015] [at s0 0.085]
drop s0
band [at s0 -0.115] [at s2 0.115]
rise s2

# d: n at c0 to p at c2, the pin along the gap
drop c0
band [at c0 -0.115] [at c2 0.115]
rise c2

# sa: li through the gap at s1, lower track to GD3
strap_li s1
stub s1 $lt2
track $lt2 [at s1 -0.085] [at GD3 0.165]
pc GD3 $lt2

# sf: t0 through the gap, p at s0 over the upper track
strap_m1 t0
stub s0 $ut2
stub t0 $ut2
track $ut2 [at s0 -0.085] [at t0 0.085]

# sb: n at t3 to p at t2 through the gap, t3 over the lower track to GD1
# and GE2
rise t2
band [at t2 -0.115] [at t3 0.115]
drop t3
stub t3 $lt1
track $lt1 [at GD1 -0.165] [at GE2 0.165]
foreach g {GD1 GE2} { pc $g $lt1 }

# rn: u0 through the gap in li to GD2, and over met2 to GA2
# rn is the one net with no free track between the two nands; it moves only
# at reset. its met2 runs over the pfets, clear of the pads, because the
# core drops to the pads in met2 from below.
strap_li u0
gap_pc GD2 [at GD2 -0.215] [at u0 0.085]
gap_pc GA2 [at GA2 -0.165] [at GA2 0.215]
foreach {g dx} {GA2 0.13 GD2 -0.13} {
    mcon [at $g $dx] $yg
    tf::via1 [at $g $dx] $yg
}
set y_rn [expr {$yg + 1.30}]
foreach {g dx} {GA2 0.13 GD2 -0.13} {
    tf::rect m2 [expr {[at $g $dx] - 0.07}] $yg [expr {[at $g $dx] + 0.07}] $y_rn
}
tf::rect m2 [expr {[at GA2 0.13] - 0.07}] [expr {$y_rn - 0.07}] [expr {[at GD2 -0.13] + 0.07}] [expr {$y_rn + 0.07}]

# clr pad on the upper track, left of the VDD strap
pc GE1 $ut1
li [at GE1 -0.215] [expr {$ut1 - 0.085}] [at GE1 0.165] [expr {$ut1 + 0.085}]
mcon [at GE1 -0.13] $ut1
m1 [at GE1 -0.32] [expr {$ut1 - 0.115}] [at GE1 0.06] [expr {$ut1 + 0.115}]

# q
strap_m1 u2
band [at u2 -0.19] [at u2 0.19]

tf::stage_rails $width $height [expr {$pbot - 0.31}]

# ports
tf::pin d m1 [at c0 -0.115] [lindex $band 0] [at c2 0.115] [lindex $band 1] 1
tf::pin clk m1 [at B1 -0.06] [lindex $band 0] [at B1 0.32] [lindex $band 1] 2
tf::pin clr m1 [at GE1 -0.32] [expr {$ut1 - 0.115}] [at GE1 0.06] [expr {$ut1 + 0.115}] 3
tf::pin q m1 [at u2 -0.19] [lindex $band 0] [at u2 0.19] [lindex $band 1] 4
tf::pin VDD m1 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}] 5 power
tf::pin VSS m1 0 -0.24 $width 0.24 6 ground
tf::abutment $width $height
tf::save capture_dff
quit -noprompt
