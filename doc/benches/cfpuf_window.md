# Response at the end of the window (cfpuf_window bench)

The specification's `bias` row holds p1, the share of 1s among the responses
over the Monte Carlo set, between 0.4 and 0.6. The controller reads `resp`
once the bistable ring (BR) has been quiet for Q = 0.75 T_RO, or at 100 ns
after release plus Q when the BR still toggles (taffeta-ring: architecture,
section 4.1). The bench `benches/cfpuf_window.sp` reads `resp` at the latter
time in every evaluation. A converged evaluation's `resp` no longer moves by
then, because the flip-flop sees no further clock, so the bench gives the
responses that the controller will read without the controller itself. It is
a bench of `signoff/characterise.toml`, which CI never runs.

## Bench

The deck is that of the `cfpuf_margin` bench (one `cfpuf_core`, 10 fF on
`br_tap` and `ro_tap`, the 16 challenges of `tests/cases/challenges16.txt`,
each from an operating point with `rst` asserted and released at 5.5 ns by a
1 ns fall, a maximum step of 20 ps). Each transient ends 116 ns after
release. For each challenge the control script:

1. counts the rises of `ro_tap` within 100 ns of release on the saved points,
   and takes T_RO as the mean period from the first to the last of them;
2. sets the read time to release plus 100 ns plus 0.75 T_RO;
3. counts the rises and the crossings of `br_tap` up to the read time, and
   measures the last of each;
4. reads `resp` and `br_tap` at the read time.

A challenge whose RO tap rises fewer than twice in the window, or whose
T_RO puts the read past the run's end (above about 21.3 ns), gets an error
line that names it and no record, so the post script fails the run.

## Records

The records have the form of the `cfpuf_margin` bench (convergence margin,
section Records), and the same post script `benches/cfpuf_margin_post.py`
prints `conv_frac`, `p1`, `t_br_mean_ns` and `t_ro_median_ns` from them. The
fields differ as follows.

| Field | Meaning |
|---|---|
| `response` | `resp` at the read time |
| `converged` | 1 when the last crossing of `br_tap` up to the read is at or before 100 ns after release, or when `br_tap` never crosses |
| `br_final` | `br_tap` at the read time |
| `t_br_last_rise_ps` | the last rising edge of `br_tap` up to the read, or -1 |
| `t_ro_period_ps` | T_RO within the window |

## Rows

| Row | Figure | Limit | Samples | Point |
|---|---|---|---|---|
| `window_bias` | `cfpuf_window.p1` | 0.4 to 0.6 | 20 | ss, 125 C |
| `window_convergence` | `cfpuf_window.conv_frac` | none (stretch) | 20 | ss, 125 C |

## Tests

`tests/window_check.test` runs the bench on a stand-in of ideal sources
(`tests/faults/window_standin.patch`) that places the taps' and `resp`'s
edges at known times. The cases cover a last BR edge 99.9 and 100.1 ns after
release as a rise and as a fall, a BR rise between the window's end and the
read and one after the read, `resp` rising 0.1 ns before and after the read,
RO periods of 21.3 and 21.4 ns, and an RO tap that rises once in the window.
The post script's figures of the stand-in are compared with hand-computed
values. One schematic evaluation (challenge 45, tt, 27 C) is compared with a
plain ngspice deck, `tests/cases/window_plain.sp`, whose taps are measured
in Tcl: T_RO agrees within 0.1 ps and the last BR rise within 1 ps. A copy
whose challenge list is missing fails, naming the list.

## Figures

The extracted core over 20 samples, from

    make layouts
    signoff sim signoff/characterise.toml cfpuf_window --corner ss --at temp=125 --samples 20 -j 6 --out build/runs/window_ss125
    build/venv/bin/python benches/margin_summary.py --bench cfpuf_window build/runs/window_ss125

and the same at tt, 27 C. The row is held at ss, 125 C only. The 20 decks
at tt, 27 C were those that this command writes, run with ngspice outside
signoff.

| Figure | ss, 125 C | tt, 27 C |
|---|---|---|
| evaluations | 320 | 320 |
| p1 (`window_bias` at ss, 125 C) | 0.478 | 0.484 |
| p1 of a sample, least and greatest | 0.375, 0.688 | 0.313, 0.688 |
| converged within 100 ns (`window_convergence`) | 73.8 % | 83.4 % |
| p1 of the converged evaluations | 0.496 (of 236) | 0.506 (of 267) |
| p1 of the evaluations still toggling at the read | 0.429 (of 84) | 0.377 (of 53) |
| last BR rise up to the read, median | 58.43 ns | 47.75 ns |
| T_RO, median | 14.912 ns | 10.716 ns |

An evaluation whose BR still toggles at the read returns the RO's level at
the BR's last rise before it. The read lies at a fixed number of RO periods
after release and the BR's rises come once a revolution, so such captures
fall in a narrow band of RO phase that moves with T_RO from one corner to
another. Their bits therefore lean to one value at a given point, and
`window_bias` holds only while few evaluations are left toggling. The drift
that `inv_drift` adds at positions 2 and 6 keeps that share down.

The 20 samples took 250 core-minutes (about 47 s of one core an evaluation),
run six at a time.
