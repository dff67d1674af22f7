# inv_drift

`inv_drift` is `inv_stage` with a wider nfet. In `cfpuf_core` it is both
elements of positions 2 and 6 (T_2, B_2, T_6 and B_6), and every other
inverter of the rings is `inv_stage`. The pfet, the length, the ports and the
layout are those of `inv_stage`.

The bistable ring's two boundaries close on each other by the alternating
sum of the rise-minus-fall delays around the ring. Mismatch makes that sum
random, and an evaluation whose sum lies near zero leaves the boundaries
moving for a long time. The wider nfet makes the stage fall faster than it
rises. Positions 2 and 6 then add a systematic part to the sum, and fewer
evaluations are left near a zero sum (design review, D4). The two positions
are four stages apart, and their parts carry the same sign and add. Both
rows take the cell, because T_p and B_p of a position must stay equal for
neither path through a switch block to be favoured at any challenge.

## Ports

| Port | Direction | Pin |
|---|---|---|
| `a` | in | met1 gate pad in the gap between the devices, 0.40 um from the left side |
| `y` | out | met1 drain strap through the gap, 1.04 um from the left side |
| `VDD` | supply | met1 rail along the top edge |
| `VSS` | supply | met1 rail along the bottom edge |

## Devices

| Device | W (um) | L (um) | Fingers |
|---|---|---|---|
| pfet, VDD to y | 0.42 | 0.35 | 1 |
| nfet, y to VSS | 0.44 | 0.35 | 1 |

Both are `sky130_fd_pr__pfet_01v8_lvt` and `sky130_fd_pr__nfet_01v8_lvt`. The
nfet width is given in `cells/inv_drift.spice` and as the default of
`TF_drift_wn` in `layout/inv_drift.tcl`, and the two must be changed
together. The nfet width has a parameter of its own, because `TF_wn` sizes
`inv_stage` and `dummy_end` and must not remove the drift. The pfet, the
length and the finger count follow `TF_wp`, `TF_l` and `TF_nf`, as in
`inv_stage`.

The default is written 0.440, not 0.44. Magic names each device cell by a
hash of its parameter text, and an nfet of 0.44 um at one finger gets the
name of the 0.84 um two-finger nfet of `switch_block` and `reset_split`. The
generators then overwrite each other's device cell in `build/mag`, and the
core's generator stops on Magic DRC errors at T_2, B_2, T_6 and B_6. A new
width must be checked for such a clash, which `tests/layout_params.test`
(case layout-2.1) does.

## Layout

The cell is the column of `inv_stage`, 1.44 um by 4.32 um in the row
geometry given in inv_stage (section Row geometry). The top of the ndiff
stays on the row's line, and the nfet grows by 0.02 um towards the VSS rail.
The drain strap of `y` starts 0.02 um lower. The gate pad, the strap's x
position, the rails, the n-well and the bounding box are those of
`inv_stage`, and the core places the cell wherever it would place
`inv_stage`.

## Figures

From

    make layouts
    signoff run signoff/taffeta.toml --only drc,lvs,pex

| Check | Result |
|---|---|
| Magic full DRC (generator) | 0 errors |
| drc | no violation |
| lvs | 2 devices and 4 ports match |
| area (`inv_drift.area_um2`) | 9.23 um2 |
| wiring (`inv_drift.wiring_fF`) | 1.54 fF |
