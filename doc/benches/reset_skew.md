# reset_skew bench

The bench `benches/reset_skew.sp` measures how far apart the reset stages of
`cfpuf_core` leave their reset levels after one release of `rst`. Its figure
is that of the core's own row `reset_release_skew`: the largest difference
between the first 0.6 V crossings, after `rst` falls through 0.6 V, of the
three reset-stage outputs that leave their reset level at release, 10 ps at
most at the nine points with `rst` falling in 50 ps and in 1 ns
(taffeta-ring: architecture, section 2).

The three outputs are named by role: the BR's NAND stage, the BR's NOR stage
and the RO's NOR stage. The RO's NAND stage is not among them, because its
input is low in reset, so its output is high of itself and first moves with
the RO's first edge. Which element holds which role depends on the
challenge. The BR passes T_4 when c1 xor c2 xor c3 is 0 and B_4 otherwise,
so the deck releases the core once at challenge 0 and once at challenge 1.

| Challenge | BR's NAND | BR's NOR | RO's NOR |
|---|---|---|---|
| 0 (BR through T_1 to T_8) | T_4 | T_8 | B_8 |
| 1 (BR through T_1 and B_2 to B_8) | B_4 | B_8 | T_8 |

## Deck

The deck holds one core with 10 fF on `br_tap` and `ro_tap`, c1 from a
source and c2 to c7 at 0. `rst` is high at the operating point and falls
once from 0.3 ns, in the time `rst_fall` that signoff sets. The deck gives
`rst_fall` and `vdd` no default, because signoff writes its own `.param`
lines for them, and it prints `rst_fall_ps` so that a run shows the fall it
used. The outputs are probed as the core's labelled nets `t4`, `b4`, `t8` and
`b8`. Each measure starts at the release (`td` set to the release time), so a
crossing before the release is never taken for the release crossing.

Each transient has a maximum step of 5 ps and ends 2.0013 ns after the end
of the fall, off the step grid. The last output crosses at most 1.35 ns
after the release (ss, -40 C, 1 ns fall). One point, both challenges, takes
about 5 s on one core, and the 18 points with the extraction took 1 min 41 s
of CPU time in `signoff sim signoff/taffeta.toml reset_skew -j 6` (21 s wall
on eight cores).

| Figure | Meaning |
|---|---|
| `c0_br_nand_ps`, `c0_br_nor_ps`, `c0_ro_nor_ps` | delay from the release to the first crossing of each role at challenge 0 |
| `c0_skew_ps` | their largest difference |
| `c1_br_nand_ps`, `c1_br_nor_ps`, `c1_ro_nor_ps`, `c1_skew_ps` | the same at challenge 1 |
| `release_skew_ps` | the larger of `c0_skew_ps` and `c1_skew_ps`, the figure of `reset_release_skew` |
| `rst_fall_ps` | the fall time the deck ran with |

A missing crossing leaves the skews of its challenge and `release_skew_ps`
without a number, so the row fails.

### Time step

The 5 ps step was checked against 0.5 ps at two points, on the run folders
of `signoff sim signoff/taffeta.toml reset_skew` with both `tran` lines of
`run.sp` changed to a 0.5 ps step and the step limit (`tran 0.5p $&t_stop 0
0.5p`), run by `ngspice -b`.

| Point | `release_skew_ps`, 5 ps | 0.5 ps | Largest difference of one crossing |
|---|---|---|---|
| ss, -40 C, 1 ns fall | 7.469 | 7.471 | 0.39 ps |
| tt, 27 C, 50 ps fall | 5.823 | 5.686 | 0.15 ps |

## Extracted core

From

    make layouts
    signoff sim signoff/taffeta.toml reset_skew -j 6

Delays are in ps from the release.

