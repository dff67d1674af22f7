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
| `in_t` | in | met2 line 0.64 um right of the block's centre, through both halves |
| `in_b` | in | met2 line 0.64 um left of the centre, through both halves |
| `sel` | in | met3 bar over the middle VDD rail, low for straight and high for crossed |
| `out_t` | out | met1 strap in the upper half, on the centre line |
| `out_b` | out | met1 strap in the lower half, on the centre line |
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

The cell is 12.56 um by 8.16 um. Mux b fills the lower half, from the VSS
rail at the bottom to the shared VDD rail in the middle, and mux t is mux b
turned by 180 degrees about the block's centre. In each half the two pass
nfets are one two-finger device and the two pass pfets another, over the
contacts `in_b`, the output and `in_t`. The left finger is the straight path
of mux b and the right one its crossed path. The gate pads sit between each
device and its rail, and the select lines reach two met2 spines beside the
half's select buffer, whose pfets are level with the pass pfets so that one
n-well edge serves the half. The two buffers join through a met3 bar over the
VDD rail, which `in_t` and `in_b` cross alike. Met2 straps at both sides join
the two VSS rails.

The half height follows from the devices and is rounded up to a 0.34 um grid
(4.08 um for the default sizes). The generator stops with an error when a
select buffer does not fit under its pfet.

`in_t` and `in_b` must carry the same wiring. An earlier drawing in which
`in_b` crossed more of the select wiring than `in_t` missed the `skew` row at
ss, -40 C, so the upper half is kept the exact image of the lower and neither
input line is routed past anything that the other does not pass.

## Figures

From

    make layouts
    signoff run signoff/taffeta.toml --only drc,lvs,pex

| Check | Result |
|---|---|
| Magic full DRC (generator) | 0 errors |
| drc | no violation |
| lvs | 16 devices and 7 ports match |
| area (`switch_block.area_um2`) | 113.05 um2 |
| wiring (`switch_block.wiring_fF`) | 22.11 fF |

The skew by point, and the check that the bench sees a skew, are in
switch_skew bench, sections Figures and Sense of the bench.
