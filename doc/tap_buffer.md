# tap_buffer

`tap_buffer` is the non-inverting buffer on each of the two tapped ring nodes
of `cfpuf_core`, the BR tap (T_1's output, high during reset) and the RO tap
(B_1b's output, low during reset). Its output drives `capture_dff` and a
`port_buffer`, never a port. Its first inverter is the size of `inv_stage`,
so the tapped node carries the input of one more stage and nothing else. Both
tapped nodes are at position 1, so the two inputs of every switch block carry
equal loads, and no other ring node carries a load (taffeta-ring:
architecture, section 2, and design review, C5).

## Ports

| Port | Direction | Pin |
|---|---|---|
| `a` | in | met1 gate pad of the first inverter, in the gap |
| `y` | out | met1 drain strap of the second inverter, labelled over the pfets |
| `VDD`, `VSS` | supply | met1 rails, as in `inv_stage` |

The `y` label covers only the part of the strap over the pfets, so that a
via1 at the label's centre keeps clear of the drain join in the gap.

## Devices

| Device | W (um) | L (um) | Fingers |
|---|---|---|---|
| first inverter, nfet | 0.42 | 0.35 | 1 |
| first inverter, pfet | 0.42 | 0.35 | 1 |
| second inverter, nfet | 1.0 | 0.35 | 1 |
| second inverter, pfet | 1.2 | 0.35 | 1 |

The generator parameters are `TF_tap_wn1`, `TF_tap_wp1`, `TF_tap_wn2`,
`TF_tap_wp2` and `TF_l`.

## Layout

The cell is two inverter columns of the row geometry given in inv_stage
(section Row geometry), 2.88 um by 4.32 um, drawn by the buffer procedure
that `port_buffer` shares (`tf::buffer_cell` in `layout/lib/stage.tcl`). It
stands in a ring row, so its width is a whole multiple of the `dummy_end`
width (1.44 um). In the core `tap_br` stands right of T_1 in the top row and
`tap_ro` left of B_1b in the bottom row, each joined to its node by a 0.80 um
met1 jog and placed as the other's image, so the two inputs of S_1 carry
equal loads including the wire. It is one of the matched cells of the core's
layout check.

## Figures

From

    make layouts
    signoff run signoff/taffeta.toml --only drc,lvs,pex

| Check | Result |
|---|---|
| Magic full DRC (generator) | 0 errors |
| drc | no violation |
| lvs | 4 devices and 4 ports match |
| area (`tap_buffer.area_um2`) | 16.38 um2 |
| wiring (`tap_buffer.wiring_fF`) | 3.15 fF |

The buffer's drive, with a `port_buffer` and a clock input as its load, is
part of port_buffer_load bench, section Figures.
