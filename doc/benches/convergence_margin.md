# Convergence margin (cfpuf_margin bench)

The bistable ring (BR) of `cfpuf_core` must settle within 100 ns of reset
release, and the `convergence` row requires that at least 95 % of the
evaluations over the Monte Carlo set do. The bench `benches/cfpuf_margin.sp`
measures that margin on the core without the controller of step 6, so that
the schematic core can be compared with the stand-in of the design review
(design review, C5) and the drawn core with the schematic. It is a bench of
`signoff/characterise.toml`, which CI never runs.

## Bench

The deck holds one `cfpuf_core` (instance `xdut`) with a 10 fF capacitor on
`br_tap` and another on `ro_tap`, the stated maximum port load. A control
loop evaluates the 16 challenges of `tests/cases/challenges16.txt` in the
order of the list, each in a transient of its own:

1. The DC sources of `c1` to `c7` are set to the challenge's bits with
   `alter`.
2. The operating point is found with `rst` asserted and the new challenge
   applied, and `rst` is then held for 5 ns.
3. `rst` falls in 1 ns and crosses VDD/2 at 5.5 ns. This is the release.
4. The transient runs to 205.513 ns, 200 ns after release, with a maximum
   step of 20 ps.

The stop time lies off the step grid, because a stop on the grid can end an
ngspice 45 run on "Timestep too small". Only `br_tap`, `ro_tap` and `resp`
are saved. The deck gives `vdd` no default, because a default would win over
signoff's value in the control vectors derived from it. Mismatch is drawn
once for each sample and holds through the 16 `alter` steps.

The challenge number n sets c_k to bit k-1 of n, so c1 is the least
significant bit and c7 the most significant. For example, challenge 9
(binary 0001001) sets c1 and c4. The parity on S_8 is 0 for the first eight
challenges of the list (0 to 63) and 1 for the last eight (64 to 127).

## Records

Every edge is taken where the port crosses VDD/2. Each evaluation prints one
record in the form of taffeta-ring: architecture, section 4.1. The record has
no equals sign, because signoff reads every `name = number` line as a
figure.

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

T_BR is `t_br_last_rise_ps` less `t_release_ps` (taffeta-ring: architecture,
section 4.2). Before each record the deck also prints the measures
`t_br_edge` (the last crossing of `br_tap`) and `ro_at_rise` (the voltage of
`ro_tap` at the last rising edge of `br_tap`).

## Scripts

The bench `benches/cfpuf_drift.sp` is the same deck with the challenge list
`tests/cases/challenges_drift.txt` (0 and 1), run without mismatch. At
challenge 0 the BR runs through T_1 to T_8, and at challenge 1 through T_1
and B_2 to B_8, so the two show the ring's own drift through both rows.

The post script `benches/cfpuf_margin_post.py` reads the records of one run
from its `run.log` and prints `conv_frac`, `p1`, `t_br_mean_ns` and
`t_ro_median_ns`. It fails when a record is missing, repeated, out of the
list's order or unparsable. Three stretch rows over 20 samples read them:
`margin_convergence`, `margin_p1` and `margin_t_br`.

`benches/margin_summary.py` reads every sample's records from the `--out`
folders of one or more runs and prints one table row for each corner and
temperature that ngspice reports, and it fails when the analysis temperature
is not the corner's. Runs without mismatch get rows of their own. Medians
and 95th percentiles are numpy's, with linear interpolation. The script also
lists every evaluation whose `resp` differs from the level of `ro_tap` at the
last rising edge of `br_tap`, with the width of the last BR pulse where the
last edge is a fall. With `--nominal` it also lists every evaluation of the
runs without mismatch, and `--bench` reads another bench's runs (with
`--challenges`, the `cfpuf_drift` runs). Such a difference marks a last BR pulse too narrow for
`capture_dff` to capture (taffeta-ring: architecture, section 4.2).
`tests/margin_summary.test` runs both scripts on the cases
`tests/cases/margin_*.txt`, which include a hand-computed result, a garbled,
a repeated, a missing and an out-of-order record, a missing folder and a run
at the wrong temperature.

## Figures

### Without mismatch

The schematic core at tt, 27 C, from

    make build/venv/installed-numpy-2.4.6
    signoff sim signoff/characterise.toml cfpuf_margin --schematic --samples 0 --corner tt --out build/margin/nominal
    build/venv/bin/python benches/margin_summary.py build/margin/nominal

| Figure | Value |
|---|---|
| converged within 100 ns | 16 of 16 |
| T_BR, median of the 16 | 12.48 ns |
| T_RO, median of the 16 | 4.108 ns |
| p1 | 0.000 |
| `resp` equal to the RO tap's level at the last BR rise | 16 of 16 |

