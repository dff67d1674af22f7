# reset_settle bench

The bench `benches/reset_settle.sp` measures how long the ring nodes of
`cfpuf_core` and the output of `parity7` take to settle when `rst` is
asserted and a new challenge is applied at the same instant. The core's
minimum reset time `t_rst_min` is the latest of these settling times at ss,
125 C and ss, -40 C, plus half again, rounded up to a whole ns
(taffeta-ring: architecture, section 2). The controller holds `rst` for
`t_rst_min` before each release.

## Bench

The deck holds one `cfpuf_core` (instance `xdut`) with 10 fF on `br_tap` and
on `ro_tap`. Each transient runs one pair of challenges, a first and a
second, in one RO phase:

1. `rst` is high at the operating point with the first challenge applied,
   and falls in 1 ns, crossing VDD/2 at 5.5 ns.
2. The rings run at the first challenge. At the assertion `rst` rises in
   1 ns and every challenge bit that differs moves to the second challenge
   in a 1 ns ramp centred on the same instant, as the controller's
   dac_bridge drives them. The assertion is 40 ns after the release in the
   first phase, after at least two RO rises. In the second phase it is half
   an RO period later, so that every RO node meets the assertion at the
   other level. The half period is taken from the RO tap's second and third
   rises in the first phase's run and rounded down to the 20 ps grid.
3. `rst` is held for 30 ns, and the run stops 13 ps off the 20 ps step grid,
   because a stop on the grid can end an ngspice 45 run on "Timestep too
   small".

Time is counted from the assertion, where `rst` crosses VDD/2. A node's
settling time in a run is the time of the first saved point after its last
excursion of more than 5 % of VDD (60 mV) from its level at the end of the
run, so it is read at most one step late. A node that starts its first move
after the next release that far off its rail crosses VDD/2 early by about
5 % of its transition time, which is of the order of the 20 ps step at ss;
10 % of VDD would allow twice that. A node that never leaves the band after
the ramps begin has no settling time in that run. A node still outside the
band in the last 10 ns of a run has not been shown to settle, and then its
figure and `settle_ps` print no number.

### Nodes

The nodes are the core's labelled nets, probed as `v(xdut.NET)` on the
extracted netlist.

| Nets | What they are |
|---|---|
| `t1` to `t8`, `b1a`, `b1` to `b8` | the outputs of the ring elements, with both inverters of B_1 |
| `ti1` to `ti8`, `bi1` to `bi8` | the outputs of the switch blocks S_8 and S_1 to S_7 |
| `parity` | the output of `parity7`, the select of S_8 |

### Challenge pairs

The final state in reset does not depend on the first challenge. The NAND
stages force T_4 and B_4 high and the NOR stages force T_8 and B_8 low, and
the rest follows from them through the switch blocks of the second
challenge. The longest path that must settle runs from the NOR stages
through S_8, B_1a, B_1b, S_1, position 2, S_2, position 3 and S_3 to the
inputs of the NAND stages. It starts when both the NOR outputs and the
select of S_8 have settled.

| First, second | Why |
|---|---|
| 0, 127 and 127, 0 | every switch block changes, and `parity` |
| 0, 1 and 1, 0 | `parity` changes through its deepest path (c1, p12, p14, p) while c2 to c7 hold, so S_8 selects last |

In 0 to 127, c1 to c6 change in pairs into the same gates, so p12, p34 and
p56 only glitch and the change of `parity` comes from c7 through two gates.

| Figure | Meaning |
|---|---|
| `settle_NET_ps` | the latest settling time of each node over the eight runs |
| `settle_ps` | the latest of all nodes |
| `t_rst_min_ns` | `settle_ps` plus half again, rounded up to a whole ns |

Each run also prints a record for the log, without an equals sign:

    settle_run,<first>,<second>,<phase>,<assertion_ps>,<half_period_ps>,<latest_node>,<latest_ps>

## Figures

From

    make layouts
    signoff sim signoff/characterise.toml reset_settle --corner ss --at temp=125 --samples 0 --out build/runs/settle_ss125
    signoff sim signoff/characterise.toml reset_settle --corner ss --at temp=-40 --samples 0 --out build/runs/settle_ss-40

on the core with paired hop tracks, each run beside other benches on eight
cores, in 313 s and 319 s of wall time including the extraction.

| Point | RO half period | `settle_ps` | Node | Pair, phase | `t_rst_min_ns` |
|---|---|---|---|---|---|
| ss, 125 C | 7.50 ns | 6010 | `bi4` | 0 to 1, second | 10 |
| ss, -40 C | 7.14 ns | 5550 | `ti4` | 127 to 0, second | 9 |

`t_rst_min` is therefore 10 ns.

The latest node of each run, in ps from the assertion:

| Pair | Phase | ss, 125 C | ss, -40 C |
|---|---|---|---|
| 0 to 127 | first | `ti7` 5410 | `bi4` 5070 |
| 0 to 127 | second | `bi4` 5890 | `bi4` 5470 |
| 127 to 0 | first | `ti4` 5570 | `ti4` 5230 |
| 127 to 0 | second | `ti4` 5990 | `ti4` 5550 |
| 0 to 1 | first | `bi4` 5770 | `bi4` 5250 |
| 0 to 1 | second | `bi4` 6010 | `bi4` 5290 |
| 1 to 0 | first | `ti4` 5750 | `ti4` 5110 |
| 1 to 0 | second | `ti4` 5910 | `ti4` 4670 |

Each node's settling time in ps, the latest over the eight runs:

| Net | ss, 125 C | ss, -40 C | Net | ss, 125 C | ss, -40 C |
|---|---|---|---|---|---|
| `t1` | 4190 | 3850 | `ti1` | 2490 | 2790 |
| `t2` | 5230 | 4550 | `ti2` | 4590 | 4170 |
| `t3` | 5770 | 5350 | `ti3` | 5650 | 4810 |
| `t4` | 3450 | 2130 | `ti4` | 5990 | 5550 |
| `t5` | 3650 | 2630 | `ti5` | 3830 | 2770 |
| `t6` | 5070 | 4310 | `ti6` | 3810 | 2710 |
| `t7` | 5390 | 4430 | `ti7` | 5430 | 4630 |
| `t8` | 2330 | 1850 | `ti8` | 5490 | 4470 |
| `b1a` | 2470 | 2170 | `bi1` | 3010 | 1930 |
| `b1` | 3270 | 2610 | `bi2` | 4590 | 3890 |
| `b2` | 5130 | 4530 | `bi3` | 5610 | 4810 |
| `b3` | 5810 | 5110 | `bi4` | 6010 | 5470 |
| `b4` | 3450 | 2910 | `bi5` | 3850 | 3150 |
| `b5` | 3650 | 2810 | `bi6` | 3810 | 2890 |
| `b6` | 5070 | 4310 | `bi7` | 5450 | 4610 |
| `b7` | 5390 | 4410 | `bi8` | 5490 | 4470 |
| `b8` | 2290 | 1830 | `parity` | 4950 | 4570 |

The inputs of position 4 (`ti4`, `bi4`), where the chains from the NOR
stages' outputs end, settle last at both points, and `parity` about 1 ns
before them.

