# switch_block

`switch_block` joins two ring positions. It is a pair of 2-to-1 multiplexers
built from transmission gates. With `sel` low each path goes straight (`in_t`
to `out_t`, `in_b` to `out_b`), and with `sel` high the paths cross. In
`cfpuf_core` the switch block S_p follows position p, S_1 to S_7 take the
challenge bits c1 to c7, and S_8 takes their parity from `parity7`, so the
crossings are even for every challenge (taffeta-ring: architecture, section
2). The same cell will serve the arbiter PUF's stages (taffeta-ring:
architecture, section 3).

Each multiplexer has its own select buffer, two inverters from `sel` to its
own `sel_b` and `sel_t`. The gate drive therefore does not depend on the
driver of `sel`, and the upper multiplexer (mux t) can be drawn as the exact
180-degree image of the lower one (mux b). The `skew` row (2 ps at most,
without mismatch) holds the difference between the two paths, and the
`switch_skew` bench measures it.

## Ports

| Port | Direction | Pin |
|---|---|---|
| `in_t` | in | met2, 1.755 um from the left edge at the top edge, where the element above meets it |
| `in_b` | in | met2, 2.565 um from the left edge at the bottom edge |
| `sel` | in | met3 bar over the middle VDD rail, low for straight and high for crossed |
| `out_t` | out | met2, 0.615 um from the left edge at the top edge |
| `out_b` | out | met2, 3.705 um from the left edge at the bottom edge |
| `VDD` | supply | met1 rail across the middle |
| `VSS` | supply | met1 rails along the bottom and top edges |

## Devices

| Device | Gate | Drain and source | W (um) | L (um) |
|---|---|---|---|---|
| select buffer, first inverter, pfet and nfet | `sel` | `tsel_b` and the rails | 0.84 | 0.35 |
| select buffer, second inverter, pfet and nfet | `tsel_b` | `tsel_t` and the rails | 0.84 | 0.35 |
| straight nfet, mux t | `tsel_b` | `in_t` and `out_t` | 0.42 | 0.35 |
| straight pfet, mux t | `tsel_t` | `in_t` and `out_t` | 0.42 | 0.35 |
| crossed nfet, mux t | `tsel_t` | `in_b` and `out_t` | 0.42 | 0.35 |
| crossed pfet, mux t | `tsel_b` | `in_b` and `out_t` | 0.42 | 0.35 |

Mux b is the same with `in_t` and `in_b` exchanged and its own buffer
(`bsel_b`, `bsel_t`), which makes 16 devices. The generator parameters are
`TF_sw_wn` and `TF_sw_wp` for the pass devices, `TF_sw_wsel` for the buffers
and `TF_sw_l`.

## Layout

The cell is 4.32 um by 7.86 um, three `dummy_end` widths, so that the switch
blocks of `cfpuf_core` abut and the ring elements above and below them set
the column pitch. Mux b fills the lower half, from the VSS rail at the bottom
to the shared VDD rail in the middle, and mux t is mux b turned by 180
degrees about the block's centre. Each half is one select buffer pair and one
pass pair side by side, each drawn as a two-finger nfet and a two-finger
pfet. The buffer pair shares its source contacts (`sel_t`, rails, `sel_b`
from left to right), and its two drains are joined in met2 so that both gate
pads fit in the gap between the devices. The pass pair stands on the
contacts `in_b`, the output and `in_t`, with the straight path on the left
finger and the crossed path on the right. Its gate pads sit between each
device and its rail and reach the buffer's drains through one met2 spine for
`sel_t` and the `sel_b` drain line. `sel` enters at the buffer's first gate
and runs in met3 up to a bar over the VDD rail, which joins the two halves.

Because the halves are turned about the centre, the two pass pairs stand
diagonally: mux b's at the right of the lower half and mux t's at the left of
the upper half. `in_t` and `in_b` each run from the upper pair to the lower
one with a jog 0.15 um off the middle, one above it and one below. `in_t`
continues to the top edge, under the element that drives it, and `in_b` to
the bottom edge. `out_t` turns 0.50 um aside near the top edge and `out_b`
near the bottom edge, so that the core's hop wiring keeps clear of the
element inputs above and below. Met2 straps at both side edges join the two
VSS rails. Their vias stay inside the cell, and their met2 reaches the edge,
so that abutted blocks merge their straps without overlapping contacts.

The half height follows from the devices and the jogs (3.93 um for the
default sizes). The generator stops with an error when a select buffer does
not fit above the VSS rail or when the pass and buffer diffusions come closer
than 0.27 um.

`in_t` and `in_b` must carry the same wiring, and so must `out_t` and
`out_b`. An earlier drawing in which `in_b` crossed more of the select wiring
than `in_t` missed the `skew` row at ss, -40 C, so the upper half is kept the
exact image of the lower and the straps at both edges are drawn alike.

## Figures

From

    make layouts
    signoff run signoff/taffeta.toml --only drc,lvs,pex

| Check | Result |
|---|---|
| Magic full DRC (generator) | 0 errors |
| drc | no violation |
| lvs | 16 devices and 7 ports match |
| area (`switch_block.area_um2`) | 39.546 um2 |
| wiring (`switch_block.wiring_fF`) | 16.50 fF |

The skew by point, and the check that the bench sees a skew, are in
switch_skew bench, sections Figures and Sense of the bench.
