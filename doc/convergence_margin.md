# Convergence margin of the schematic core

The bistable ring (BR) of `cfpuf_core` must settle within 100 ns of reset
release, and the `convergence` row requires that at least 95 % of the
evaluations over the Monte Carlo set do. Finding C5 of the review
(`doc/design_review.rst`) moved the tap loads off every ring node except T_1
and B_1b, based on a schematic stand-in. This report repeats that run on the
project's own schematic core, `cells/cfpuf_core.spice`, before the core is
drawn. It covers tt at 27 C and ss at 125 C.

## Bench

`benches/cfpuf_margin.sp` holds one `cfpuf_core` (instance `xdut`) with a
10 fF capacitor on `br_tap` and another on `ro_tap`, the stated maximum port
load. A control loop evaluates the 16 challenges of
`tests/cases/challenges16.txt` in the order of the list, each in a transient
of its own:

1. The DC sources of `c1` to `c7` are set to the challenge's bits with
   `alter`.
2. The operating point is found with `rst` asserted and the new challenge
   applied, and `rst` is then held for 5 ns.
3. `rst` falls in 1 ns and crosses VDD/2 at 5.5 ns. This is the release.
4. The transient runs to 205.513 ns, 200 ns after release, with a maximum
   step of 20 ps. The stop time lies off the step grid, because a stop on
   the grid can end an ngspice 45 run on "Timestep too small".

Only `br_tap`, `ro_tap` and `resp` are saved. The deck gives `vdd` no
default, because a default would win over signoff's value in the control
vectors derived from it. Mismatch is drawn once for each sample and holds
through the 16 `alter` steps. In a check run, the same challenge evaluated
twice in one sample gave the same record to the ps, and two samples gave
different records.

The challenge number n sets c_k to bit k-1 of n, so c1 is the least
significant bit and c7 the most significant. For example, challenge 9
(binary 0001001) sets c1 and c4. The parity bit on S_8 is 0 for the first
eight challenges of the list (0 to 63) and 1 for the last eight (64 to 127).

Every edge is taken where the port crosses VDD/2. Each evaluation prints one
record in the plan's crp form. The record has no equals sign, because
signoff reads every `name = number` line as a figure.

    crp,xdut,<challenge>,<response>,<converged>,<br_final>,<t_release_ps>,<t_br_last_rise_ps>,<t_ro_first_rise_ps>,<t_ro_period_ps>

| Field | Meaning |
|---|---|
| `response` | `resp` at the end of the transient |
| `converged` | 1 when the last crossing of `br_tap` in either direction is at or before 100 ns after release, and also when `br_tap` never crosses |
| `br_final` | `br_tap` at the end of the transient, which is the BR's settled state |
| `t_release_ps` | the release, 5500 ps |
| `t_br_last_rise_ps` | the last rising edge of `br_tap`, or -1 when it never rises after release |
| `t_ro_first_rise_ps` | the first rising edge of `ro_tap` |
| `t_ro_period_ps` | T_RO, the mean period of `ro_tap` from its first to its last rising edge in the 200 ns |

T_BR is `t_br_last_rise_ps` less `t_release_ps`, as in section 4.2 of the
plan. Before each record the deck also prints the measures `t_br_edge` (the
last crossing of `br_tap`) and `ro_at_rise` (the voltage of `ro_tap` at the
last rising edge of `br_tap`).

The post script `benches/cfpuf_margin_post.py` reads the records of one run
from its `run.log` and prints `conv_frac`, `p1`, `t_br_mean_ns` and
`t_ro_median_ns`. It fails when a record is missing, repeated, out of the
list's order or unparsable. The bench and three stretch rows over 20 samples
(`margin_convergence`, `margin_p1` and `margin_t_br`) are in
`signoff/characterise.toml`, which CI never runs.

`benches/margin_summary.py` reads every sample's records from the run
folders and prints one table row for each corner and temperature that
ngspice reports. It fails when the analysis temperature is not the corner's.
Runs without mismatch get rows of their own. Medians and 95th percentiles
are numpy's, with linear interpolation. The script also lists every
evaluation whose `resp` differs from the level of `ro_tap` at the last
rising edge of `br_tap`, with the width of the last BR pulse where the last
edge is a fall. `tests/margin_summary.test` runs the script and the post
script on the cases `tests/cases/margin_*.txt`. Those cases include a
hand-computed result, a garbled, a repeated, a missing and an out-of-order
record, a missing folder, and a run at the wrong temperature.

## Runs

