# reset_split

`reset_split` takes the core's reset port and drives the `rst` input of the
two NOR reset stages (T_8, B_8) and the `rst_n` input of the two NAND reset
stages (T_4, B_4). Both paths start from one common input inverter, so the
edge rate of the port moves them alike. The NOR path is three inverters. The
NAND path is an always-on pass gate followed by two inverters, so both paths
end in an inverter of their own and carry their wiring alike.

The release of the NOR stage (its output rises through two series pfets)
and that of the NAND stage (its output falls through two series nfets) do
not track each other. With both reset nets driven by ideal 50 ps edges that
cross 0.6 V together (an analysis run, with sources in place of the cell), the NAND output crossed 0.6 V 47 to 98 ps before the NOR
output, the most at ss and -40 C and the least at ff and 125 C. The pass
gate's delay moves less with temperature than an inverter's and more with
the process, which is what the splitter needs to offset that difference.

| Stage | Device | Between | W (um) | Fingers in the layout |
|---|---|---|---|---|
| input | pfet | VDD and rb | 3.36 | 4 |
| | nfet | rb and VSS | 1.72 | 4 |
| c | pfet | VDD and rc | 1.68 | 2 |
| | nfet | rc and VSS | 2.14 | 2 |
| d | pfet | VDD and rd | 2.22 | 2 |
| | nfet | rd and VSS | 1.68 | 2 |
| e | pfet | VDD and rst | 1.68 | 2 |
| | nfet | rst and VSS | 1.88 | 2 |
| pass gate | pfet, gate on VSS | rb and rt | 1.24 | 1 |
| | nfet, gate on VDD | rb and rt | 2.26 | 2 |
| a | pfet | VDD and ra | 1.68 | 2 |
| | nfet | ra and VSS | 2.12 | 2 |
| b | pfet | VDD and rst_n | 4.40 | 4 |
| | nfet | rst_n and VSS | 1.68 | 4 |

Every device is an lvt device with L = 0.35 um. The reset stages are
unchanged (`reset_nand` nfet r 1.30 um, `reset_nor` pfet r 1.35 um), so
`doc/stage_balance.md` still holds.

| Port | Direction | What it is |
|---|---|---|
| `rst_in` | in | the core's `rst` port |
| `rst` | out | follows `rst_in`, to the NOR stages |
| `rst_n` | out | the inverse of `rst_in`, to the NAND stages |
| `VDD`, `VSS` | supply | 1.2 V |

## Bench

`benches/reset_skew.sp` runs the schematic or extracted `cfpuf_core` with
challenge 0 and 10 fF on `br_tap` and `ro_tap`. `rst` is high from the
start and falls once at 2 ns, in a time `rst_fall` that signoff sets. Times
are taken from `rst` crossing 0.6 V on its fall to the first 0.6 V crossing
of each reset stage's output. The maximum step is 0.5 ps.

| Figure | Meaning |
|---|---|
| `t4_ps`, `b4_ps`, `t8_ps`, `b8_ps` | delay from the release to the first crossing of each output |
| `release_skew_ps` | the largest difference of the four, the figure of the row `reset_release_skew` (10 ps at most) |
| `start_skew_ps` | the largest difference of `t4`, `t8` and `b8` |

The row cannot be met as it is written. In reset the RO's NAND stage sees a
low input, because its input is the RO's NOR output after four inversions
(B_1a, B_1b, B_2, B_3 for challenge 0). Its output is therefore high by its
own input, and it falls only when the RO's first edge arrives, five stage
delays after release. This holds for every challenge, because the RO always
runs from its NOR stage through the two inverters of B_1 and positions 2
and 3 to its NAND stage. `release_skew_ps` is then 0.86 to 1.62 ns at the
nine points for any splitter. The three outputs that leave their reset
level at release are the BR's two reset stages and the RO's NOR stage, and
`start_skew_ps` measures them. The splitter was sized on `start_skew_ps`.

## Results

Schematic core, from

    signoff sim signoff/taffeta.toml reset_skew --schematic --corner tt -j 2 --out build/C/sweep_tt
    signoff sim signoff/taffeta.toml reset_skew --schematic --corner ss -j 2 --out build/C/sweep_ss
    signoff sim signoff/taffeta.toml reset_skew --schematic --corner ff -j 2 --out build/C/sweep_ff

