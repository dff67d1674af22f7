# reset_nand

`reset_nand` is the dual of `reset_nor`, a two-input NAND of the ring input
`a` and the reset input `rst_n`, whose output is held at 1 while `rst_n` is
low and which inverts `a` like `inv_stage` while `rst_n` is high. Both
elements of position 4 of `cfpuf_core` (T_4 and B_4) are `reset_nand`, and
their `rst_n` is the net `rst_nand` from `reset_split` (taffeta-ring:
architecture, section 2).

In the ring oscillator's reset state the input of B_4 is already low (it is
the output of the NOR stage four inversions back), so B_4's output is high of
itself and first falls when the oscillator's first edge arrives after
release. Only T_4 leaves its reset level at release (design review, S4-17).

The series nfet next to VSS is the reset device and is made as wide as the
row allows, for the same reason as in `reset_nor` (design review, R1). The
balance against `inv_stage` by point is given in stage_balance bench, section
Figures.

## Ports

| Port | Direction | Pin |
|---|---|---|
| `a` | in | met1 gate pad in the gap, left of the a column's gate (0.40 um from the left side) |
| `rst_n` | in | met1 gate pad in the gap, right of the r column's gate (0.40 um from the right side) |
| `y` | out | met1 strap through the gap, 1.04 um from the left side |
| `VDD`, `VSS` | supply | met1 rails, as in `inv_stage` |

## Devices

| Device | Gate | Between | W (um) | L (um) |
|---|---|---|---|---|
| nfet r | `rst_n` | VSS and the inner node | 1.30 | 0.35 |
| nfet a | `a` | the inner node and y | 0.60 | 0.35 |
| pfet a | `a` | VDD and y | 0.46 | 0.35 |
| pfet r | `rst_n` | VDD and y | 0.42 | 0.35 |

Every device has one finger. The generator parameters are `TF_nand_wnr`,
`TF_nand_wna`, `TF_nand_wpr`, `TF_nand_wpa` and `TF_l`.

## Layout

The layout is that of `reset_nor` with the devices' roles exchanged, 2.88 um
by 4.32 um with columns a and r, the gates 0.72 um from the sides and 1.44 um
apart, the output straight through the gap. The inner node of the series
nfets is joined under the nfets.

## Figures

From

    make layouts
    signoff run signoff/taffeta.toml --only drc,lvs,pex

| Check | Result |
|---|---|
| Magic full DRC (generator) | 0 errors |
| drc | no violation |
| lvs | 4 devices and 5 ports match |
| area (`reset_nand.area_um2`) | 16.38 um2 |
| wiring (`reset_nand.wiring_fF`) | 3.21 fF |
