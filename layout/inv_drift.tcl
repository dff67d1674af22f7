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

tf::new_cell inv_drift
set g [tf::stage_column inv_drift $wn $wp $l $nf 0.0]
tf::stage_rails [dict get $g width] [dict get $g height] [dict get $g nwell_y]
# ports
tf::pin a m1 {*}[dict get $g in_pad] 1
tf::pin y m1 {*}[dict get $g out_strap] 2
tf::pin VDD m1 0 [expr {[dict get $g height] - 0.24}] [dict get $g width] [expr {[dict get $g height] + 0.24}] 3 power
tf::pin VSS m1 0 -0.24 [dict get $g width] 0.24 4 ground
tf::abutment [dict get $g width] [dict get $g height]
tf::save inv_drift
quit -noprompt
