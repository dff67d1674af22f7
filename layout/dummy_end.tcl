source [file join [file dirname [info script]] lib draw.tcl]
source [file join [file dirname [info script]] lib stage.tcl]

# parameters (um), as inv_stage
set wn [tf::param wn 0.42]
set wp [tf::param wp 0.42]
set l  [tf::param l 0.35]

# inv_stage column plan
set cx     [lindex [tf::finger_x $l 1] 0]
set offset [lindex $cx 1]   ;# contact column from the gate centre
set width  [tf::row_width [expr {2 * ($offset + 0.145 + $tf::diffusion_margin)}]]
set height $tf::row_height
set xc     [expr {$width / 2.0}]
set half_l [expr {$l / 2.0}]
set ntop   $tf::row_ndiff_top
set nbot   [expr {$ntop - $wn}]
set pbot   [expr {$ntop + $tf::ndiff_to_pad + $tf::pad_to_pdiff}]
set ptop   [expr {$pbot + $wp}]

# the pfet gate contact sits above the pfet, 0.235 from pdiff and 0.19 from
# the n+ tap under VDD
if {$ptop + 0.235 + 0.17 + 0.19 + 0.17 > $height} {
    error "dummy_end: a pfet of $wp um leaves no room for its gate contact under VDD (row height $height um)"
}

tf::new_cell dummy_end
tf::mos nfet dummy_end_n $wn $l $xc [expr {$nbot + $wn / 2.0}]
tf::mos pfet dummy_end_p $wp $l $xc [expr {$pbot + $wp / 2.0}]

# nfet gate to VSS
# there is no room for a contact between the nfet and the p+ tap, so it is
# placed in the gap at the left edge, 0.21 clear of the pfet's end cap, and
# its li joins the left source. The left side is therefore the outer side:
# the row arrayer mirrors the right end cell.
set xn [expr {$xc - $half_l - 0.345}]
set yn [expr {$ntop + 0.275}]
tf::rect poly [expr {$xc - $half_l}] $ntop [expr {$xc + $half_l}] [expr {$ntop + 0.26}]
tf::rect poly [expr {$xn - 0.135}] [expr {$ntop + 0.11}] [expr {$xc - $half_l}] [expr {$ntop + 0.26}]
tf::rect poly [expr {$xn - 0.135}] [expr {$ntop + 0.11}] [expr {$xn + 0.135}] [expr {$ntop + 0.44}]
tf::rect pc [expr {$xn - 0.085}] [expr {$yn - 0.085}] [expr {$xn + 0.085}] [expr {$yn + 0.085}]
tf::rect li [expr {$xn - 0.085}] [expr {$ntop - 0.10}] [expr {$xc - $offset + 0.085}] [expr {$yn + 0.165}]

# pfet gate to VDD, through li into the rail
set yp [expr {$ptop + 0.32}]
set half_pad [expr {max($half_l, 0.165)}]
tf::rect poly [expr {$xc - $half_pad}] $ptop [expr {$xc + $half_pad}] [expr {$yp + 0.135}]
tf::rect pc [expr {$xc - 0.085}] [expr {$yp - 0.085}] [expr {$xc + 0.085}] [expr {$yp + 0.085}]
tf::rect li [expr {$xc - 0.165}] [expr {$yp - 0.085}] [expr {$xc + 0.165}] [expr {$yp + 0.085}]
tf::rect li [expr {$xc - 0.085}] $yp [expr {$xc + 0.085}] $height

# sources and drains to the rails
foreach c $cx {
    set x [expr {$xc + $c}]
    tf::rect m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] $ntop
    tf::rect m1 [expr {$x - 0.115}] $pbot [expr {$x + 0.115}] $height
}

tf::stage_rails $width $height [expr {$pbot - 0.31}]

# ports
tf::pin VDD m1 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}] 1 power
tf::pin VSS m1 0 -0.24 $width 0.24 2 ground
tf::abutment $width $height
tf::save dummy_end
quit -noprompt
