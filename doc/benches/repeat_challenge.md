# repeat_challenge bench

The bench `benches/repeat_challenge.sp` evaluates one challenge X twice in
one transient, each time after a different predecessor, with `rst` held for
`t_rst` before each release. If the hold is long enough for the core to
forget the evaluation before it, both evaluations of X give the same T_BR
within the 20 ps time step of the ring benches and the same response. This
is the repeated-challenge case of the design review (L3), at ss, 125 C.

## Bench

The deck holds one `cfpuf_core` (instance `xdut`) with 10 fF on `br_tap` and
on `ro_tap`, and runs one transient with a maximum step of 20 ps. Every edge
of `rst` and of the challenge bits is a 1 ns ramp centred on its instant, as
the controller's dac_bridge drives them, and every assertion changes the
challenge bits at the same instant as `rst`.

| Step | Challenge | Length |
|---|---|---|
| predecessor A, released at 5.5 ns | 0 | 40 ns |
| reset, then X | 45 | `t_rst`, then 200 ns |
| reset, then predecessor B | 127 | `t_rst`, then 47 ns |
| reset, then X again | 45 | `t_rst`, then 200 ns |

A and B differ in every switch block, and B runs 7 ns longer than A, about
half an RO period at ss, so the RO is also in the other phase when X is
asserted the second time. `t_rst` has no default in the deck, and signoff
writes its `.param` line. The row `repeat_challenge_t_br` sets it to
10 ns, the measured `t_rst_min` (reset_settle bench), and `--at t_rst=...`
sets another hold.

T_BR is the time from a release (the 50 % point of the fall of `rst`) to the
last crossing of VDD/2 by `br_tap` before the next assertion. The response
is the level of `resp` 1 ns before the next assertion, and at the end of the
run for the second X. A watch counts as converged when its last BR edge
comes at least 50 ns before its end, about three RO periods at ss, 125 C.
Without mismatch the BR still toggles at 200 ns at ss, 125 C, so the row
runs over signoff's mismatch samples.

| Figure | Meaning |
|---|---|
| `t_br_first_ns`, `t_br_second_ns` | T_BR of the two evaluations of X |
| `t_br_diff_ps` | the second T_BR less the first, the figure of the stretch row `repeat_challenge_t_br` |
| `t_br_spread_ps` | its absolute value |

The figures print no number unless both watches converged. Each run also
prints, without an equals sign,

    repeat,<X>,<A>,<B>,<t_rst_ps>,<release_1_ps>,<t_br_1_ps>,<resp_1>,<release_2_ps>,<t_br_2_ps>,<resp_2>,<converged>

and, for each reset stage, the voltage in mV of the middle node of its
series pair 0.5 ns before each release of X (extracted nets `xt4_mid`,
`xb4_mid`, `xt8_mid` and `xb8_mid`):

    stack,<stage>,<mv_1>,<mv_2>

## Figures

From

    signoff sim signoff/characterise.toml repeat_challenge --corner ss --samples 2 -j 2 --out build/runs/repeat_ss125

at ss, 125 C with the kit's mismatch in signoff's samples 1 and 2, on the
core with paired hop tracks. Samples must be 0 or 2 or more, so both
samples run each time. Each sample took about 2 min of wall time beside
other benches on eight cores, including the extraction.

| `t_rst` | Sample | T_BR, first (ns) | T_BR, second (ns) | Difference (ps) | Responses |
|---|---|---|---|---|---|
| 10 ns | 1 | 72.220 | 72.212 | -7.9 | 0, 0 |
| 10 ns | 2 | 39.570 | 39.571 | 1.1 | 1, 1 |

In both samples the two evaluations of X agree within the 20 ps step and
give the same response, which meets the case in these two samples. Two
samples at one point do not close it, and it stands in `signoff/pending`
under `kit:case:reset_min_time` with the controller's reset hold.

The ring nodes themselves have settled about 6 ns after the assertion
(reset_settle bench). What carries the past through the hold is the middle
node of each reset stage's series pair. In reset the NOR stage's pfet pair is
cut off from VDD, and its middle node is pulled towards the low output only
through the pfet gated by the ring, so it ends near a threshold above ground
on a subthreshold tail. The NAND stage's middle node is likewise charged
towards VDD less a threshold when the stage's input is high, and floats when
it is low, as at the RO's NAND stage (design review, X4). 0.5 ns before the
releases of X:

| `t_rst` | Node | Sample 1, first (mV) | Sample 1, second (mV) | Sample 2, first (mV) | Sample 2, second (mV) |
|---|---|---|---|---|---|
| 10 ns | `xt4_mid` (BR's NAND at X) | 737.4 | 728.2 | 706.3 | 700.0 |
| 10 ns | `xb4_mid` (RO's NAND at X, floating) | 458.1 | 557.7 | 405.3 | 555.0 |
| 10 ns | `xt8_mid` (BR's NOR at X) | 345.9 | 339.9 | 288.7 | 280.2 |
| 10 ns | `xb8_mid` (RO's NOR at X) | 314.3 | 312.3 | 306.7 | 304.6 |

With the 10 ns hold the BR's two reset stages start their release from
middle nodes 6 to 9 mV apart in the two evaluations. An evaluation whose BR
converges late is the most sensitive to the BR's starting spacing. The
middle node of the RO's NAND stage floats through the hold, and its two
evaluations start 100 to 150 mV apart, so the RO's first edge after release
also depends on the predecessor.
