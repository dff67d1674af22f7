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
switch straight), 27, 36 and 127 (every switch crossed). The plan asks for
one challenge whose BR converges last without mismatch, because that
challenge keeps the BR and its tap path switching longest. Of the 16
challenges of `tests/cases/challenges16.txt`, 36 is the one whose BR makes
its last edge latest without mismatch at tt, 27 C, 197.7 ns after release,
from

    signoff sim signoff/characterise.toml cfpuf_margin --corner tt --at temp=27 --samples 0 -j 1 --out build/margin_tt27

(`t_br_last_rise_ps` less `t_release_ps` in its `crp` record, also its
last edge). That edge lies 2.3 ns before the 200 ns watch ends, less than
the BR's edge interval of about 2.5 ns there, so challenge 36 may not settle
at all without mismatch. Challenge 100 follows at 177.0 ns.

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

The figures are those of the core with paired hop tracks (doc/cfpuf_core.md,
Floorplan).

### Extracted core at the nine points

From

    make layouts
    signoff sim signoff/taffeta.toml cfpuf_idd -j 2 --out build/idd9

The currents are in uA. The BR's last edge is the range of `br_last_ns` in
the four challenges' `window` records, in ns after release, and the rises
are the ranges over the same records. The current in reset is the VDD
current of challenge 0's operating point (`vdd#branch` under "Initial
Transient Solution" in the run's log), the leakage with both rings held.

| Corner | Temp (C) | 0 | 27 | 36 | 127 | `idd_ua` | BR's last edge (ns) | BR rises | RO rises | In reset (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 64.23 | 73.03 | 66.35 | 56.54 | 73.03 | 65.3 to 98.8 | 13 to 19 | 10 | 0.001 |
| tt | 27 | 53.50 | 73.78 | 55.30 | 55.36 | 73.78 | 58.0 to 99.0 | 11 to 19 | 10 | 0.18 |
| tt | 125 | 56.95 | 69.89 | 58.73 | 61.73 | 69.89 | 44.0 to 70.3 | 8 to 13 | 9 | 9.2 |
| ss | -40 | 50.91 | 51.16 | 50.93 | 51.15 | 51.16 | 97.6 to 99.8 | 13 to 14 | 7 | 0.000 |
| ss | 27 | 52.23 | 52.10 | 52.26 | 52.09 | 52.26 | 97.8 to 99.5 | 13 | 7 | 0.007 |
| ss | 125 | 43.90 | 52.45 | 45.47 | 46.92 | 52.45 | 65.5 to 86.5 | 9 to 12 | 7 | 1.2 |
| ff | -40 | 66.23 | 100.11 | 67.87 | 64.92 | 100.11 | 49.0 to 98.3 | 13 to 26 | 13 | 0.07 |
| ff | 27 | 64.81 | 90.04 | 65.23 | 67.78 | 90.04 | 44.4 to 80.1 | 11 to 20 | 12 | 3.1 |
| ff | 125 | 106.21 | 143.02 | 105.89 | 111.52 | 143.02 | 46.9 to 99.0 | 11 to 23 | 12 | 42.7 |

The row is met at every point. The largest figure is 143.0 uA at ff,
125 C, for challenge 27, 4.7 % under the limit, and 43 uA of it flows in
reset as well.

The current follows the time that the BR keeps toggling. At ss, -40 C and
27 C nearly every BR toggles to the window's end, and the four challenges
differ by 1 % or less. Where a BR settles inside the window its challenge
draws less. Challenge 27 settles last at every point, which makes it the
worst challenge of each. At ff, 125 C the leakage adds 43 uA, which makes it
the worst point.

The schematic core at tt, 27 C, from

    signoff sim signoff/taffeta.toml cfpuf_idd --schematic --corner tt --at temp=27 -j 1 --out build/idd_sch

drew 40.75 to 40.78 uA over the four challenges, with 24 RO rises and 6 BR
rises in the window, and its BR made its last edge 13.05 ns after release
for every challenge.

### Run time

The nine points with `-j 2` took 8 min 53 s of wall time and 16.1
core-minutes, about 1.8 core-minutes a point, with the machine shared by
other jobs. One point at tt, 27 C, extraction included, took 1 min 45 s on
one core:

    make layouts
    signoff sim signoff/taffeta.toml cfpuf_idd --corner tt --at temp=27 -j 1 --out build/idd_tt27

