source [file join [file dirname [info script]] lib draw.tcl]
source [file join [file dirname [info script]] lib stage.tcl]

# widths (um): series nfets r at VSS and a at y, parallel pfets
set widths [dict create \
    nr [tf::param nand_wnr 1.30] \
    na [tf::param nand_wna 0.60] \
    pr [tf::param nand_wpr 0.42] \
    pa [tf::param nand_wpa 0.46]]

tf::reset_cell nand reset_nand $widths [tf::param l 0.35]
quit -noprompt
