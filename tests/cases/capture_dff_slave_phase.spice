* deliberate test bug: capture_dff with the slave's transmission gate on the wrong clock phase (cn and cp swapped on xmn_sd and xmp_sd), for tests/capture_dff.test
* capture_dff: static master-slave flip-flop, rising edge, asynchronous clear
.subckt capture_dff d clk clr q VDD VSS
* clock buffers
xmp_cn cn clk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmn_cn cn clk VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmp_cp cp cn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmn_cp cp cn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
* clear buffer
xmp_rn rn clr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmn_rn rn clr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
* master, open while clk is low
xmn_md ma cn d VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmp_md ma cp d VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
* mb = nand(ma, rn)
xmp_ma mb ma VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmp_mr mb rn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmn_ma mb ma mm VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmn_mr mm rn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
* mf = not mb, fed back while clk is high
xmp_mf mf mb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmn_mf mf mb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmn_mk ma cp mf VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmp_mk ma cn mf VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
* slave, open while clk is high
* it takes mf rather than the nand's output, because the held slave drives
* back into its input while cn and cp overlap, and the series nand lost that
* fight within 100 ps of the edge in the extracted layout.
xmn_sd sa cn mf VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmp_sd sa cp mf VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
* sb = nand(sa, rn)
xmp_sa sb sa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmp_sr sb rn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmn_sa sb sa sm VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmn_sr sm rn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
* slave feedback, closed while clk is low
xmp_sf sf sb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmn_sf sf sb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmn_sk sa cn sf VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xmp_sk sa cp sf VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
* output, q = not sb
xmp_q q sb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xmn_q q sb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends capture_dff