Delays are in ps from the release. First and last name the earliest and the
latest of `t4`, `t8` and `b8`.

| Corner | Temp (C) | rst fall | t4 | t8 | b8 | start skew | first, last | b4 | release skew |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 50 ps | 432.9 | 433.6 | 432.8 | 0.8 | b8, t8 | 1511 | 1078 |
| tt | 27 | 50 ps | 473.5 | 473.7 | 472.9 | 0.8 | b8, t8 | 1642 | 1169 |
| tt | 125 | 50 ps | 524.1 | 525.2 | 524.4 | 1.1 | t4, t8 | 1804 | 1280 |
| tt | -40 | 1 ns | 659.4 | 655.1 | 654.3 | 5.2 | b8, t4 | 1732 | 1078 |
| tt | 27 | 1 ns | 658.7 | 654.1 | 653.3 | 5.3 | b8, t4 | 1823 | 1169 |
| tt | 125 | 1 ns | 654.1 | 651.7 | 650.9 | 3.3 | b8, t4 | 1931 | 1280 |
| ss | -40 | 50 ps | 516.8 | 521.9 | 520.8 | 5.1 | t4, t8 | 1952 | 1435 |
| ss | 27 | 50 ps | 550.4 | 551.3 | 550.3 | 1.0 | b8, t8 | 2064 | 1514 |
| ss | 125 | 50 ps | 596.3 | 593.0 | 592.1 | 4.2 | b8, t4 | 2212 | 1620 |
| ss | -40 | 1 ns | 783.6 | 788.9 | 787.9 | 5.3 | t4, t8 | 2219 | 1435 |
| ss | 27 | 1 ns | 774.8 | 775.1 | 774.1 | 1.0 | b8, t8 | 2288 | 1514 |
| ss | 125 | 1 ns | 762.3 | 757.5 | 756.6 | 5.8 | b8, t4 | 2377 | 1620 |
| ff | -40 | 50 ps | 375.6 | 377.0 | 376.4 | 1.5 | t4, t8 | 1236 | 861 |
| ff | 27 | 50 ps | 416.8 | 420.2 | 419.5 | 3.4 | t4, t8 | 1363 | 946 |
| ff | 125 | 50 ps | 468.8 | 473.6 | 472.9 | 4.9 | t4, t8 | 1516 | 1048 |
| ff | -40 | 1 ns | 558.7 | 552.2 | 551.6 | 7.1 | b8, t4 | 1412 | 860 |
| ff | 27 | 1 ns | 562.7 | 559.7 | 559.1 | 3.7 | b8, t4 | 1503 | 944 |
| ff | 125 | 1 ns | 565.6 | 567.0 | 566.3 | 1.4 | t4, t8 | 1610 | 1044 |

The largest start skew is 7.1 ps, at ff, -40 C with the 1 ns fall. The
release skew misses the row's 10 ps at every point, for the reason above.
T_8 and B_8 stay within 1.1 ps of each other at every point.

### Wiring of the reset nets

The core adds wire to `rst_nor` and `rst_nand`, and the splitter was sized
with 0 and 20 fF added to both nets. With equal capacitors on both nets the
largest start skew at the nine points was 7.0 ps with none, 6.9 ps with
10 fF and 7.8 ps with 20 fF. Unequal wiring moves it much more: 1 fF on one
net alone moved t4 against t8 by about 5 ps (4.0 to 5.5 ps at tt, 27 C,
ss, -40 C and ff, 125 C). The two nets must therefore be matched to well
under 1 fF, which the core's equal track lengths aim at.

### The drawn cell

With the cell's own extracted netlist in place of its schematic in the
schematic core, the start skew was 5.9 to 22.0 ps at the nine points, with
t4 last at every point. Both the drain and source junctions, which the
schematic leaves out, and the cell's own wiring moved t4 later, the wiring
somewhat more. The extracted core (`reset_skew` on the layout) will show
whether the core's wiring adds to that or offsets it.

## Candidates

Each candidate below was run with the schematic core. All but the last row
came from a scratch script (not part of the project) that put the candidate
in place of `reset_split` in the cells of a deck written by `signoff sim`,
ran ngspice with a 5 ps maximum step, and read the same crossings. At the
first cut it agreed with `signoff sim` to 0.4 ps, and at the chosen sizes
to 0.1 ps. The widest searches were Nelder-Mead searches over the widths,
at ss, -40 C, ss, 125 C, ff, -40 C and ff, 125 C (and tt, 27 C where noted)
with both falls. Start skew is the figure, in ps.

