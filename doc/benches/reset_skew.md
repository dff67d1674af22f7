# reset_skew bench

The bench `benches/reset_skew.sp` measures how far apart the four reset
stages of `cfpuf_core` leave their reset levels after one release of `rst`.
Its figure is that of the core's own row `reset_release_skew`, the largest
difference between the first 0.6 V crossings of the outputs of T_4, B_4, T_8
and B_8 after `rst` falls through 0.6 V, 10 ps at most at the nine points,
with `rst` falling in 50 ps and in 1 ns (taffeta-ring: architecture, sections
2 and 4).

The deck runs one core at challenge 0 with 10 fF on `br_tap` and `ro_tap`.
`rst` is high from the start and falls once at 2 ns, in the time `rst_fall`
that signoff sets. The outputs are probed as the core's labelled nets `t4`,
`b4`, `t8` and `b8`, and times are taken from `rst` crossing 0.6 V on its
fall to the first 0.6 V crossing of each output. The maximum time step is 0.5
ps and the run stops at 8.0103 ns, off the step grid.

| Figure | Meaning |
|---|---|
| `t4_ps`, `b4_ps`, `t8_ps`, `b8_ps` | the delay from the release to the first crossing of each output |
| `release_skew_ps` | the largest difference of the four, the figure of `reset_release_skew` |
| `start_skew_ps` | the largest difference of `t4`, `t8` and `b8` |

The row cannot be met as it is written. In the RO's reset state B_4's input
is the RO's NOR output after four inversions (B_1a, B_1b, B_2 and B_3 at
challenge 0), so it is low, B_4's output is high of itself, and it falls only
when the RO's first edge arrives, about five stage delays after release. This
holds for every challenge, because the RO always runs from its NOR stage
through the two inverters of B_1 and positions 2 and 3 to its NAND stage, so
`release_skew_ps` is of the order of nanoseconds for any splitter. The three outputs
that do leave their reset level at release are the BR's two reset stages and
the RO's NOR stage, and `start_skew_ps` measures them. `reset_split` was
sized on `start_skew_ps`. The row stands unmet in `signoff/pending`, and
whether it should name those three outputs is a change of the plan for its
next review (design review, S4-17).

## Schematic core

From

    signoff sim signoff/taffeta.toml reset_skew --schematic --corner tt
    signoff sim signoff/taffeta.toml reset_skew --schematic --corner ss
    signoff sim signoff/taffeta.toml reset_skew --schematic --corner ff

Delays are in ps from the release. The column "first, last" names the
earliest and the latest of T_4, T_8 and B_8.

| Corner | Temp (C) | `rst` fall | T_4 | T_8 | B_8 | Start skew | First, last | B_4 | Release skew |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 50 ps | 432.9 | 433.6 | 432.8 | 0.8 | B_8, T_8 | 1511 | 1078 |
| tt | 27 | 50 ps | 473.5 | 473.7 | 472.9 | 0.8 | B_8, T_8 | 1642 | 1169 |
| tt | 125 | 50 ps | 524.1 | 525.2 | 524.4 | 1.1 | T_4, T_8 | 1804 | 1280 |
| tt | -40 | 1 ns | 659.4 | 655.1 | 654.3 | 5.2 | B_8, T_4 | 1732 | 1078 |
| tt | 27 | 1 ns | 658.7 | 654.1 | 653.3 | 5.3 | B_8, T_4 | 1823 | 1169 |
| tt | 125 | 1 ns | 654.1 | 651.7 | 650.9 | 3.3 | B_8, T_4 | 1931 | 1280 |
| ss | -40 | 50 ps | 516.8 | 521.9 | 520.8 | 5.1 | T_4, T_8 | 1952 | 1435 |
| ss | 27 | 50 ps | 550.4 | 551.3 | 550.3 | 1.0 | B_8, T_8 | 2064 | 1514 |
| ss | 125 | 50 ps | 596.3 | 593.0 | 592.1 | 4.2 | B_8, T_4 | 2212 | 1620 |
| ss | -40 | 1 ns | 783.6 | 788.9 | 787.9 | 5.3 | T_4, T_8 | 2219 | 1435 |
| ss | 27 | 1 ns | 774.8 | 775.1 | 774.1 | 1.0 | B_8, T_8 | 2288 | 1514 |
| ss | 125 | 1 ns | 762.3 | 757.5 | 756.6 | 5.8 | B_8, T_4 | 2377 | 1620 |
| ff | -40 | 50 ps | 375.6 | 377.0 | 376.4 | 1.5 | T_4, T_8 | 1236 | 861 |
| ff | 27 | 50 ps | 416.8 | 420.2 | 419.5 | 3.4 | T_4, T_8 | 1363 | 946 |
| ff | 125 | 50 ps | 468.8 | 473.6 | 472.9 | 4.9 | T_4, T_8 | 1516 | 1048 |
| ff | -40 | 1 ns | 558.7 | 552.2 | 551.6 | 7.1 | B_8, T_4 | 1412 | 860 |
| ff | 27 | 1 ns | 562.7 | 559.7 | 559.1 | 3.7 | B_8, T_4 | 1503 | 944 |
| ff | 125 | 1 ns | 565.6 | 567.0 | 566.3 | 1.4 | T_4, T_8 | 1610 | 1044 |