| Item | Setting |
|---|---|
| netlist | the schematics in `cells/` at the start of the runs (08:45 on 2026-12-24), through `signoff sim --schematic`. Every one of the 40 samples got the same netlist, as a comparison of the `cells.spice` files of the runs showed |
| `reset_split` | the first cut: a common inverter, then an inverter for `rst` and an always-on transmission gate for `rst_n`, every device 0.84 um wide. The sized `reset_split` arrived after the runs had started |
| corners | tt at 27 C and ss at 125 C (the specification's corners), VDD 1.2 V |
| mismatch | the kit's `_mm` model sections, with signoff's samples 1 to 20 (`.option seed=N`) |
| challenges | 16 for each sample, so 320 evaluations for each corner |
| step | 20 ps maximum |

Every ss log reports "Doing analysis at TEMP = 125.000000", and the summary
checks this for each sample.

## One evaluation at tt without mismatch

The run without mismatch (`--samples 0`), with the first-cut `reset_split`,
gave the same evaluation for all 16 challenges to within 10 ps, because no
mismatch tells the challenges apart. The figures are for challenge 0.

| Event | Time (ns) |
|---|---|
| release | 5.500 |
| first rise of `ro_tap` | 7.207 |
| last rise of `br_tap` | 18.032 |
| last edge of `br_tap`, falling | 18.582 |

T_BR is 12.53 ns and T_RO is 4.107 ns. The RO tap oscillates through the
whole 200 ns, and the BR tap settles low after its last pulse. At that
pulse's rising edge `ro_tap` is at 0.1 mV, and `resp` is 0 in all 16
evaluations. Because a cleared flip-flop also reads 0, the nominal run alone
does not show a capture. The mismatch runs do show one: `resp` is 1 in 55 %
of the tt evaluations, and in 304 of the 320 it equals the RO tap's level
at the last BR rise (see below). With the sized `reset_split`, the same run
gave T_BR 12.48 ns and the same T_RO.

## Margin by corner

From the 20 samples at each corner:

| Corner | Temp (C) | Converged within 100 ns | T_BR median (ns) | T_BR 95th percentile (ns) | T_BR longest (ns) | T_RO median (ns) | T_RO 95th percentile (ns) | p1 |
|---|---|---|---|---|---|---|---|---|
| tt | 27 | 100 % (320 of 320) | 10.76 | 28.53 | 92.80 | 4.114 | 4.154 | 0.547 |
| ss | 125 | 99.4 % (318 of 320) | 20.06 | 49.92 | 136.03 | 5.786 | 5.843 | 0.516 |

At ss, 125 C the two evaluations that did not converge are challenge 63 of
sample 12 (last BR rise 116.1 ns after release) and challenge 27 of sample 7
(136.0 ns). Both settled within the 200 ns. No sample fell below 15 of 16
converged. Every evaluation had a rising edge of `br_tap` after release.

## Against the stand-in

| Figure | Stand-in of C5 | This core |
|---|---|---|
| ss, 125 C: converged within 100 ns | 99.4 % | 99.4 % |
| ss, 125 C: T_BR median | 23 ns | 20.1 ns |
| ss, 125 C: T_BR 95th percentile | 56 ns | 49.9 ns |
| ss, 125 C: T_RO | 6.0 ns | 5.79 ns |
| ss, 125 C: p1 | 0.51 | 0.516 |
| tt, 27 C: converged within 100 ns | all | all |
| tt, 27 C: T_BR median | 16.5 ns | 10.8 ns |
| tt, 27 C: T_BR 95th percentile | 39 ns | 28.5 ns |
| tt, 27 C: T_BR longest | 87.5 ns | 92.8 ns |
| tt, 27 C: T_RO | 4.2 ns | 4.11 ns |
| tt, 27 C: p1 | 0.52 | 0.547 |

The schematic core keeps the stand-in's margin. It converges as often at
ss, 125 C, its T_BR is shorter at both corners, and its T_RO is 2 to 4 %
shorter. These are schematic figures. The drawn core adds its wiring, which
finding S4-5 of the review of step 4 expects to lengthen T_BR.

## Captured response and the RO tap

In 16 of the 320 evaluations at tt and 22 of the 320 at ss, `resp` is not
the level of `ro_tap` at the last rising edge of `br_tap`. In every one of
those cases `ro_tap` was settled at that edge (below 0.1 V or above 1.0 V),
except two at 0.75 V and 0.69 V. `margin_summary.py` lists each of these
evaluations with its times.

Most of them end on a narrow last BR pulse. At tt the eleven narrowest last
pulses at the port (56 to 280 ps) all differ, and no pulse wider than
400 ps does. The agreeing evaluations' last pulses are 285 to 697 ps wide.
At ss the differing pulses are 120 to 914 ps wide, and the agreeing ones
267 to 1005 ps. In 6 of the 38 the last edge is a rise.

Challenges 0 and 127 of samples 1 to 3 at tt were run again from a scratch
copy of the deck that also saved the `tap_buffer` outputs and the
flip-flop's clock nodes. This reproduced the records of the margin run. In
the three differing cases the last pulse peaked at only 0.94 to 1.01 V at
the BR `tap_buffer`'s output, against 1.16 to 1.22 V in the three agreeing
cases. In one of them the flip-flop's internal clock `cp` never rose. The
port buffer restores such a runt pulse to a full pulse at `br_tap`, but
`capture_dff` misses it and keeps an earlier capture. The response is then
decided by whether a runt pulse clears the clock buffer's threshold, not by
the RO's phase. This matters for the stretch `law_agreement` row and the
study, but no row of the margin fails on it.

## Commands and run times

The two margin runs ran at the same time, each on two cores, on a machine
shared with other runs.

| Command | Wall time | Core time |
|---|---|---|
| `signoff sim signoff/characterise.toml cfpuf_margin --schematic --samples 20 --corner tt -j 2 --out build/D/margin_tt` | 1 h 33 min | 3 h 5 min, 9.3 min a sample |
| `signoff sim signoff/characterise.toml cfpuf_margin --schematic --samples 20 --corner ss -j 2 --out build/D/margin_ss` | 1 h 28 min | 2 h 54 min, 8.7 min a sample |
| `build/venv/bin/python benches/margin_summary.py build/D/margin_tt build/D/margin_ss` | under 1 s | |
| `signoff sim signoff/characterise.toml cfpuf_margin --schematic --samples 0 --corner tt --out build/D/nominal_sized`, with the sized `reset_split` | 8 min 29 s | one core |

The run without mismatch on the first-cut `reset_split` used the same
command on a scratch configuration. That configuration includes
`signoff/characterise.toml` and adds a `[[cell]]` entry pointing
`reset_split` at a copy of the first cut. It took 7 min 55 s on one core.