The 16 evaluations agreed to within 10 ps, because without mismatch nothing
tells the challenges apart. The times of challenge 0, from its record and
the measures printed before it in the run's log, are these:

| Event | Time (ns) |
|---|---|
| release | 5.500 |
| first rise of `ro_tap` | 7.155 |
| last rise of `br_tap` | 17.979 |
| last edge of `br_tap`, falling | 18.535 |

The RO tap oscillates through the whole 200 ns, and the BR tap settles low
after its last pulse. At that pulse's rising edge `ro_tap` is at 0.1 mV, so
`resp` is 0 in every evaluation. A cleared flip-flop also reads 0, so this
run alone does not show a capture.

### Over the Monte Carlo set

The margin over 20 samples at the specification's corners is run with

    signoff sim signoff/characterise.toml cfpuf_margin --schematic --samples 20 --corner tt -j 2 --out build/margin/tt
    signoff sim signoff/characterise.toml cfpuf_margin --schematic --samples 20 --corner ss -j 2 --out build/margin/ss
    build/venv/bin/python benches/margin_summary.py build/margin/tt build/margin/ss

with signoff's samples 1 to 20 (`.option seed=N`) and the kit's mismatch
sections, which gives 320 evaluations at each corner.

| Figure | tt, 27 C | ss, 125 C |
|---|---|---|
| converged within 100 ns | 320 of 320 | 319 of 320 (99.7 %) |
| T_BR median | 11.94 ns | 19.71 ns |
| T_BR 95th percentile | 30.12 ns | 47.75 ns |
| T_BR longest | 89.27 ns | 104.66 ns |
| T_RO median | 4.114 ns | 5.785 ns |
| T_RO 95th percentile | 4.158 ns | 5.848 ns |
| p1 | 0.572 | 0.525 |
| `resp` equal to the RO tap's level at the last BR rise | 301 of 320 | 300 of 320 |

The schematic core has no wiring, so these figures are the upper bound of
what a drawn core can reach. The summary lists the 19 and 20 evaluations
whose `resp` differs from the RO tap's level at the last BR rise. In 35 of
them the BR settles low after a last pulse of 77 to 513 ps at the port, and
in 27 of those the pulse is narrower than `capture_dff`'s minimum clock high
through its tap buffer (309 ps at tt, 27 C and 440 ps at ss, 125 C on the
schematic, from the `capture_dff_timing` bench), so the flip-flop keeps the
capture of the BR's previous rising edge. In the other four the BR settles
high after its last rise, which the flip-flop missed because the low pulse
before it was too short for the master. In four of the 39 the RO tap was
between the rails at the last BR rise.

## The drawn core

The figures below are of the core drawn for short hops with paired hop
tracks (cfpuf_core, section Floorplan) and `inv_drift` at positions 2 and 6,
extracted by signoff with wiring capacitance only.

### Without mismatch

Challenge 0 at tt, 27 C and ss, 125 C, from the records of

    signoff sim signoff/characterise.toml cfpuf_margin --schematic --corner tt --at temp=27 --samples 0 --out build/runs/sch_tt27
    signoff sim signoff/characterise.toml cfpuf_margin --corner tt --at temp=27 --samples 0 --out build/runs/nom_tt27

and the same at ss, 125 C, each followed by
`build/venv/bin/python benches/margin_summary.py --nominal OUT`.

| Figure | tt, 27 C schematic | tt, 27 C extracted | ss, 125 C schematic | ss, 125 C extracted |
|---|---|---|---|---|
| T_RO | 4.107 ns | 10.761 ns | 5.778 ns | 14.980 ns |
| T_BR (release to the last BR rise) | 12.48 ns | 57.963 ns | 20.09 ns | 65.523 ns |
| BR's last edge after release | 13.04 ns | 57.96 ns | 21.00 ns | 65.52 ns |

The extracted core's BR settles high at challenge 0 at both points. The
first drawn core, with 12.96 um columns, had T_RO 11.16 ns at tt, 27 C and
15.49 ns at ss, 125 C (design review, D2). Over the 16 challenges of the
same runs, the extracted core's BR made its last edge within 100 ns in 15
of 16 at tt, 27 C and 8 of 16 at ss, 125 C, where the schematic's did in all
16. The last to settle at tt, 27 C was challenge 18, 112.66 ns after
release, and at ss, 125 C six challenges still toggled near the end of the
200 ns run.

One 200 ns evaluation of the extracted core takes about 55 s of one core:
`cfpuf_drift` at tt, 27 C, two evaluations with the extraction, took 112.5 s
on one core with `taskset -c 7`. The schematic takes about 29 s.

### With mismatch

