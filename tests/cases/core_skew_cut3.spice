* Deliberate test bug: 1 fF on ti5. A copy of core_skew_standin.spice with
* T_3's and B_3's gates written on ti3_drive and bi3_drive, not moved by the bench, the ring's
* ti3 and bi3 each left with one inverter gate as load.
.subckt cfpuf_core_cut3 c1 c2 c3 c4 c5 c6 c7 rst resp br_tap ro_tap VDD VSS ti3_drive bi3_drive
X0 t1 ti1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X1 t1 ti1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X2 b1a bi1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X3 b1a bi1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X4 b1 b1a VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X5 b1 b1a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X6 t2 ti2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X7 t2 ti2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X8 b2 bi2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X9 b2 bi2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X10 t3 ti3_drive VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X11 t3 ti3_drive VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X12 b3 bi3_drive VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X13 b3 bi3_drive VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X14 t4 ti4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X15 t4 ti4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X16 b4 bi4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X17 b4 bi4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X18 t5 ti5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X19 t5 ti5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X20 b5 bi5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X21 b5 bi5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X22 t6 ti6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X23 t6 ti6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X24 b6 bi6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X25 b6 bi6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X26 t7 ti7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X27 t7 ti7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X28 b7 bi7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X29 b7 bi7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X30 t8 ti8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X31 t8 ti8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X32 b8 bi8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X33 b8 bi8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X34 s1_sel_b c1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X35 s1_sel_b c1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X36 s1_sel_t s1_sel_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X37 s1_sel_t s1_sel_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X38 ti2 s1_sel_b t1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X39 ti2 s1_sel_t t1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X40 bi2 s1_sel_b b1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X41 bi2 s1_sel_t b1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X42 ti2 s1_sel_t b1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X43 ti2 s1_sel_b b1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X44 bi2 s1_sel_t t1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X45 bi2 s1_sel_b t1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X46 s2_sel_b c2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X47 s2_sel_b c2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X48 s2_sel_t s2_sel_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X49 s2_sel_t s2_sel_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X50 ti3 s2_sel_b t2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X51 ti3 s2_sel_t t2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X52 bi3 s2_sel_b b2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X53 bi3 s2_sel_t b2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X54 ti3 s2_sel_t b2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X55 ti3 s2_sel_b b2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X56 bi3 s2_sel_t t2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X57 bi3 s2_sel_b t2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X58 s3_sel_b c3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X59 s3_sel_b c3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X60 s3_sel_t s3_sel_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X61 s3_sel_t s3_sel_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X62 ti4 s3_sel_b t3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X63 ti4 s3_sel_t t3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X64 bi4 s3_sel_b b3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X65 bi4 s3_sel_t b3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X66 ti4 s3_sel_t b3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X67 ti4 s3_sel_b b3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X68 bi4 s3_sel_t t3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X69 bi4 s3_sel_b t3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X70 s4_sel_b c4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X71 s4_sel_b c4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X72 s4_sel_t s4_sel_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X73 s4_sel_t s4_sel_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X74 ti5 s4_sel_b t4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X75 ti5 s4_sel_t t4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X76 bi5 s4_sel_b b4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X77 bi5 s4_sel_t b4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X78 ti5 s4_sel_t b4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X79 ti5 s4_sel_b b4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X80 bi5 s4_sel_t t4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X81 bi5 s4_sel_b t4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X82 s5_sel_b c5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X83 s5_sel_b c5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X84 s5_sel_t s5_sel_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X85 s5_sel_t s5_sel_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X86 ti6 s5_sel_b t5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X87 ti6 s5_sel_t t5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X88 bi6 s5_sel_b b5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X89 bi6 s5_sel_t b5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X90 ti6 s5_sel_t b5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X91 ti6 s5_sel_b b5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X92 bi6 s5_sel_t t5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X93 bi6 s5_sel_b t5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X94 s6_sel_b c6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X95 s6_sel_b c6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X96 s6_sel_t s6_sel_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X97 s6_sel_t s6_sel_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X98 ti7 s6_sel_b t6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X99 ti7 s6_sel_t t6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X100 bi7 s6_sel_b b6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X101 bi7 s6_sel_t b6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X102 ti7 s6_sel_t b6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X103 ti7 s6_sel_b b6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X104 bi7 s6_sel_t t6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X105 bi7 s6_sel_b t6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X106 s7_sel_b c7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X107 s7_sel_b c7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X108 s7_sel_t s7_sel_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X109 s7_sel_t s7_sel_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X110 ti8 s7_sel_b t7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X111 ti8 s7_sel_t t7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X112 bi8 s7_sel_b b7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X113 bi8 s7_sel_t b7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X114 ti8 s7_sel_t b7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X115 ti8 s7_sel_b b7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X116 bi8 s7_sel_t t7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X117 bi8 s7_sel_b t7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X118 s8_sel_b parity VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X119 s8_sel_b parity VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X120 s8_sel_t s8_sel_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X121 s8_sel_t s8_sel_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X122 ti1 s8_sel_b t8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X123 ti1 s8_sel_t t8 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X124 bi1 s8_sel_b b8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X125 bi1 s8_sel_t b8 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X126 ti1 s8_sel_t b8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X127 ti1 s8_sel_b b8 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X128 bi1 s8_sel_t t8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X129 bi1 s8_sel_b t8 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X130 parity_2_an c1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X131 parity_2_an c1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X132 parity_2_cn c2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X133 parity_2_cn c2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X134 parity_2 parity_2_cn c1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X135 parity_2 c2 c1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X136 parity_2 c2 parity_2_an VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X137 parity_2 parity_2_cn parity_2_an VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X138 parity_3_an parity_2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X139 parity_3_an parity_2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X140 parity_3_cn c3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X141 parity_3_cn c3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X142 parity_3 parity_3_cn parity_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X143 parity_3 c3 parity_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X144 parity_3 c3 parity_3_an VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X145 parity_3 parity_3_cn parity_3_an VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X146 parity_4_an parity_3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X147 parity_4_an parity_3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X148 parity_4_cn c4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X149 parity_4_cn c4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X150 parity_4 parity_4_cn parity_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X151 parity_4 c4 parity_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X152 parity_4 c4 parity_4_an VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X153 parity_4 parity_4_cn parity_4_an VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X154 parity_5_an parity_4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X155 parity_5_an parity_4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X156 parity_5_cn c5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X157 parity_5_cn c5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X158 parity_5 parity_5_cn parity_4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X159 parity_5 c5 parity_4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X160 parity_5 c5 parity_5_an VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X161 parity_5 parity_5_cn parity_5_an VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X162 parity_6_an parity_5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X163 parity_6_an parity_5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X164 parity_6_cn c6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X165 parity_6_cn c6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X166 parity_6 parity_6_cn parity_5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X167 parity_6 c6 parity_5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X168 parity_6 c6 parity_6_an VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X169 parity_6 parity_6_cn parity_6_an VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X170 parity_an parity_6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X171 parity_an parity_6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X172 parity_cn c7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X173 parity_cn c7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X174 parity parity_cn parity_6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X175 parity c7 parity_6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X176 parity c7 parity_an VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X177 parity parity_cn parity_an VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X178 br_tap t1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X179 br_tap t1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X180 ro_tap b1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X181 ro_tap b1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X182 resp VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X183 ti3_load ti3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X184 ti3_load ti3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
X185 bi3_load bi3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X186 bi3_load bi3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
cplant ti5 VSS 1f
.ends cfpuf_core_cut3