The largest start skew is 7.1 ps, at ff, -40 C with the 1 ns fall. T_8 and
B_8 stay within 1.1 ps of each other at every point. The release skew misses
the row's 10 ps at every point, for the reason above.

## Extracted core

From

    make layouts
    signoff sim signoff/taffeta.toml reset_skew

Delays are in ps from the release.

| Corner | Temp (C) | `rst` fall | T_4 | T_8 | B_8 | Start skew | First, last | B_4 | Release skew |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 50 ps | 652.0 | 763.9 | 765.7 | 113.7 | T_4, B_8 | 3782 | 3130 |
| tt | 27 | 50 ps | 697.1 | 798.6 | 799.9 | 102.8 | T_4, B_8 | 3902 | 3205 |
| tt | 125 | 50 ps | 754.9 | 835.3 | 836.0 | 81.1 | T_4, B_8 | 4039 | 3284 |
| tt | -40 | 1 ns | 886.7 | 1000.2 | 1002.0 | 115.3 | T_4, B_8 | 4019 | 3132 |
| tt | 27 | 1 ns | 892.3 | 994.7 | 996.0 | 103.7 | T_4, B_8 | 4099 | 3206 |
| tt | 125 | 1 ns | 896.0 | 976.5 | 977.1 | 81.2 | T_4, B_8 | 4180 | 3284 |
| ss | -40 | 50 ps | 817.2 | 978.5 | 980.9 | 163.7 | T_4, B_8 | 5267 | 4450 |
| ss | 27 | 50 ps | 848.3 | 987.5 | 989.0 | 140.7 | T_4, B_8 | 5253 | 4405 |
| ss | 125 | 50 ps | 893.7 | 996.2 | 997.0 | 103.2 | T_4, B_8 | 5252 | 4358 |
| ss | -40 | 1 ns | 1088.0 | 1254.4 | 1256.8 | 168.8 | T_4, B_8 | none | none |
| ss | 27 | 1 ns | 1080.4 | 1225.5 | 1227.0 | 146.6 | T_4, B_8 | 5491 | 4411 |
| ss | 125 | 1 ns | 1070.2 | 1177.9 | 1178.6 | 108.4 | T_4, B_8 | 5434 | 4364 |
| ff | -40 | 50 ps | 541.9 | 628.0 | 629.4 | 87.5 | T_4, B_8 | 2886 | 2344 |
| ff | 27 | 50 ps | 589.0 | 671.1 | 672.2 | 83.2 | T_4, B_8 | 3044 | 2455 |
| ff | 125 | 50 ps | 652.3 | 716.8 | 717.4 | 65.0 | T_4, B_8 | 3214 | 2562 |
| ff | -40 | 1 ns | 735.5 | 817.3 | 818.7 | 83.2 | T_4, B_8 | 3075 | 2340 |
| ff | 27 | 1 ns | 745.8 | 823.8 | 824.9 | 79.2 | T_4, B_8 | 3197 | 2451 |
| ff | 125 | 1 ns | 759.7 | 821.9 | 822.4 | 62.7 | T_4, B_8 | 3319 | 2560 |

At ss, -40 C with the 1 ns fall B_4 does not cross within the run, which ends
5.51 ns after the release, so signoff records no value for that point and the
row is not measured there. The times of T_4, T_8 and B_8 at that point are
the measures printed in the run's log, and its start skew is formed from
them.

On the extracted core T_4 leaves reset first at every point, 62.7 to 168.8 ps
before B_8, while T_8 and B_8 stay within 2.5 ps of each other. The splitter
sized on the schematic does not hold the three outputs together after
extraction, and it is to be sized again on the extracted core (design review,
S4-17). Where B_4 crosses within the run it first falls 2.9 to 5.5 ns after
the release, because the RO's first edge arrives later on the extracted core.