A first look over samples 1 to 6, from

    signoff sim signoff/characterise.toml cfpuf_margin --corner tt --at temp=27 --samples 6 -j 4 --out build/runs/margin_tt27
    signoff sim signoff/characterise.toml cfpuf_margin --corner ss --at temp=125 --samples 6 -j 4 --out build/runs/margin_ss125
    build/venv/bin/python benches/margin_summary.py build/runs/margin_tt27 build/runs/margin_ss125

against the first drawn core's runs of the same bench (design review, D2).
These runs are of the core with paired hop tracks before `inv_drift` took
positions 2 and 6, and the bench has not been run over samples since. The
present core's convergence and p1 over 20 samples, with `resp` read at the
end of the window, are those of the cfpuf_window bench. The kit's mismatch
draws follow the order of the devices in the netlist, so each drawing's
samples are new instances and drawings are compared as populations.

| Figure | tt, 27 C, paired tracks | tt, 27 C, first drawn | ss, 125 C, paired tracks | ss, 125 C, first drawn |
|---|---|---|---|---|
| evaluations | 96 | 96 | 96 | 32 |
| converged within 100 ns | 80.2 % | 92.7 % | 69.8 % | 87.5 % |
| T_BR median | 55.25 ns | 43.88 ns | 72.11 ns | 44.9 ns |
| T_BR 95th percentile | 195.18 ns | 116.82 ns | 194.66 ns | |
| T_BR longest | 199.75 ns | 197.69 ns | 197.59 ns | |
| T_RO median | 10.714 ns | 11.16 ns (nominal) | 14.928 ns | 15.49 ns (nominal) |
| p1 | 0.521 | 0.552 | 0.469 | |
| `resp` equal to the RO tap's level at the last BR rise | 94 of 96 | | 96 of 96 | |

The core with paired tracks has an RO about 4 % faster than the first drawn
core's, yet its BR converged less often, and its median T_BR is 5.2 RO periods at tt,
27 C and 4.8 at ss, 125 C against 3.9 and 2.9 on the first drawn core. The
instances differ widely: the six samples converged in 15, 13, 11, 14, 11 and
13 of their 16 evaluations at tt, 27 C and in 14, 12, 9, 12, 7 and 13 at
ss, 125 C. The row is judged over 20 samples by `cfpuf_mc` once the drift
is removed and chosen.

### The ring's own drift

`cfpuf_drift` at the nine points and at sf and fs, -40 and 125 C, from

    signoff sim signoff/characterise.toml cfpuf_drift --corner tt --at temp=-40,27,125 --samples 0 --out build/runs/drift_tt

and the same for ss, ff, sf and fs (sf and fs at -40 and 125 C only),
followed by

    build/venv/bin/python benches/margin_summary.py --bench cfpuf_drift --challenges tests/cases/challenges_drift.txt --nominal build/runs/drift_tt build/runs/drift_ss build/runs/drift_ff build/runs/drift_sf build/runs/drift_fs

The BR tap's level at the end of a run is the settled state only where the
last edge lies well before 200 ns.

| Corner | Temp (C) | Challenge 0: last edge (ns) | Settled at | Challenge 1: last edge (ns) | Settled at | T_RO (ns) |
|---|---|---|---|---|---|---|
| tt | -40 | 80.82 | 1 | 115.58 | 1 | 10.302 |
| tt | 27 | 57.96 | 1 | 73.12 | 1 | 10.761 |
| tt | 125 | 43.94 | 1 | 54.37 | 1 | 11.238 |
| ss | -40 | 199.34 | toggling | 197.48 | toggling | 14.524 |
| ss | 27 | 129.88 | 1 | 172.07 | 1 | 14.748 |
| ss | 125 | 65.52 | 1 | 72.12 | 1 | 14.980 |
| ff | -40 | 49.52 | 1 | 71.86 | 1 | 7.744 |
| ff | 27 | 44.41 | 1 | 60.20 | 1 | 8.239 |
| ff | 125 | 46.89 | 1 | 85.78 | 1 | 8.750 |
| sf | -40 | 197.48 | toggling | 198.04 | toggling | 12.128 |
| sf | 125 | 56.22 | 1 | 61.69 | 1 | 11.565 |
| fs | -40 | 48.98 | 1 | 63.24 | 1 | 10.039 |
| fs | 125 | 50.14 | 1 | 99.84 | 1 | 11.386 |

T_RO is challenge 0's. These runs are of the core with `inv_drift` at
positions 2 and 6. Without mismatch the BR settles high within 200 ns at 11
of the 13 points with both challenges, within 44 to 172 ns, and keeps
toggling to the end of the run with both challenges at ss, -40 C and sf,
-40 C. The drift therefore has one sign wherever the BR settles, and it is
weakest at the two points with slow nfets at -40 C. The reset stages and the stages before
them are still to be balanced under the core's load
(`kit:case:reset_stage_balance`, design review X5).
