* net_caps: clean case, sums worked out in tests/net_caps.test
.subckt dummy_end VDD VSS
C0 VDD VSS 9f
.ends dummy_end
.subckt cfpuf_core c1 c2 c3 c4 c5 c6 c7 rst resp br_tap ro_tap VDD VSS
X0 t1 ti1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
C1 t1 VSS 1f
C2 b1 VSS 1f
C3 t1 b1 0.5f
C4 t2 VSS 2f
C5 b2 VSS 2f
C6 t2 VDD 250a
C7 t3 VSS 3f
C8 b3 VSS 3f
c9 b3 ti3 0.1f
C10 t4
+ VSS 4f
C11 b4 VSS 4e-15
C12 t5 VSS 5f
C13 b5 VSS 5f
C14 t6 VSS 6f
C15 b6 VSS 6f
C16 t7 VSS 7f
C17 b7 VSS 7f
C18 t7 bi8 0.0015p
C19 t7 VSS 200a
C20 t8 VSS 8f
C21 b8 VSS 8f
C22 ti1 VSS 1f
C23 ti2 VSS 1f
C24 ti3 VSS 1f
C25 ti4 VSS 1f
C26 ti5 VSS 1f
C27 ti6 VSS 1f
C28 ti7 VSS 1f
C29 ti8 VSS 1f
C30 bi1 VSS 1f
C31 bi2 VSS 1f
C32 bi3 VSS 1f
C33 bi4 VSS 1f
C34 bi5 VSS 1f
C35 bi6 VSS 1f
C36 bi7 VSS 1f
C37 bi8 VSS 1f
.ends cfpuf_core
