# reset_nor

`reset_nor` is a ring stage that can be forced low. It is a two-input NOR of
the ring input `a` and the reset input `rst`. While `rst` is high the output
is held at 0, and with `rst` low the cell inverts `a` like `inv_stage`. Both
elements of position 8 of `cfpuf_core` (T_8 and B_8) are `reset_nor`, and
their `rst` is the net `rst_nor` from `reset_split`. Together with the
`reset_nand` stages of position 4 they give the bistable ring two boundaries
four stages apart at release, and the ring oscillator one (taffeta-ring:
architecture, section 2).

With `rst` low the stage must switch like `inv_stage`, because a stage whose
rise and fall delays differ from the inverter's stretches or shrinks every
pulse that passes it, the same way in every instance. The series pfet next to
VDD is the reset device and is made as wide as the row allows, while the pfet
driven by `a` stays close to the inverter's size. A wide reset device with
small ring-input devices keeps the stage's delays closer to the inverter's
across the corners, whereas a stage balanced at one corner alone was far off
at the others (design review, R1). The balance by point is given in the
stage_balance bench, section Figures.

## Ports

| Port | Direction | Pin |
|---|---|---|
| `a` | in | met1 gate pad in the gap, left of the a column's gate (0.40 um from the left side) |
| `rst` | in | met1 gate pad in the gap, right of the r column's gate (0.40 um from the right side) |
| `y` | out | met1 strap through the gap, 1.04 um from the left side |
| `VDD`, `VSS` | supply | met1 rails, as in `inv_stage` |

## Devices

| Device | Gate | Between | W (um) | L (um) |
|---|---|---|---|---|
| pfet r | `rst` | VDD and the inner node | 1.35 | 0.35 |
| pfet a | `a` | the inner node and y | 0.68 | 0.35 |
| nfet a | `a` | y and VSS | 0.56 | 0.35 |
| nfet r | `rst` | y and VSS | 0.42 | 0.35 |

Every device has one finger. The generator `layout/reset_nor.tcl` takes the
widths from `TF_nor_wpr`, `TF_nor_wpa`, `TF_nor_wnr` and `TF_nor_wna`, and
the length from `TF_l`, so the series devices can be sized again with
`reset_split`.

## Layout

The cell is 2.88 um by 4.32 um, two single-finger columns of the row geometry
given in inv_stage (section Row geometry). Column a holds the devices driven
by `a`, column r the reset devices. The gates stand 0.72 um from each side
and 1.44 um apart, as two abutted `inv_stage` cells would, and both input
pads lie between a gate and the cell's side, so that a `dummy_end` beside the
cell is one pitch from its outer gate (design review, R4). The output runs
straight through the gap, and the inner node of the series pfets is joined
over the pfets, outside the devices. `reset_nor` and `reset_nand` share one
drawing procedure (`tf::reset_cell` in `layout/lib/stage.tcl`).

## Figures

From

    make layouts
    signoff run signoff/taffeta.toml --only drc,lvs,pex

| Check | Result |
|---|---|
| Magic full DRC (generator) | 0 errors |
| drc | no violation |
| lvs | 4 devices and 5 ports match |
| area (`reset_nor.area_um2`) | 16.38 um2 |
| wiring (`reset_nor.wiring_fF`) | 3.24 fF |
