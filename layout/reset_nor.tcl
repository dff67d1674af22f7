source [file join [file dirname [info script]] lib draw.tcl]
source [file join [file dirname [info script]] lib stage.tcl]

# widths (um): series pfets r at VDD and a at y, parallel nfets
set widths [dict create \
    pr [tf::param nor_wpr 1.35] \
    pa [tf::param nor_wpa 0.68] \
    nr [tf::param nor_wnr 0.42] \
    na [tf::param nor_wna 0.56]]

tf::reset_cell nor reset_nor $widths [tf::param l 0.35]
quit -noprompt
