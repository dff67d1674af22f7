# port_buffer

`port_buffer` is the non-inverting buffer from a `tap_buffer` to the
`br_tap` or `ro_tap` port of `cfpuf_core`. It is sized for the stated
maximum port load of 10 fF (a convergence detector placed beside the core),
and it keeps the user's load off the ring and off the flip-flop's clock, so
that a load up to that changes no captured bit (taffeta-ring: architecture,
section 2). The pfets are about twice as wide as the nfets, because the wide
lvt pfet is the weaker device at ss, 125 C, where the rising output sets the
size.

## Ports

| Port | Direction | Pin |
|---|---|---|
| `a` | in | met1 gate pad of the first inverter, in the gap |
| `y` | out | met1 output drain strap, labelled over the pfets |
| `VDD`, `VSS` | supply | met1 rails, as in `inv_stage` |

## Devices

| Device | Fingers | W a finger (um) | L (um) |
|---|---|---|---|
| first inverter, nfet | 2 | 1.0 | 0.35 |
| first inverter, pfet | 2 | 1.38 | 0.35 |
| output inverter, nfet | 4 | 0.7 | 0.35 |
| output inverter, pfet | 4 | 1.38 | 0.35 |

The schematic lists one device a finger, 12 in all. The generator
parameters are `TF_port_wn1`, `TF_port_wp1`, `TF_port_nf1`, `TF_port_wn2`,
`TF_port_wp2`, `TF_port_nf2` and `TF_l`, with widths per finger.

## Layout

The cell is two inverter columns of the row geometry given in inv_stage
(section Row geometry), 5.76 um by 4.32 um, drawn by the same procedure as
`tap_buffer`. The `y` label covers the part of the output strap over the
pfets, because a via1 at the centre of the whole strap comes too close to the
join of the output drains in the gap. In the core the two port buffers stand
in the strip below the bottom row, `port_ro` first from the left and
`port_br` right of `capture_dff`.

## Figures

From `make layouts` followed by
`signoff run signoff/taffeta.toml --only drc,lvs,pex`:

| Check | Result |
|---|---|
| Magic full DRC (generator) | 0 errors |
| drc | no violation |
| lvs | 12 devices and 4 ports match |
| area (`port_buffer.area_um2`) | 30.68 um2 |
| wiring (`port_buffer.wiring_fF`) | 6.81 fF |

The delay and transition into 10 fF at the specification's three corners
are given in port_buffer_load bench, section Figures.
