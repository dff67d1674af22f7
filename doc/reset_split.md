# reset_split

`reset_split` takes the core's reset port and drives the `rst` input of the
two NOR reset stages (T_8 and B_8, net `rst_nor`) and the `rst_n` input of
the two NAND reset stages (T_4 and B_4, net `rst_nand`). The BR's starting
spacing is set by when those stages leave their reset levels after `rst`
falls, so the splitter is sized on the outputs of the reset stages, not on
its own outputs (taffeta-ring: architecture, section 2, and design review,
C1).

Both paths start from one common input inverter, so the edge rate of `rst`
moves them alike (design review, C3). The NOR path is three more inverters
(c, d and e). The NAND path is an always-on pass gate followed by two
inverters (a and b), so both paths end in an inverter of their own and drive
their wiring alike. The pass gate is there because the two reset stages do
not leave reset together. The NAND stage's output falls through two series
nfets and the NOR stage's rises through two series pfets, and the NAND stage
leaves reset sooner, most of all at ss and cold. The pass gate's delay moves
less with temperature than an inverter's, which offsets that difference.

The sizes were chosen on the schematic core with the `reset_skew` bench, to
make the spread of the three reset-stage outputs that leave their reset level
at release (`start_skew_ps`) as small as possible at the nine points with
both `rst` falls, and with equal wiring added to both output nets. On the
extracted core the same sizes let T_4 leave reset well ahead of T_8 and B_8,
so the splitter is to be sized again there. The RO's NAND stage B_4 does not
leave reset at release, so the project's row `reset_release_skew` over all
four outputs cannot be met by any splitter (design review, S4-17). The
figures of both netlists are in reset_skew bench.

The two nets `rst_nor` and `rst_nand` must carry the same wiring to well
under 1 fF. Equal wiring on both nets delays both kinds of reset stage alike,
but wiring on one net alone delays one kind only, which is the very skew that
the splitter is sized to remove. The core places the splitter near the middle
between the two reset columns and lengthens the shorter of the two channel
tracks to the other's length (cfpuf_core, section Strip wiring).

## Ports

| Port | Direction | Pin |
|---|---|---|
| `rst_in` | in | met1 gate pad over the input stage's pfets |
| `rst` | out | met1 pad on stage e's drains, in the gap, following `rst_in` |
| `rst_n` | out | met1 pad on stage b's drains, in the gap, the inverse of `rst_in` |
| `VDD`, `VSS` | supply | met1 rails, as in `inv_stage` |

## Devices

| Stage | Device | Gate | Between | W (um) | Fingers |
|---|---|---|---|---|---|
| input | pfet | `rst_in` | VDD and rb | 3.36 | 4 |
| | nfet | `rst_in` | rb and VSS | 1.72 | 4 |
| c | pfet | rb | VDD and rc | 1.68 | 2 |
| | nfet | rb | rc and VSS | 2.14 | 2 |
| d | pfet | rc | VDD and rd | 2.22 | 2 |
| | nfet | rc | rd and VSS | 1.68 | 2 |
| e | pfet | rd | VDD and `rst` | 1.68 | 2 |
| | nfet | rd | `rst` and VSS | 1.88 | 2 |
| pass gate | pfet | VSS | rb and rt | 1.24 | 1 |
| | nfet | VDD | rb and rt | 2.26 | 2 |
| a | pfet | rt | VDD and ra | 1.68 | 2 |
| | nfet | rt | ra and VSS | 2.12 | 2 |
| b | pfet | ra | VDD and `rst_n` | 4.40 | 4 |
| | nfet | ra | `rst_n` and VSS | 1.68 | 4 |

Every device is an lvt device with L = 0.35 um, 14 in the schematic and 35
fingers in the layout. The widths are the totals, and each finger is the
total divided by the finger count. Every width a finger and every finger
count is a parameter of the generator (`TF_split_in_wn`, `TF_split_in_wp`,
`TF_split_in_nf` and the same for stages c, d, e, a and b, and
`TF_split_pass_wn`, `TF_split_pass_nn`, `TF_split_pass_wp`,
`TF_split_pass_np` for the pass gate).

## Layout

The cell is 19.44 um by 4.32 um, in the row geometry given in inv_stage
(section Row geometry). From left to right it holds stages e, d and c, drawn
as mirror images so that their inputs face the input stage, then the input
stage, the pass gate's nfet and pfet, and stages a and b. The input stage has
its gate contact above its pfets, so that rb leaves through the gap on both
sides. Each pass-gate device stands in a column of its own, with its gate
taken through poly to a contact near the far rail and into that rail in li.
In the gap the pass gate's rb runs on a track at 2.31 um and rt on one at
2.01 um. The cell uses li and met1 only.

## Figures

From

    make layouts
    signoff run signoff/taffeta.toml --only drc,lvs,pex

| Check | Result |
|---|---|
| Magic full DRC (generator) | 0 errors |
| drc | no violation |
| lvs | 14 devices and 5 ports match |
| area (`reset_split.area_um2`) | 98.60 um2 |
| wiring (`reset_split.wiring_fF`) | 20.16 fF |
