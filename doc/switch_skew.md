# switch_skew: the skew row of switch_block

The `skew` row holds the systematic skew between the two paths of one
switch block, with no mismatch, to 2 ps. The bench applies one edge to both
inputs through identical `inv_stage` drivers, with an `inv_stage` load on
each output, and reports the worst absolute difference of the out_t and
out_b 50 % crossings over four edges: straight at 1 and 3 ns, crossed at 6
and 8 ns. The table below is the extracted `switch_block`, from

    signoff sim signoff/taffeta.toml switch_skew

run on 2026-12-24 with the layouts of this commit. `signoff run` gave the
same 0 ps at all nine points.

| corner | temp (C) | straight, outputs fall (ns) | straight, rise (ns) | crossed, fall (ns) | crossed, rise (ns) | skew_ps |
|---|---|---|---|---|---|---|
| tt | -40 | 1.1783 | 3.3258 | 6.1795 | 8.3254 | 0 |
| tt | 27 | 1.2025 | 3.3244 | 6.2036 | 8.3239 | 0 |
| tt | 125 | 1.2381 | 3.3219 | 6.2389 | 8.3215 | 0 |
| ss | -40 | 1.2211 | 3.4651 | 6.2225 | 8.4647 | 0 |
| ss | 27 | 1.2531 | 3.4497 | 6.2544 | 8.4492 | 0 |
| ss | 125 | 1.3004 | 3.4278 | 6.3015 | 8.4274 | 0 |
| ff | -40 | 1.1479 | 3.2458 | 6.1489 | 8.2454 | 0 |
| ff | 27 | 1.1666 | 3.2506 | 6.1675 | 8.2502 | 0 |
| ff | 125 | 1.1957 | 3.2564 | 6.1964 | 8.2560 | 0 |

The skewed corners sf and fs at -40 and 125 C, run once outside CI with
`signoff sim signoff/characterise.toml switch_skew --corner sf --at temp=-40,125`
and the same for fs on 2026-12-24, gave 0 ps at all four.

The outputs cross at the same time to the bench's print precision. The
upper half of the layout is the lower half turned by 180 degrees, so Magic
extracts the same devices and the same wiring capacitance for both paths
(in_b and in_t, out_b and out_t each equal to the aF).

## Sense and scale

With one driver's input delayed by 10 ps (`--at dly_t_ps=10` or
`dly_b_ps=10`, tt, 27 C) the bench reports 10.03 ps on the schematics, with
either input late (`make test`, cases skew-1.1 and skew-1.2 of
`tests/switch_skew_bench.test`), and 9.68 ps on the extracted netlists
(`signoff sim signoff/taffeta.toml switch_skew --corner tt --at dly_t_ps=10 --at temp=27`,
run again on 2026-12-24). The few tenths of a ps are cross-talk between the
two paths when their edges are not simultaneous.

## Layouts tried

| layout | worst skew (extracted) | what it showed |
|---|---|---|
| 1: one select buffer shared by both muxes; in_b and in_t on met2 lines beside the select spines and a VSS strap | 6.52 ps at ss, -40 C (2.08 to 6.52 over the nine points) | in_b carried 0.10 fF more wiring than in_t (it crossed the select lines of both pfet rows) |
| 2: as 1, with 1 um of clear met2 on each side of in_b and in_t | 5.66 ps at ss, -40 C (1.95 to 5.66) | the imbalance stayed: 1.395 fF on in_b against 1.289 fF on in_t. Adding the 0.106 fF difference to in_t in the extracted netlist took ss, -40 C from 5.66 to 0.71 ps; removing all wiring capacitance gave 0 ps. So about 50 ps of skew a femtofarad of input imbalance at ss, -40 C |
| 3 (this one): each mux with its own select buffer, the upper half the 180-degree image of the lower, sel joined by a met3 bar across the middle that both inputs cross alike | 0 ps at all nine points | |

Layout 3 needs its own select buffer in each mux (16 devices against 12)
and 113 um2 (layout 1: 47 um2). It also takes the select-line cross-talk
of the schematic from 0.59 ps to 0.03 ps for edges 10 ps apart.
