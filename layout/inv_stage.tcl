source [file join [file dirname [info script]] lib draw.tcl]
source [file join [file dirname [info script]] lib stage.tcl]

# parameters (um), widths per finger
set wn [tf::param wn 0.42]
set wp [tf::param wp 0.42]
set l  [tf::param l 0.35]
set nf [tf::param nf 1]

tf::inverter_cell inv_stage $wn $wp $l $nf
quit -noprompt
