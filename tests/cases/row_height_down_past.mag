magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 -48 288 48
rect 0 816 288 912
<< properties >>
string TF_ABUTMENT 0 0 1.440 4.3194
string TF_RAILS VSS VDD
<< end >>
