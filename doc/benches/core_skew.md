# core_skew bench

The bench `benches/core_skew.tcl` holds the specification's `skew` row, 2 ps
at most between the two paths of one switch block without mismatch, on the
switch blocks as the extracted `cfpuf_core` drives and loads them. Its
figure is that of the project's row `core_skew` in `signoff/taffeta.toml`,
at the nine points. The `skew` row itself is held on `switch_block` alone by
the switch_skew bench, where both outputs carry equal loads by construction.

It is a command bench: signoff runs `tclsh benches/core_skew.tcl` once a
point, with the extracted core in `$SIGNOFF_NETLIST`. The script writes two
opened copies of the core, four ngspice decks, and runs them one after the
other in the run folder.

## Openings

The ring cannot be timed closed, so it is opened at the inputs of one
position. The gates of the element's two devices are moved to a net of their
own, driven through two `inv_stage`s from a 1 kOhm source with 100 ps edges,
and the cut net keeps one `inv_stage` gate as its load. Everything else runs
as built: `rst` low, the challenge static, `parity7`, both `tap_buffer`s and
`port_buffer`s, and 10 fF on `br_tap` and `ro_tap`.

| Opening | Cut nets | Blocks counted |
|---|---|---|
| position 1 | `ti1` (T_1) and `b1a` (B_1b) | S_1 to S_7 |
| position 3 | `ti3` (T_3) and `bi3` (B_3) | S_3 to S_8 |

A block counts only from an opening that leaves its drivers and loads as in
the ring. The block whose outputs are cut has a stand-in load, and from
position 3 the blocks past position 1 are left out. There S_1's inputs come
from S_8 and from B_1a, which differ by the architecture, and B_1a inverts
once more, so both inputs of S_1 and S_2 rest at opposite levels. From
position 1 the inputs of every counted block rest at the same level.

## Deck

Both drives start low. The top drive rises at 0.2 ns and falls at 9.2 ns,
and the bottom drive rises at 18.2 ns and falls at 27.2 ns, so one edge at a
time is in the ring and each path moves away and back while the other stands
still. Each transient ends at 36.2 ns, with a maximum step of 5 ps. An
earlier schedule with overlapping pulses read up to 29 ps on S_7, because an
edge elsewhere in the folded ring moved the block's timing.

The delay of a path is taken from its input net (`t<q>` or `b<q>`) to its
output net (`ti<q+1>` or `bi<q+1>`, as the block steers it) at `vdd`/2, for
the same edge. The skew is the top path's delay less the bottom path's. Each
path's two crossings must lie in one drive's window, and the two paths of a
block in different drives' windows, or the bench fails. A missing crossing,
an ngspice error or an unreadable netlist also fails it, with a message that
names the deck or the netlist.

| Figure | Meaning |
|---|---|
| `s<q>_<edge>_c<challenge>_open<opening>_ps` | one skew, by block, edge (rise or fall at the block's inputs), challenge (0 for every block straight, 127 for every block crossed) and opening |
| `s<q>_skew_ps` | the skew of the largest magnitude of S_q, with its sign |
| `skew_ps` | the largest magnitude over every counted skew, the figure of `core_skew` |

At tt, 27 C a maximum step of 2 ps and of 1 ps moved no skew by more than
0.02 ps against 5 ps. One point takes 2.5 to 3 min on one core, and the nine
points about 25 core-minutes.

## Figures

Extracted `cfpuf_core` at the nine points, from

    make layouts
    signoff sim signoff/taffeta.toml core_skew

Each entry is the skew of the largest magnitude of the block over both
edges, both challenges and the openings that count it, in ps, top path less
bottom path.

| Corner | Temp (C) | S_1 | S_2 | S_3 | S_4 | S_5 | S_6 | S_7 | S_8 | `skew_ps` |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.328 | 0.339 | -1.035 | -0.538 | -0.500 | -0.740 | -1.174 | -1.848 | 1.848 |
| tt | 27 | 1.017 | 0.462 | -1.077 | -0.442 | -0.380 | -0.750 | -1.187 | -2.544 | 2.544 |
| tt | 125 | 0.746 | 0.562 | 1.092 | -0.352 | -0.240 | -0.700 | -1.130 | -2.825 | 2.825 |
| ss | -40 | 2.385 | 0.430 | -1.429 | -0.901 | -0.920 | -0.970 | -1.644 | -1.911 | 2.385 |
| ss | 27 | 1.769 | 0.394 | -1.447 | -0.711 | -0.660 | -0.990 | -1.619 | -2.746 | 2.746 |
| ss | 125 | 1.207 | 0.587 | -1.447 | -0.527 | -0.420 | -0.930 | -1.560 | -3.509 | 3.509 |
| ff | -40 | 0.774 | 0.375 | 0.771 | -0.348 | -0.290 | -0.580 | -0.882 | -1.864 | 1.864 |
| ff | 27 | 0.620 | 0.430 | 0.814 | -0.310 | -0.220 | -0.590 | -0.902 | -2.345 | 2.345 |
| ff | 125 | 0.467 | 0.454 | 0.832 | -0.250 | -0.141 | -0.530 | -0.843 | -2.179 | 2.179 |

The row is missed at seven of the nine points, by S_8 everywhere and by S_1
at ss, -40 C. S_2 to S_7 stay within 1.64 ps. Both blocks meet position 1,
where the top and bottom sides differ by the architecture. S_8's outputs
load T_1, which drives S_1 and the BR tap, and B_1a, which drives only B_1b,
and `bi1` lands on B_1a beside B_8's reset pin where `ti1` lands on T_1
beside a fill dummy. S_8's top path is the faster one, by more for a rising
edge than for a falling one. S_1's inputs `t1` and `b1` carry the taps and,
beside them, the inputs of T_1 and B_1b, which the layout places as images
of each other only in part (cfpuf_core, section Floorplan).

## Sense of the bench

The bench is checked on a stand-in core by `tests/core_skew_bench.test`
(`make test`). The stand-in, `tests/cases/core_skew_standin.spice`, is a flat
core of inverters and transmission gates written by
`tests/cases/core_skew_standin.tcl`, whose switch blocks all read within
0.2 ps. With 1 fF added on `ti5` S_4 reads about +22 to +24 ps straight and
-22 to -24 ps crossed, and a plain ngspice deck on a copy written with the cut
(`tests/cases/core_skew_plain.sp`) measures S_4's straight skews within
0.1 ps of the bench (23.987 ps from both rising, 21.678 and 21.683
ps falling).