On the two cores of CI the bench adds about 8 to 9 minutes to
`signoff run`. Every evaluation runs its full window, so the cost follows
the simulated time (4 x 105.5 ns a point) and not the convergence. The
timings are from `/usr/bin/time -v`, whose user time includes the ngspice
runs.

### Hand estimate

The estimate below was made on the netlist of the drawing before the hop
tracks were paired, with the same bench. The figure at tt, 27 C for
challenge 0 is compared with the charge that the
switching nets draw from VDD. Each rise of a net charges its capacitance C
through a pfet, taking C VDD from the supply, so the window's average current
is VDD times the sum of C times rises over all nets, divided by 100 ns. Every
net of a loop rises as often as its tap, which the record gives. At tt, 27 C
challenge 0 shows 10 rises of the RO and 20 of the BR, whose two boundaries
each pass every node once a revolution and which toggled to 98.3 ns.

At challenge 0 the RO runs through `bi1`, `b1a` and `bi2` to `bi8` (element
inputs) and `b1` to `b8` (element outputs), and the BR through `ti1` to
`ti8` and `t1` to `t8`. The wiring of the BR's nets is the sum of
`benches/net_caps.py`'s top column (54.77 fF), and that of the RO's the sum
of its bottom column (54.85 fF) and `b1a`, which the script does not list,

    python3 benches/net_caps.py build/idd9/netlists/cfpuf_core.spice

and for each group of nets the wiring (`b1a`'s 0.87 fF among them), gate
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
    ' build/idd9/netlists/cfpuf_core.spice

The device capacitances are estimated from the kit's lvt models. The gate
oxide of 4.15 nm gives 8.3 fF/um2, so a gate of L = 0.35 um with its
overlaps is taken as 3.2 fF a um of width. The drain junctions are taken as
0.8 fF/um2 of diffusion and 0.1 fF/um of perimeter, the zero-bias values
(1.21 fF/um2 for the nfet, 0.77 fF/um2 for the pfet) reduced by about a
fifth over the swing. The two conducting pass gates of each switch block's
mux on the loop add their channels, 1.2 fF each, so 19.5 fF over the eight
hops of a loop. The 10 fF on each port is the bench's own capacitor. C in
the table below is the sum of these parts, and the charge is C times VDD
times the rises.

| Nets | Wiring (fF) | Gate (um) | Diffusion (um2, um) | C (fF) | Rises | Charge (pC) |
|---|---|---|---|---|---|---|
| RO loop, 17 nets | 55.72 | 9.02 | 8.462, 97.80 | 121 | 10 | 1.45 |
| `ro`, `xtap_ro_ab`, `xport_ro_ab`, `ro_tap` | 14.10 | 15.28 | 3.022, 27.80 | 78 | 10 | 0.94 |
| BR loop, 16 nets | 54.77 | 8.18 | 8.219, 94.96 | 117 | 20 | 2.80 |
| `br`, `xtap_br_ab`, `xport_br_ab`, `br_tap`, `xdff_cn`, `xdff_cp` | 21.50 | 20.32 | 3.265, 30.64 | 102 | 20 | 2.45 |
| `xdff_ma`, `xdff_mb`, `xdff_mf` (follow `ro` while the clock is low) | 4.97 | 1.68 | 1.445, 13.60 | 13 | about 5 | 0.08 |
| all | | | | | | 7.71 |

7.71 pC in 100 ns is 77.1 uA, and the 0.18 uA of leakage makes 77.3 uA,
against the bench's 75.84 uA. The estimate is 1.02 times the figure. It
leaves out the short-circuit current and the inner nodes of the series
stacks of positions 4 and 8 (`xt4_mid`, `xb4_mid`, `xt8_mid`, `xb8_mid`,
about 3.6 fF each, 1.3 uA at full swing), and counts every coupling
capacitor as a capacitor to ground on both of its nets. About two thirds of
the current is the BR and its tap path, because the BR's nodes rise twice
as often as the RO's while it toggles.

To rerun the estimate on another core, run the commands above, take the
rises from challenge 0's `window` record at tt, 27 C, and recompute the
table's capacitances and charges. The net names hold as long as the core
keeps its labels.
