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

Extracted `switch_block` at the nine points, from

    make layouts
    signoff sim signoff/taffeta.toml switch_skew

The crossing times are those of `out_t`. `out_b` crossed at the same times to
the printed precision at every point.

| Corner | Temp (C) | Straight, outputs fall (ns) | Straight, rise (ns) | Crossed, fall (ns) | Crossed, rise (ns) | `skew_ps` |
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

The skewed corners sf and fs, which lie beyond the specification's grid, are
run through `signoff/characterise.toml`, which includes
`signoff/taffeta.toml` and adds them (design review, C4). CI does not run
them.

    signoff sim signoff/characterise.toml switch_skew --corner sf --at temp=-40,125
    signoff sim signoff/characterise.toml switch_skew --corner fs --at temp=-40,125

| Corner | Temp (C) | Straight, outputs fall (ns) | Straight, rise (ns) | Crossed, fall (ns) | Crossed, rise (ns) | `skew_ps` |
|---|---|---|---|---|---|---|
| sf | -40 | 1.1537 | 3.4305 | 6.1554 | 8.4300 | 0 |
| sf | 125 | 1.2073 | 3.3720 | 6.2087 | 8.3716 | 0 |
| fs | -40 | 1.2105 | 3.2764 | 6.2113 | 8.2759 | 0 |
| fs | 125 | 1.2803 | 3.2964 | 6.2808 | 8.2960 | 0 |

The outputs cross together because the upper half of the layout is the lower
half turned by 180 degrees, so the extraction gives both paths the same
devices and the same wiring capacitance (switch_block, section Layout).

## Sense of the bench

With one driver's source delayed by 10 ps at tt, 27 C the bench reports the
delay as skew, with either input late:

    signoff sim signoff/taffeta.toml switch_skew --schematic --corner tt --at temp=27 --at dly_t_ps=10
    signoff sim signoff/taffeta.toml switch_skew --corner tt --at temp=27 --at dly_t_ps=10

and the same with `dly_b_ps=10`.

| Netlist | `dly_t_ps` = 10 | `dly_b_ps` = 10 |
|---|---|---|
| schematic | 10.034 ps | 10.034 ps |
| extracted | 9.678 ps | 9.678 ps |

The few tenths of a ps are cross-talk between the two paths when their edges
are not simultaneous. `tests/switch_skew_bench.test` runs the schematic cases
in `make test` and requires 10 ps within 1 ps for either input, and no skew
within 0.5 ps without a delay.