| Candidate (W in um, p/n) | Points | Largest start skew |
|---|---|---|
| first cut: input 0.84/0.84, inverter 0.84/0.84 to rst, pass gate 0.84/0.84 to rst_n | nine | 48.0 (ss, -40 C, 50 ps), t4 last |
| input 1.68/1.68 driving rst_n directly, inverter 1.68/1.68 to rst | five | 170.0 (ss, -40 C), t4 first |
| rst_n through two inverters (1.26/1.26, 2.52/2.52), rst through one (0.84/0.84), input 1.26/1.26 | five | 58.9 (ss, 125 C, 1 ns), t4 last |
| first cut with one stage changed: input 1.68, inverter 1.68, 1.26/0.84 or 0.84/1.26, pass gate 1.68, 0.84/0.42 or 0.42/0.84 | five | 34.6 (input 1.68) to 174.7 (pass pfet 0.42) |
| first-cut topology, 94 sizings searched; best input 5.0/1.79, inverter 0.47/1.59, pass gate 1.35/0.42 | nine | 8.5 (ff, 27 C, 1 ns), but 96 with 10 fF on both nets, so dropped |
| rst_n through two inverters, rst through one, 81 sizings searched with 0 and 15 fF on both nets | five | 14.8 |
| present topology, all 0.84 but 1.68 in the last inverters | five | 33.5 with no wire, 58.8 with 15 fF |
| present topology, 118 sizings searched with 0 and 15 fF; rounded: input 1.70/0.84, c 0.84/1.04, d 1.07/0.84, e 0.84/0.92, pass 0.63/1.10, a 0.84/1.02, b 2.18/0.84 | nine | 5.4 with no wire, 6.6 with 10 fF, 9.6 with 20 fF, and about 9 ps for each fF on one net alone |
| the previous sizes doubled, to halve the effect of unequal wiring | five | 12.2 |
| doubled sizes, 45 sizings searched with 0 and 20 fF, rounded to whole finger widths (the chosen sizes) | nine | 7.0 with no wire, 6.9 with 10 fF, 7.8 with 20 fF |
| the chosen sizes through `signoff sim` (the table above) | nine | 7.1 (ff, -40 C, 1 ns) |

## Layout

`layout/reset_split.tcl` draws the cell as a row cell of 19.44 um by
4.32 um. From left to right it holds stages e, d and c, drawn as mirror
images so that their inputs face the input stage, then the input stage,
the pass gate's nfet and pfet, and stages a and b. The input stage has its
gate contact above its pfets, so that rb leaves through the gap between the
nfets and pfets on both sides. Each pass-gate device stands in a column of
its own, with its gate taken through poly to a contact near the far rail
and into the rail in li. In the gap the pass gate's rb runs on a track at
2.31 um and rt on one at 2.01 um.

| Pin | Where |
|---|---|
| `rst_in` | met1 pad over the input stage's pfets |
| `rst` | met1 pad on stage e's drains, in the gap |
| `rst_n` | met1 pad on stage b's drains, in the gap |
| `VDD`, `VSS` | the rails, as in `inv_stage` |

The cell uses li and met1 only. Every width and finger count is a parameter
of the generator (`TF_split_in_wn`, `TF_split_in_wp`, `TF_split_in_nf` and
the same for stages c, d, e, a and b, and `TF_split_pass_wn`,
`TF_split_pass_nn`, `TF_split_pass_wp`, `TF_split_pass_np`), with widths
per finger.

The cell has 16 devices in the schematic and 35 fingers. Magic's full DRC
gives 0 errors, and so does the cell abutted with `inv_stage` on both sides,
as drawn and mirrored, and upside down with `inv_stage` on its right. It passes signoff's drc, lvs
and pex, with an area figure of 98.6 um2 and 20.2 fF of wiring, from

    cd build/C/mag && magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/reset_split.tcl < /dev/null
    signoff run build/C/check.toml --only drc,lvs,pex --out build/C/out

where `build/C/check.toml` lists `reset_split` alone, with its layout in
`build/C/mag` and its schematic in `cells/`.