| Corner | Temp (C) | `rst` fall | T_4 | T_8 | B_8 | Skew, challenge 0 | B_4 | B_8 | T_8 | Skew, challenge 1 | `release_skew_ps` |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 50 ps | 847.3 | 837.7 | 841.9 | 9.6 | 846.5 | 836.9 | 842.2 | 9.7 | 9.7 |
| tt | 27 | 50 ps | 894.5 | 888.7 | 893.1 | 5.8 | 893.5 | 888.2 | 893.2 | 5.3 | 5.8 |
| tt | 125 | 50 ps | 950.7 | 942.1 | 946.7 | 8.7 | 949.4 | 942.1 | 946.4 | 7.3 | 8.7 |
| tt | -40 | 1 ns | 1083.8 | 1075.8 | 1080.0 | 8.0 | 1083.1 | 1075.0 | 1080.3 | 8.1 | 8.1 |
| tt | 27 | 1 ns | 1091.8 | 1087.1 | 1091.5 | 4.7 | 1090.8 | 1086.7 | 1091.6 | 4.9 | 4.9 |
| tt | 125 | 1 ns | 1093.5 | 1085.2 | 1089.8 | 8.2 | 1092.1 | 1085.2 | 1089.5 | 6.9 | 8.2 |
| ss | -40 | 50 ps | 1075.0 | 1068.7 | 1074.5 | 6.3 | 1074.0 | 1067.5 | 1074.9 | 7.5 | 7.5 |
| ss | 27 | 50 ps | 1100.3 | 1099.3 | 1105.3 | 5.9 | 1098.8 | 1098.7 | 1105.3 | 6.6 | 6.6 |
| ss | 125 | 50 ps | 1134.9 | 1130.0 | 1136.1 | 6.1 | 1133.1 | 1130.1 | 1135.5 | 5.4 | 6.1 |
| ss | -40 | 1 ns | 1346.9 | 1344.8 | 1350.6 | 5.9 | 1345.9 | 1343.6 | 1351.0 | 7.5 | 7.5 |
| ss | 27 | 1 ns | 1334.0 | 1337.8 | 1343.8 | 9.8 | 1332.5 | 1337.2 | 1343.8 | 11.3 | 11.3 |
| ss | 125 | 1 ns | 1313.2 | 1312.5 | 1318.5 | 6.1 | 1311.4 | 1312.5 | 1318.0 | 6.5 | 6.5 |
| ff | -40 | 50 ps | 696.8 | 687.9 | 691.1 | 8.9 | 696.3 | 687.3 | 691.3 | 9.0 | 9.0 |
| ff | 27 | 50 ps | 749.5 | 743.3 | 746.7 | 6.2 | 748.8 | 742.9 | 746.8 | 5.9 | 6.2 |
| ff | 125 | 50 ps | 815.3 | 803.2 | 806.7 | 12.1 | 814.3 | 803.1 | 806.6 | 11.3 | 12.1 |
| ff | -40 | 1 ns | 892.6 | 880.6 | 883.8 | 11.9 | 892.1 | 880.0 | 884.1 | 12.1 | 12.1 |
| ff | 27 | 1 ns | 908.3 | 899.3 | 902.7 | 9.0 | 907.6 | 898.9 | 902.8 | 8.7 | 9.0 |
| ff | 125 | 1 ns | 923.6 | 910.6 | 914.1 | 13.0 | 922.7 | 910.4 | 913.9 | 12.2 | 13.0 |

`release_skew_ps` is 4.9 to 13.0 ps, over the row's 10 ps at four points:
ff, 125 C with both falls, ff, -40 C with the 1 ns fall and ss, 27 C with
the 1 ns fall. The row stands unmet in `signoff/pending`.

Two parts make up the spread. The RO's NOR stage crosses 3.2 to 7.5 ps after
the BR's NOR stage at every point and both challenges. Its output always
drives `bi1`, the input of B_1a, and `rst_nor` couples 0.15 fF to `bi1`
through B_8's reset gate beside B_1a's input in the bottom row, against
nothing on `ti1`. The BR's NAND stage then lands at a place that moves
with the corner. At challenge 0 it crosses 2.8 to 9.5 ps after the later NOR
stage at ff, and between 9.8 ps before and 0.5 ps after it at ss. The
splitter's sizing and the candidates tried are in the design review (section
Release on the extracted core).

## Schematic core

    signoff sim signoff/taffeta.toml reset_skew --schematic

gives `release_skew_ps` of 0.8 to 12.1 ps at the 18 points. The splitter is
sized on the extracted core, whose reset nets carry wiring that the
schematic lacks, so these figures are for reference only.

## Skewed corners

From

    signoff sim signoff/characterise.toml reset_skew --corner sf --at temp=-40,125
    signoff sim signoff/characterise.toml reset_skew --corner fs --at temp=-40,125

| Corner | Temp (C) | `rst` fall | Skew, challenge 0 | Skew, challenge 1 | `release_skew_ps` |
|---|---|---|---|---|---|
| sf | -40 | 50 ps | 69.7 | 70.1 | 70.1 |
| sf | -40 | 1 ns | 72.9 | 73.3 | 73.3 |
| sf | 125 | 50 ps | 76.5 | 77.4 | 77.4 |
| sf | 125 | 1 ns | 79.7 | 80.5 | 80.5 |
| fs | -40 | 50 ps | 56.8 | 55.6 | 56.8 |
| fs | -40 | 1 ns | 55.9 | 54.6 | 55.9 |
| fs | 125 | 50 ps | 91.2 | 89.1 | 91.2 |
| fs | 125 | 1 ns | 90.0 | 88.0 | 90.0 |

The BR's NAND stage crosses first at sf and last at fs (at sf, 125 C with
the 1 ns fall T_4 crosses at 1154.9 ps and T_8 at 1229.3 ps). The copies in
the splitter follow a skew between nfets and pfets more strongly than the
ring's reset stages do. These crossings lie outside the row's nine points,
and the case stands in `signoff/pending` (`kit:case:reset_skew_crossings`).
