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

From the `reset_skew` runs of

    make layouts
    signoff run signoff/taffeta.toml

Delays are in ps from the release.

| Corner | Temp (C) | `rst` fall | T_4 | T_8 | B_8 | Start skew | First, last | B_4 | Release skew |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 50 ps | 652.6 | 724.9 | 735.4 | 82.8 | T_4, B_8 | 3437 | 2784 |
| tt | 27 | 50 ps | 698.5 | 760.4 | 770.7 | 72.2 | T_4, B_8 | 3570 | 2872 |
| tt | 125 | 50 ps | 756.4 | 798.6 | 808.5 | 52.2 | T_4, B_8 | 3719 | 2963 |
| tt | -40 | 1 ns | 887.2 | 961.3 | 971.8 | 84.6 | T_4, B_8 | 3673 | 2786 |
| tt | 27 | 1 ns | 893.7 | 956.7 | 967.0 | 73.3 | T_4, B_8 | 3766 | 2873 |
| tt | 125 | 1 ns | 897.4 | 939.9 | 949.9 | 52.4 | T_4, B_8 | 3860 | 2963 |
| ss | -40 | 50 ps | 817.4 | 927.0 | 941.5 | 124.2 | T_4, B_8 | 4756 | 3939 |
| ss | 27 | 50 ps | 850.0 | 940.1 | 953.8 | 103.7 | T_4, B_8 | 4783 | 3933 |
| ss | 125 | 50 ps | 896.3 | 954.0 | 966.7 | 70.5 | T_4, B_8 | 4821 | 3925 |
| ss | -40 | 1 ns | 1088.1 | 1203.1 | 1217.6 | 129.5 | T_4, B_8 | 5032 | 3944 |
| ss | 27 | 1 ns | 1082.1 | 1178.2 | 1191.9 | 109.8 | T_4, B_8 | 5021 | 3939 |
| ss | 125 | 1 ns | 1072.7 | 1135.8 | 1148.5 | 75.8 | T_4, B_8 | 5003 | 3930 |
| ff | -40 | 50 ps | 542.7 | 595.9 | 603.9 | 61.2 | T_4, B_8 | 2637 | 2094 |
| ff | 27 | 50 ps | 590.1 | 638.4 | 646.5 | 56.4 | T_4, B_8 | 2797 | 2207 |
| ff | 125 | 50 ps | 652.6 | 684.1 | 692.1 | 39.5 | T_4, B_8 | 2970 | 2317 |
| ff | -40 | 1 ns | 736.4 | 785.5 | 793.5 | 57.1 | T_4, B_8 | 2827 | 2090 |
| ff | 27 | 1 ns | 747.0 | 791.4 | 799.5 | 52.5 | T_4, B_8 | 2950 | 2203 |
| ff | 125 | 1 ns | 760.2 | 789.4 | 797.4 | 37.2 | T_4, B_8 | 3075 | 2315 |

These are the figures of the core drawn for short hops (cfpuf_core, section
Floorplan). On the extracted core T_4 leaves reset first at every point,
37.2 to 129.5 ps before B_8, and B_8 follows T_8 by 8.0 to 14.5 ps. The
splitter sized on the schematic does not hold the three outputs together
after extraction, and it is to be sized again on the extracted core (design
review, S4-17). B_4 first falls 2.6 to 5.0 ns after the release, with the
RO's first edge. On the first drawn core the start skew was 62.7 to
168.8 ps, and at ss, -40 C with the 1 ns fall B_4 did not cross within the
run.
