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
writes its `.param` line. The row `repeat_challenge_t_br` sets it to 8 ns, the measured `t_rst_min`
(reset_settle bench), and `--at t_rst=...` sets another hold.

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
core with the splitter of replica stages (reset_split). Samples must be 0 or
2 or more, so both samples run each time. The run of both samples took
328 s of wall time beside other benches on eight cores, including the
extraction.

| `t_rst` | Sample | T_BR, first (ns) | T_BR, second (ns) | Difference (ps) | Responses |
|---|---|---|---|---|---|
| 8 ns | 1 | 87.156 | 87.212 | 55.7 | 0, 0 |
| 8 ns | 2 | 36.539 | 36.532 | -7.0 | 1, 1 |

In sample 2, X converges 37 ns after release and its two evaluations agree
to within the 20 ps step, which meets the case. In sample 1, X converges
87 ns after release and its two evaluations differ by 55.7 ps, more than the
step, with the same response. This is a miss of the case with the 8 ns hold,
and it stands in `signoff/pending` under `kit:case:reset_min_time`.

On the core with the earlier splitter the same run gave, in sample 1, T_BR of
100.954 and 106.993 ns with opposite responses (8 ns hold), 105.1 ps apart
with a 16 ns hold, 31.2 ps with 40 ns and 15.0 ps with 100 ns, and in
sample 2 -7.6, -3.1, -1.8 and -1.1 ps. The splitter changes the release and
with it each sample's T_BR, so the two cores' figures do not pair.

The ring nodes themselves have settled about 5 ns after the assertion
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
| 8 ns | `xt4_mid` (BR's NAND at X) | 728.0 | 756.6 | 703.1 | 732.2 |
| 8 ns | `xb4_mid` (RO's NAND at X, floating) | -182.0 | 472.8 | -173.0 | 496.2 |
| 8 ns | `xt8_mid` (BR's NOR at X) | 343.3 | 363.6 | 286.0 | 309.3 |
| 8 ns | `xb8_mid` (RO's NOR at X) | 310.7 | 305.0 | 299.5 | 295.8 |

With the 8 ns hold the BR's two reset stages start their release from
middle nodes 20 to 29 mV apart in the two evaluations. On the earlier core a
100 ns hold left 1.4 mV at most. An evaluation whose BR converges late is the most
sensitive to the BR's starting spacing, which is consistent with the spread
of sample 1 and with its slow decrease with the hold. The middle node of the
RO's NAND stage floats through every hold and keeps about 0.6 V of its past,
so the RO's first edge after release also depends on the predecessor.
