# switch_skew bench

The bench `benches/switch_skew.sp` measures the figure of the `skew` row, the
systematic skew between the two paths of one `switch_block`, without
mismatch, 2 ps at most at the nine points (taffeta-ring: architecture,
section 4). One edge is applied at the same instant to both inputs through
identical `inv_stage` drivers, and each output is loaded by an `inv_stage`.
The sources switch at 1 and 3 ns with the block straight and at 6 and 8 ns
with it crossed (`sel` rises at 4.5 ns), so each path is timed for both edges
and both selects. The maximum time step is 0.5 ps.

| Figure | Meaning |
|---|---|
| `skew_ps` | the largest absolute difference between the 50 % crossings of `out_t` and `out_b` over the four edges |

The deck parameters `dly_t_ps` and `dly_b_ps` delay the source of one driver.
They stay zero except when the bench's sense is checked.

## Figures

Extracted `switch_block` (4.32 um by 7.86 um) at the nine points, from

    make layouts
    signoff sim signoff/taffeta.toml switch_skew

The crossing times are those of `out_t`. `out_b` crossed at the same times to
the printed precision at every point.

| Corner | Temp (C) | Straight, outputs fall (ns) | Straight, rise (ns) | Crossed, fall (ns) | Crossed, rise (ns) | `skew_ps` |
|---|---|---|---|---|---|---|
| tt | -40 | 1.1964 | 3.3605 | 6.1976 | 8.3598 | 0 |
| tt | 27 | 1.2224 | 3.3568 | 6.2235 | 8.3561 | 0 |
| tt | 125 | 1.2604 | 3.3519 | 6.2614 | 8.3512 | 0 |
| ss | -40 | 1.2454 | 3.5185 | 6.2469 | 8.5176 | 0 |
| ss | 27 | 1.2798 | 3.4977 | 6.2813 | 8.4968 | 0 |
| ss | 125 | 1.3302 | 3.4699 | 6.3316 | 8.4690 | 0 |
| ff | -40 | 1.1618 | 3.2701 | 6.1628 | 8.2695 | 0 |
| ff | 27 | 1.1819 | 3.2742 | 6.1828 | 8.2735 | 0 |
| ff | 125 | 1.2129 | 3.2790 | 6.2137 | 8.2784 | 0 |

The skewed corners sf and fs, which lie beyond the specification's grid, are
run through `signoff/characterise.toml`, which includes
`signoff/taffeta.toml` and adds them (design review, C4). CI does not run
them.

    signoff sim signoff/characterise.toml switch_skew --corner sf --at temp=-40,125
    signoff sim signoff/characterise.toml switch_skew --corner fs --at temp=-40,125

| Corner | Temp (C) | Straight, outputs fall (ns) | Straight, rise (ns) | Crossed, fall (ns) | Crossed, rise (ns) | `skew_ps` |
|---|---|---|---|---|---|---|
| sf | -40 | 1.1699 | 3.4789 | 6.1718 | 8.4776 | 0 |
| sf | 125 | 1.2275 | 3.4085 | 6.2290 | 8.4076 | 0 |
| fs | -40 | 1.2312 | 3.3036 | 6.2320 | 8.3030 | 0 |
| fs | 125 | 1.3056 | 3.3226 | 6.3061 | 8.3220 | 0 |

The outputs cross together because the upper half of the layout is the lower
half turned by 180 degrees, so the extraction gives both paths the same
devices and the same wiring capacitance (switch_block, section Layout). In
the core the two outputs of a block carry the ring wiring, which is not
equal, and the row is held there by the project's row `core_skew` (core_skew
bench). It is met here and missed in the core.

## Sense of the bench

With one driver's source delayed by 10 ps at tt, 27 C the bench reports the
delay as skew, with either input late:

    signoff sim signoff/taffeta.toml switch_skew --schematic --corner tt --at temp=27 --at dly_t_ps=10
    signoff sim signoff/taffeta.toml switch_skew --corner tt --at temp=27 --at dly_t_ps=10

and the same with `dly_b_ps=10`.

| Netlist | `dly_t_ps` = 10 | `dly_b_ps` = 10 |
|---|---|---|
| schematic | 10.034 ps | 10.034 ps |
| extracted | 9.569 ps | 9.569 ps |

The few tenths of a ps are cross-talk between the two paths when their edges
are not simultaneous. `tests/switch_skew_bench.test` runs the schematic cases
in `make test` and requires 10 ps within 1 ps for either input, and no skew
within 0.5 ps without a delay.
