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
of the fall, off the step grid. The last output crosses at most 1.37 ns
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
| tt | -40 | 50 ps | 845.4 | 853.4 | 856.8 | 11.4 | 846.2 | 853.4 | 856.3 | 10.1 | 11.4 |
| tt | 27 | 50 ps | 892.7 | 903.6 | 906.8 | 14.1 | 893.3 | 903.6 | 906.5 | 13.2 | 14.1 |
| tt | 125 | 50 ps | 949.4 | 955.9 | 958.7 | 9.3 | 949.8 | 955.8 | 958.6 | 8.8 | 9.3 |
| tt | -40 | 1 ns | 1081.9 | 1091.5 | 1094.9 | 13.0 | 1082.7 | 1091.5 | 1094.4 | 11.6 | 13.0 |
| tt | 27 | 1 ns | 1090.0 | 1102.0 | 1105.3 | 15.3 | 1090.6 | 1102.0 | 1105.0 | 14.3 | 15.3 |
| tt | 125 | 1 ns | 1092.2 | 1099.0 | 1101.8 | 9.7 | 1092.5 | 1098.9 | 1101.7 | 9.2 | 9.7 |
| ss | -40 | 50 ps | 1072.2 | 1090.0 | 1094.8 | 22.6 | 1073.4 | 1090.1 | 1094.0 | 20.7 | 22.6 |
| ss | 27 | 50 ps | 1097.5 | 1118.5 | 1122.8 | 25.4 | 1098.3 | 1118.5 | 1122.3 | 24.0 | 25.4 |
| ss | 125 | 50 ps | 1132.5 | 1146.4 | 1150.1 | 17.5 | 1133.2 | 1146.2 | 1149.8 | 16.7 | 17.5 |
| ss | -40 | 1 ns | 1344.1 | 1366.1 | 1370.9 | 26.8 | 1345.2 | 1366.2 | 1370.1 | 24.9 | 26.8 |
| ss | 27 | 1 ns | 1331.1 | 1357.0 | 1361.3 | 30.2 | 1332.0 | 1357.0 | 1360.9 | 28.9 | 30.2 |
| ss | 125 | 1 ns | 1311.0 | 1328.8 | 1332.5 | 21.5 | 1311.6 | 1328.7 | 1332.3 | 20.7 | 21.5 |
| ff | -40 | 50 ps | 695.5 | 700.4 | 703.0 | 7.6 | 696.1 | 700.4 | 702.6 | 6.6 | 7.6 |
| ff | 27 | 50 ps | 748.4 | 755.8 | 758.3 | 9.9 | 748.9 | 755.8 | 758.0 | 9.1 | 9.9 |
| ff | 125 | 50 ps | 814.7 | 815.2 | 817.4 | 2.7 | 815.0 | 815.1 | 817.3 | 2.3 | 2.7 |
| ff | -40 | 1 ns | 891.3 | 893.2 | 895.8 | 4.5 | 891.9 | 893.2 | 895.4 | 3.5 | 4.5 |
| ff | 27 | 1 ns | 907.1 | 911.8 | 914.3 | 7.2 | 907.6 | 911.8 | 914.0 | 6.4 | 7.2 |
| ff | 125 | 1 ns | 923.0 | 922.6 | 924.8 | 2.1 | 923.4 | 922.4 | 924.7 | 2.2 | 2.2 |

`release_skew_ps` is 2.2 to 30.2 ps, over the row's 10 ps at ten points:
every ss point, tt at -40 and 27 C with both falls, and none at ff. The row
stands unmet in `signoff/pending`.

The BR's NOR stage crosses up to 25.9 ps after the BR's NAND stage (0.4 ps
before it at ff, 125 C with the 1 ns fall), and the RO's NOR stage 2.2 to
4.8 ps after the BR's. A
reset stage's output drives its switch block and, through it, the next hop,
so the NOR stages carry `ti1` and `bi1` (3.81 and 3.83 fF of wiring) and the
NAND stages `ti5` and `bi5` (3.70 and 3.69 fF). The splitter was sized on a
drawing whose `ti1` carried 2.74 fF and `ti5` 2.99 fF, and the NOR stage,
which rises through two series pfets, slows the more with its load. The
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
| sf | -40 | 50 ps | 99.9 | 97.1 | 99.9 |
| sf | -40 | 1 ns | 103.1 | 100.3 | 103.1 |
| sf | 125 | 50 ps | 97.2 | 96.0 | 97.2 |
| sf | 125 | 1 ns | 100.4 | 99.2 | 100.4 |
| fs | -40 | 50 ps | 45.4 | 45.9 | 45.9 |
| fs | -40 | 1 ns | 44.4 | 44.9 | 44.9 |
| fs | 125 | 50 ps | 81.3 | 81.8 | 81.8 |
| fs | 125 | 1 ns | 80.1 | 80.6 | 80.6 |

The BR's NAND stage crosses first at sf and last at fs (at sf, 125 C with
the 1 ns fall T_4 crosses at 1153.0 ps and T_8 at 1249.4 ps). The copies in
the splitter follow a skew between nfets and pfets more strongly than the
ring's reset stages do. These crossings lie outside the row's nine points,
and the case stands in `signoff/pending` (`kit:case:reset_skew_crossings`).
