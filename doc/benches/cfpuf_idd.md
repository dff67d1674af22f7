# cfpuf_idd bench

The bench `benches/cfpuf_idd.sp` measures the figure of the `supply_current`
row, the average current that `cfpuf_core` draws from VDD over the 100 ns
evaluation window after reset release, the worst of the bench's challenges,
without mismatch. The row allows 150 uA at most at the nine points
(taffeta-ring: architecture, sections 4 and 7).

## Bench

The deck holds one `cfpuf_core` (instance `xdut`) with 10 fF on `br_tap` and
10 fF on `ro_tap`, the stated maximum port load. A control loop evaluates the
challenges in the order of the list, each in a transient of its own:

1. The DC sources of `c1` to `c7` are set to the challenge's bits with
   `alter`, c1 being the least significant bit.
2. The operating point is found with `rst` asserted and the new challenge
   applied, so both rings start from their settled reset state. `rst` is
   then held for 5 ns, as in `cfpuf_margin`. The core's minimum reset time
   `t_rst_min` is not measured yet, and this fixed hold stands in for it.
3. `rst` falls in 1 ns and crosses VDD/2 at 5.5 ns. This is the release.
4. The transient runs to 105.513 ns with a maximum step of 20 ps, so the
   whole window from 5.5 to 105.5 ns is simulated and the run has no early
   end. The stop time lies off the step grid, because a stop on the grid can
   end an ngspice 45 run on "Timestep too small".

Only `i(vdd)`, `br_tap` and `ro_tap` are saved. The deck gives `vdd` no
default, because a default would win over signoff's value in the control
vectors derived from it.

The challenges stand on the deck's one `foreach challenge` line: 0 (every
switch straight), 1, 27 and 127 (every switch crossed). The plan asks for one
challenge whose BR converges last without mismatch. That challenge is to be
found on the redrawn core and will take the place of 1 or 27, which are
placeholders until then (`kit:case:idd_slowest_challenge` in
`signoff/pending`).

ngspice gives a source's current as the current into its + terminal, which
is negative while `vdd` supplies the core. The deck negates the average of
`i(vdd)` over the window (`meas tran avg`, from the release to 100 ns after
it) and keeps it only when the result is positive. A negative average can
come only from a sign error or a broken netlist, and signoff would pass such
a figure under a lone maximum when its magnitude is below the limit. The
average is also taken only from a run whose last time point reaches the end
of the window, because `meas avg` returns 0 for a window past the end of the
run and silently shortens a window that the run only partly covers. The
four averages are joined with `compose`, which fails when one of them is
missing, so `idd_ua` then prints without a number and the row gets no
figure.

| Figure | Meaning |
|---|---|
| `idd_c<N>_ua` | the average current in uA over the window of challenge N |
| `idd_ua` | the largest of the four, the figure of `supply_current` |
| `i_window` | ngspice's own average of `i(vdd)` in A, negative, printed by `meas` |

Each evaluation also prints one record, which holds no equals sign because
signoff reads every `name = number` line as a figure:

    window,<challenge>,<average_ua>,<br_last_ns>,<br_rises>,<ro_rises>

| Field | Meaning |
|---|---|
| `average_ua` | the negated average before the positive check |
| `br_last_ns` | the last VDD/2 crossing of `br_tap` after release, in ns from the release (-1 when it never crosses) |
| `br_rises`, `ro_rises` | the rising VDD/2 crossings of each tap within the window |

## Tests

`tests/cfpuf_idd_bench.test` runs the deck through `signoff sim --schematic`
on the stand-in core `tests/cases/cfpuf_idd_core.spice`, configured by
`tests/cases/cfpuf_idd_standin.toml`. The stand-in draws a current set by a
parameter file (`-D load=FILE`): `base_ua + slope_ua * n`, with n the
challenge number, plus `reset_ua` while `rst` is high and `late_ua` from
55.5 ns on. The test reads the challenges from the deck's `foreach` line, so
the cases hold for any list. It checks that

- each challenge's average and the figure read the planted currents within
  0.01 uA, and the figure is the largest, for a current that rises and one
  that falls with n, each with the list as written and reversed (a copy of
  the deck given with `-D deck=PATH`);
- 500 uA drawn only while `rst` is high is not counted, and 100 uA drawn over
  the second half of the window counts as 50 uA;
