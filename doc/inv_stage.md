# inv_stage

`inv_stage` is the matched inverter of the two rings. In `cfpuf_core` it is
every ring element except the reset stages of positions 4 and 8 and the
`inv_drift` stages of positions 2 and 6, and B_1 is two of them in series
(B_1a and B_1b), so the bistable ring holds four and the ring oscillator
five (taffeta-ring: architecture, section 2). Its devices are of minimum
size (W 0.42 um at L 0.35 um), because their mismatch is what the PUF reads.
The nfet and pfet are of equal width, as the lvt pfet at L = 0.35 um is about
as strong as the nfet. The same cell drives and loads the switch block in
`switch_skew` and is the reference stage of `stage_balance`.

The cell also fixes the row geometry that every other row cell of the kit
follows (see Row geometry below).

## Ports

| Port | Direction | Pin |
|---|---|---|
| `a` | in | met1 gate pad in the gap between the devices, 0.40 um from the left side |
| `y` | out | met1 drain strap through the gap, 1.04 um from the left side |
| `VDD` | supply | met1 rail along the top edge |
| `VSS` | supply | met1 rail along the bottom edge |

The input pad sits one contact pitch (0.64 um) left of the output, which is
the distance from the switch block's centre to its `in_b` line. The core's
generator stops with an error when the two distances differ, because the ring
wiring assumes them equal.

## Devices

| Device | W (um) | L (um) | Fingers |
|---|---|---|---|
| pfet, VDD to y | 0.42 | 0.35 | 1 |
| nfet, y to VSS | 0.42 | 0.35 | 1 |

Both are `sky130_fd_pr__pfet_01v8_lvt` and `sky130_fd_pr__nfet_01v8_lvt`, as
in every cell of the kit. The generator `layout/inv_stage.tcl` takes the
widths, the length and the finger count from `TF_wn`, `TF_wp`, `TF_l` and
`TF_nf`.

## Layout

The cell is one column, 1.44 um by 4.32 um, with the nfet over the VSS rail,
the pfet under the VDD rail, the gate pad between them and the drains
strapped in met1 through the gap. Sources run in met1 into the rails. Only li
and met1 are used.

### Row geometry

Every cell that stands in a stage row (`inv_stage`, `inv_drift`,
`dummy_end`, `reset_nor`, `reset_nand`, `tap_buffer`, `port_buffer`,
`parity7`, `capture_dff` and `reset_split`) keeps the same vertical plan, so that the cells abut in any
order, flipped or mirrored, with one n-well edge and the rail contacts in the
same places:

| Item | Value |
|---|---|
| rail to rail | 4.32 um |
| supply rails | met1, 0.48 um wide, over a 0.34 um tap stripe (p+ under VSS, n+ under VDD) |
| top of every ndiff | 1.80 um above the VSS rail's centre, so nfets up to 1.30 um wide fit |
| bottom of every pdiff | 2.50 um, so pfets up to 1.38 um wide fit |
| gate-pad row | 2.16 um |
| n-well edge | 2.19 um, 0.21 um past both cell sides |
| cell widths and rail contacts | on a 0.36 um grid, contacts at the middle of each step |
| minimum column width | 1.44 um for one finger at L = 0.35 um |

Wide devices grow towards the rails. The reset stages set the height. With
the n-well edge at one height in every cell, the 1.30 um nfet of `reset_nand`
and the 1.35 um pfet of `reset_nor` need 4.32 um between the rails. Cells
whose n-wells started at different heights, or whose rail contacts were off
the common grid, broke the n-well spacing and the contact rules where they
abutted (design review, R3).

## Figures

From

    make layouts
    signoff run signoff/taffeta.toml --only drc,lvs,pex

| Check | Result |
|---|---|
| Magic full DRC (generator) | 0 errors |
| drc (KLayout deck and Magic) | no violation |
| lvs | 2 devices and 4 ports match |
| area (`inv_stage.area_um2`) | 9.23 um2 |
| wiring (`inv_stage.wiring_fF`) | 1.54 fF |

The area is signoff's bounding box of every layer, so it includes the n-well
overhang and the half rails. The stage delays in the core's load are given in
stage_balance bench, section Figures.
