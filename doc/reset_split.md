# reset_split

`reset_split` takes the core's reset port and drives the `rst` input of the
two NOR reset stages (T_8 and B_8, net `rst_nor`) and the `rst_n` input of
the two NAND reset stages (T_4 and B_4, net `rst_nand`). The BR's starting
spacing is set by when those stages leave their reset levels after `rst`
falls, so the splitter is sized on the outputs of the reset stages, not on
its own outputs (taffeta-ring: architecture, section 2, and design review,
C1).

Both paths start from one common input stage, so the edge rate of `rst`
moves them alike (design review, C3). Each path then holds one stage that is
a copy of the other path's reset stage, so that the offset between the two
outputs follows the reset stages over process and temperature. The NOR
stage's output rises through two series pfets and the NAND stage's falls
through two series nfets. On the extracted core the difference of the two
delays is about 3.4 times larger at ss, -40 C than at ff, 125 C, which no
fixed delay follows.

| Path | Stages after the input stage | Output |
|---|---|---|
| NOR | c, a copy of `reset_nand` with its ring input tied high and its `rst_n` on rb, in two parallel columns, then inverters d and e | `rst`, falling at release |
| NAND | an always-on pass gate, inverter a, then b, a copy of `reset_nor` with its ring input tied low and its `rst` on ra, in four parallel columns | `rst_n`, rising at release |

At release the NOR path waits for c's series nfets, as the ring's NAND
stages do, and the NAND path for b's series pfets, as the ring's NOR stages
do. The copies keep the device order of the ring's cells, with the reset
device at the rail. The pass gate takes the place of an inverter, so that
both paths end with the polarity they need.

The sizes were chosen on the extracted core with the `reset_skew` bench, to
make `release_skew_ps` as small as possible at the nine points with both
`rst` falls. The row's 10 ps is not met at every point. The figures are in
the reset_skew bench page, and the forms and sizes tried are in the design
review (section Release on the extracted core).

The two nets `rst_nor` and `rst_nand` carry different wiring on the core,
12.2 fF and 14.7 fF in all, against the rule that they match to well under
1 fF (design review, X3). The sizes above are tuned with that wiring in
place.

## Ports

| Port | Direction | Pin |
|---|---|---|
| `rst_in` | in | met1 gate pad over the input stage's pfets |
| `rst` | out | met1 pad on stage e's drains, in the gap, following `rst_in` |
| `rst_n` | out | met1 pad on the output of b's first column, in the gap, the inverse of `rst_in` |
| `VDD`, `VSS` | supply | met1 rails, as in `inv_stage` |

## Devices

| Stage | Device | Gate | Between | W (um) | Fingers or columns |
|---|---|---|---|---|---|
| input | pfet | `rst_in` | VDD and rb | 3.36 | 4 fingers |
| | nfet | `rst_in` | rb and VSS | 1.72 | 4 fingers |
| c, each column | pfet | rb | VDD and rc | 0.84 | 2 columns |
| | pfet | VDD (off) | VDD and rc | 0.42 | |
| | nfet | VDD | rc and the column's inner node | 1.07 | |
| | nfet | rb | inner node and VSS | 1.07 | |
| d | pfet | rc | VDD and rd | 1.68 | 2 fingers |
| | nfet | rc | rd and VSS | 1.68 | 2 fingers |
| e | pfet | rd | VDD and `rst` | 1.68 | 2 fingers |
| | nfet | rd | `rst` and VSS | 1.96 | 2 fingers |
| pass gate | pfet | VSS | rb and rt | 1.38 | 1 finger |
| | nfet | VDD | rb and rt | 2.26 | 2 fingers |
| a | pfet | rt | VDD and ra | 1.68 | 2 fingers |
| | nfet | rt | ra and VSS | 2.20 | 2 fingers |
| b, each column | pfet | ra | VDD and the column's inner node | 1.10 | 4 columns |
| | pfet | VSS | inner node and `rst_n` | 1.05 | |
| | nfet | ra | `rst_n` and VSS | 0.42 | |
| | nfet | VSS (off) | `rst_n` and VSS | 0.42 | |

Every device is an lvt device with L = 0.35 um, 34 in the schematic and 47
fingers in the layout. For the inverters and the pass gate the widths are
totals, each finger the total divided by the finger count. Every width,
finger count and column count is a parameter of the generator:
`TF_split_in_wn`, `TF_split_in_wp`, `TF_split_in_nf` and the same for stages
d, e and a, `TF_split_pass_wn`, `TF_split_pass_nn`, `TF_split_pass_wp` and
`TF_split_pass_np` for the pass gate, and `TF_split_c_nr`, `TF_split_c_na`,
`TF_split_c_pr`, `TF_split_c_pa`, `TF_split_c_cols` for c and the same for b
(`r` the device on the reset input, `a` the one on the tied ring input).

## Layout

The cell is 31.38 um by 4.32 um between its rails, in the row geometry given
in inv_stage (section Row geometry). From left to right it holds stages e
and d, drawn as mirror images so that their inputs face the input stage, the
two columns of c, the input stage, the pass gate's nfet and pfet, stage a and
the four columns of b, drawn as mirror images so that their reset inputs face
a. The copies are drawn by the same procedure as the ring's reset stages, and
the tied input's gate pad is joined in met1 to the rail contact beside it.
The input stage has its gate contact above its pfets, so that rb leaves
through the gap on both sides. In the gap the pass gate's rb runs on a track
at 2.31 um and rt on one at 2.01 um. The parallel columns are joined in met2:
c's outputs low over the nfets and on to d's pad, c's inputs in the gap, b's
inputs high over the pfets and b's outputs low over the nfets, so that the
core's drop from the `rst_n` pad in the gap meets neither.

## Figures

From

    make layouts
    signoff run signoff/taffeta.toml --only drc,lvs,pex

| Check | Result |
|---|---|
| Magic full DRC (generator) | 0 errors |
| drc | no violation |
| lvs | 31 devices after parallel merging, and 5 ports, match |
| area (`reset_split.area_um2`) | 155.80 um2 |
| wiring (`reset_split.wiring_fF`) | 34.94 fF |
