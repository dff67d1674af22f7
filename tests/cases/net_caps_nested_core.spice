* net_caps: cfpuf_core defined inside another cell, whose own capacitors on t3 and bi5 stand before and after it
.subckt wrapper VDD VSS
C0 t3 VSS 5f
.subckt cfpuf_core c1 c2 c3 c4 c5 c6 c7 rst resp br_tap ro_tap VDD VSS
X0 t1 ti1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
C0 t1 VSS 1f
C1 t2 VSS 1f
C2 t3 VSS 1f
C3 t4 VSS 1f
C4 t5 VSS 1f
C5 t6 VSS 1f
C6 t7 VSS 1f
C7 t8 VSS 1f
C8 b1 VSS 1f
C9 b2 VSS 1f
C10 b3 VSS 1f
C11 b4 VSS 1f
C12 b5 VSS 1f
C13 b6 VSS 1f
C14 b7 VSS 1f
C15 b8 VSS 1f
C16 ti1 VSS 1f
C17 ti2 VSS 1f
C18 ti3 VSS 1f
C19 ti4 VSS 1f
C20 ti5 VSS 1f
C21 ti6 VSS 1f
C22 ti7 VSS 1f
C23 ti8 VSS 1f
C24 bi1 VSS 1f
C25 bi2 VSS 1f
C26 bi3 VSS 1f
C27 bi4 VSS 1f
C28 bi5 VSS 1f
C29 bi6 VSS 1f
C30 bi7 VSS 1f
C31 bi8 VSS 1f
C32 t3 VSS 0.4f
C33 bi5 VSS 300a
.ends cfpuf_core
C1 bi5 VSS 2f
.ends wrapper
