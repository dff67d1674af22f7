source [file join [file dirname [info script]] lib draw.tcl]
source [file join [file dirname [info script]] lib stage.tcl]

# parameters (um), widths per finger, as inv_stage except the nfet
# the nfet width has a name of its own, so that TF_wn cannot take the drift
# away. it is written 0.440 because Magic names a device cell by a weak hash
# of its parameter text, and 0.44 at one finger takes the name of the 0.84 um
# two-finger nfet of switch_block and reset_split, whose generators then
# overwrite the cell in build/mag.
set wn [tf::param drift_wn 0.440]
set wp [tf::param wp 0.42]
set l  [tf::param l 0.35]
set nf [tf::param nf 1]

tf::inverter_cell inv_drift $wn $wp $l $nf
quit -noprompt
