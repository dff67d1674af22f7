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
| tt | -40 | 1.1793 | 3.3278 | 6.1804 | 8.3274 | 0 |
| tt | 27 | 1.2035 | 3.3262 | 6.2046 | 8.3258 | 0 |
| tt | 125 | 1.2393 | 3.3236 | 6.2401 | 8.3232 | 0 |
| ss | -40 | 1.2223 | 3.4681 | 6.2237 | 8.4677 | 0 |
| ss | 27 | 1.2545 | 3.4524 | 6.2558 | 8.4519 | 0 |
| ss | 125 | 1.3020 | 3.4302 | 6.3031 | 8.4298 | 0 |
| ff | -40 | 1.1486 | 3.2471 | 6.1496 | 8.2468 | 0 |
| ff | 27 | 1.1674 | 3.2519 | 6.1683 | 8.2515 | 0 |
| ff | 125 | 1.1966 | 3.2577 | 6.1973 | 8.2573 | 0 |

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