- a stand-in drawing 151 uA reads 151 uA and misses the row;
- 80 uA pushed into the supply, a core without its `ro_tap` port, a core
  whose load line has lost its value, and a core whose run stops at 60 ns
  for the challenges with c7 set all leave the row without a figure. The
  last also prints the other challenges' averages and no `idd_ua`.

## Figures

The core is the first drawn core, whose ring wiring is to be cut to about
an eighth (`kit:case:ring_wiring`). Its figures stand until the redrawn core
is run with the same commands.

### Extracted core at the nine points

From

    make layouts
    signoff sim signoff/taffeta.toml cfpuf_idd -j 3

The currents are in uA. The BR's last edge is the range of `br_last_ns` in
the four challenges' `window` records, in ns after release. The rises are those of
challenge 0. The current in reset is the VDD current of challenge 0's
operating point (`vdd#branch` under "Initial Transient Solution" in the
run's log), the leakage with both rings held.

| Corner | Temp (C) | 0 | 1 | 27 | 127 | `idd_ua` | BR's last edge (ns) | BR rises | RO rises | In reset (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 70.44 | 70.11 | 70.64 | 69.99 | 70.64 | 96.2 to 99.6 | 18 | 10 | 0.001 |
| tt | 27 | 71.02 | 70.89 | 70.79 | 70.38 | 71.02 | 98.1 to 99.2 | 18 | 9 | 0.18 |
| tt | 125 | 82.26 | 82.01 | 82.41 | 82.51 | 82.51 | 97.5 to 100.0 | 17 | 9 | 9.4 |
| ss | -40 | 48.81 | 48.84 | 48.89 | 48.71 | 48.89 | 96.6 to 99.9 | 13 | 7 | 0.000 |
| ss | 27 | 50.23 | 50.15 | 50.00 | 50.17 | 50.23 | 97.3 to 99.3 | 13 | 7 | 0.007 |
| ss | 125 | 54.46 | 54.41 | 54.36 | 53.93 | 54.46 | 96.9 to 99.5 | 13 | 7 | 1.2 |
| ff | -40 | 96.82 | 96.80 | 96.56 | 88.78 | 96.82 | 88.1 to 99.3 | 25 | 13 | 0.07 |
| ff | 27 | 99.17 | 99.02 | 99.01 | 99.00 | 99.17 | 98.5 to 100.0 | 23 | 12 | 3.1 |
| ff | 125 | 121.86 | 108.63 | 115.36 | 115.15 | 121.86 | 55.2 to 73.4 | 16 | 11 | 43.3 |

The row is met at every point. The largest figure is 121.9 uA at ff, 125 C,
for challenge 0. Except at ff, 125 C and for challenge 127 at ff, -40 C, the
BR's last edge lies within one BR revolution of the window's end, so the BR
was still toggling when the window closed, and the four challenges differ by
about 1 % at most. Where the BR converged the challenges spread, and the one
whose BR converged last drew the most: at ff, 125 C challenge 0 (73.4 ns)
drew 121.9 uA and challenge 1 (55.2 ns) 108.6 uA, and at ff, -40 C
challenge 127 (88.1 ns) drew 8 % less than the others. The worst point is
ff, 125 C and not ff, -40 C as the plan expected, because 43 uA of leakage
flows there in reset and the rings' own current is added on top.

The schematic core at tt, 27 C, from

    signoff sim signoff/taffeta.toml cfpuf_idd --schematic --corner tt --at temp=27 -j 1

drew 40.75 to 40.78 uA over the four challenges, with 24 RO rises and 6 BR
rises in the window, and its BR converged 13.05 ns after release.

### Run time

One run of the bench at tt, 27 C, extraction included, took 1 min 52 s on
one core:

    make layouts
    signoff sim signoff/taffeta.toml cfpuf_idd --corner tt --at temp=27 -j 1

The nine points with `-j 3` took 6 min 7 s of wall time and 17.9 core-minutes,
about 2 core-minutes a point at every corner. On the two cores of CI the
bench adds about 9 minutes to `signoff run`. Every evaluation runs its full
window, so the cost follows the simulated time (4 x 105.5 ns a point) and not
the convergence.

### Hand estimate

The figure at tt, 27 C for challenge 0 is compared with the charge that the
switching nets draw from VDD. Each rise of a net charges its capacitance C
through a pfet, taking C VDD from the supply, so the window's average current
is VDD times the sum of C times rises over all nets, divided by 100 ns. Every
net of a loop rises as often as its tap, which the record gives: 9 rises of
the RO and 18 of the BR, whose two boundaries each pass every node once a
revolution and which toggled through the whole window.

At challenge 0 the RO runs through `bi1`, `b1a` and `bi2` to `bi8` (element
inputs) and `b1` to `b8` (element outputs), and the BR through `ti1` to
`ti8` and `t1` to `t8`. The wiring of the BR's nets is the sum of
`benches/net_caps.py`'s top column (67.75 fF), and that of the RO's the sum
of its bottom column (67.88 fF) and `b1a`, which the script does not list,

    python3 benches/net_caps.py build/signoff/taffeta.sim.cfpuf_idd/netlists/cfpuf_core.spice

and for each group of nets the wiring (`b1a`'s 0.86 fF among them), gate
width, and diffusion area and perimeter come from the same netlist with this
awk program, here for the RO's tap path:

    awk -v nets="ro xtap_ro_ab xport_ro_ab ro_tap" '
        BEGIN { n = split(nets, list, " "); for (i = 1; i <= n; i++) want[list[i]] = 1 }
        /^C/ { if ($2 in want) wire += $4; if ($3 in want && $3 != $2) wire += $4 }
        /^X/ {
            delete p
            for (i = 7; i <= NF; i++) { split($i, kv, "="); p[kv[1]] = kv[2] }
            if ($3 in want) gate += p["w"]
            if ($2 in want) { area += p["ad"]; edge += p["pd"] }
            if ($4 in want) { area += p["as"]; edge += p["ps"] }
        }
        END { printf "wire %.2f fF, gate %.2f um, diffusion %.3f um2 %.2f um\n", wire * 1e15, gate, area, edge }
    ' build/signoff/taffeta.sim.cfpuf_idd/netlists/cfpuf_core.spice

The device capacitances are estimated from the kit's lvt models. The gate
oxide of 4.15 nm gives 8.3 fF/um2, so a gate of L = 0.35 um with its
overlaps is taken as 3.2 fF a um of width. The drain junctions are taken as
0.8 fF/um2 of diffusion and 0.1 fF/um of perimeter, the zero-bias values
(1.21 fF/um2 for the nfet, 0.77 fF/um2 for the pfet) reduced by about a
fifth over the swing. The two conducting pass gates of each switch block add
their channels, 1.2 fF each, so 19.5 fF over the eight hops of a loop. The
10 fF on each port is the bench's own capacitor. C in the table below is
the sum of these parts, and the charge is C times VDD times the rises.

| Nets | Wiring (fF) | Gate (um) | Diffusion (um2, um) | C (fF) | Rises | Charge (pC) |
|---|---|---|---|---|---|---|
| RO loop, 17 nets | 68.74 | 9.02 | 8.462, 97.80 | 134 | 9 | 1.44 |
| `ro`, `xtap_ro_ab`, `xport_ro_ab`, `ro_tap` | 13.33 | 15.28 | 3.022, 27.80 | 77 | 9 | 0.84 |
| BR loop, 16 nets | 67.76 | 8.18 | 8.219, 94.96 | 130 | 18 | 2.80 |
| `br`, `xtap_br_ab`, `xport_br_ab`, `br_tap`, `xdff_cn`, `xdff_cp` | 20.51 | 20.32 | 3.265, 30.64 | 101 | 18 | 2.19 |
| `xdff_ma`, `xdff_mb`, `xdff_mf` (follow `ro` while the clock is low) | 4.92 | 1.68 | 1.445, 13.60 | 13 | about 4.5 | 0.07 |
| all | | | | | | 7.33 |

7.33 pC in 100 ns is 73.3 uA, and the 0.18 uA of leakage makes 73.5 uA,
against the bench's 71.02 uA. The estimate is 3.5 % above the figure. It
leaves out the short-circuit current and counts every coupling capacitor as
a capacitor to ground on both of its nets. About two thirds of the current
is the BR and its tap path, because the BR's nodes rise twice as often as
the RO's while it toggles. On the redrawn core the BR should converge well
within the window, so its share will follow T_BR, and the slowest-converging
challenge will set the figure.

To rerun the estimate on another core, run the commands above, take the
rises from challenge 0's `window` record at tt, 27 C, and recompute the
table's capacitances and charges. The net names hold as long as the core
keeps its labels.
