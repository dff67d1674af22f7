# cfpuf_core

The coin-flipping PUF core with N = 4: eight positions of a top element T_p
and a bottom element B_p, each followed by the switch block S_p. The loop
through T_1 is the bistable ring (BR, eight elements), the loop through B_1
the ring oscillator (RO, nine elements, because B_1 is two inverters, B_1a
and B_1b). Both elements of position 4 are `reset_nand`, both of position 8
`reset_nor`, and all others `inv_stage`. S_1 to S_7 take c1 to c7, and S_8
takes their parity from `parity7`, so the crossings are even for every
challenge and the elements always form the two loops.

The schematic `cells/cfpuf_core.spice` is written by `cells/write_cfpuf_core.tcl`
(`tclsh cells/write_cfpuf_core.tcl`). Its net names are kept in the layout as
labels, so benches can probe them on the extracted netlist.

| Net | What it is |
|---|---|
| `t1` to `t8`, `b1` to `b8` | the outputs of T_p and B_p (`b1` is B_1b's) |
| `b1a` | the output of B_1a |
| `ti1` to `ti8`, `bi1` to `bi8` | the inputs of T_p and B_p, the outputs of S_(p-1) (`bi1` is B_1a's input) |
| `parity` | c1 xor ... xor c7, the select of S_8 |
| `rst_nor`, `rst_nand` | `reset_split`'s outputs, to the `rst` of T_8 and B_8 and the `rst_n` of T_4 and B_4 |
| `br`, `ro` | the outputs of the two `tap_buffer`s, on T_1 and on B_1b |

## Ports

| Port | Direction | What it is |
|---|---|---|
| `c1` to `c7` | in | challenge bits (c1 on S_1), set while `rst` is asserted |
| `rst` | in | reset, asserted high; transitions of 1 ns or faster |
| `resp` | out | the captured response bit |
| `br_tap`, `ro_tap` | out | buffered taps, 10 fF at most each |
| `VDD`, `VSS` | supply | 1.2 V |

The signal ports are met4 pins on the core's lower edge. `VDD` is labelled
on the switch band's middle rail and `VSS` on its lower rail.

## Operation

While `rst` is high, `reset_nand` holds T_4 and B_4 high and `reset_nor`
holds T_8 and B_8 low, so the BR starts with two boundaries four stages
apart and the RO with one. The BR tap (T_1) is then high and the RO tap
(B_1b) low. After `rst` falls, the RO oscillates and the BR's two boundaries
move until they meet and the BR settles. `capture_dff` is clocked by the
BR tap's rising edges through its `tap_buffer` and takes the RO tap's level
through the other, so `resp` holds the RO's level at the BR's last rising
edge. `rst` clears `capture_dff` through the cell's own clear buffer, so
`reset_split`'s two outputs carry only the four reset stages.

## Floorplan

The positions stand in columns of 12.96 um (nine `dummy_end` widths), in
the order 1, 8, 2, 7, 3, 6, 4, 5 from left to right. Every hop from S_p to
position p + 1 then spans two columns except 4 to 5 and 8 to 1, which span
one and are lengthened to the others' length, so every position drives the
same wire and no wire runs the width of the core. Each column holds T_p in
the top row, S_p in the switch band and B_p in the bottom row.

| Band, bottom to top | Height (um) | Contents |
|---|---|---|
| channel | 5.6 | one met3 track a strip net, met4 lines and the port pins |
| strip | 4.32 | `port_buffer` (ro_tap), `capture_dff`, `port_buffer` (br_tap), `parity7`, `reset_split` |
| bottom row | 4.32 | B elements, turned by 180 degrees, sharing the strip's VDD rail |
| gap | 1.60 | ring tracks |
| switch band | 8.16 | S_1 to S_8, 0.40 um apart, the gaps filled with rails, taps and n-well |
| gap | 1.60 | ring tracks |
| top row | 4.32 | T elements |

The rows are placed by the row arrayer with one `dummy_end` at each end,
directly beside the row's end element, and are filled with `dummy_end`
between the elements, so every element has an element or a dummy on both
sides. The bottom row is the top row turned by 180 degrees, because the
switch block is its own half turned by 180 degrees (in_t 0.64 um right of
its centre, in_b 0.64 um left): each T_p and B_p then reaches its switch
block and is reached from the previous one by wiring of the same shape and
length. The devices of T_p and B_p therefore face opposite ways, as those
of mux t and mux b already do inside the switch block. The kit's models
have no term for the orientation.

The two `tap_buffer`s stand in the ring rows, `tap_br` right of T_1 and
`tap_ro` left of B_1b, each joined to its node by a 0.8 um met1 jog and
placed as each other's image, so that the two inputs of S_1 carry equal
loads including the wire.

### Ring wiring

An element's output runs 0.64 um in met2 to the in_t (in_b) line of its
switch block and straight into it. A switch output rises (falls) in met2 to
a met3 track in the gap beside the band and runs to the next position's
column, where it drops to the element's input. Each half has four tracks,
1.40 um apart (about four times met3's spacing, to keep the coupling
between hops small), and the two tracks of one hop, top and bottom, span
the same x.

### Strip wiring

Each strip net has a met3 track in the channel. Pads drop to it in met2,
and met4 lines rise from it to the rows (`br`, `ro`, `rst_nand` to T_4 and
B_4, `rst_nor` to T_8 and B_8), to each switch block's select bar (c1 to c7,
and `parity` on S_8), or end at the lower edge as a port. `reset_split`
stands near the middle between the two reset columns, and the shorter of
the `rst_nor` and `rst_nand` tracks is lengthened to the other's length.

### Supplies and guard ring

One p+ guard ring with met1 over its tap surrounds everything. Every VSS
rail is joined to the ring's met1 at both sides, and every VDD rail gets an
n-well tie inside the ring at both sides. Two met2 straps, one at each side,
join the VDD rails of the strip, the switch band and the top row.

## Layout check and faults

`make check-layout` checks `cfpuf_core` with `inv_stage`, `reset_nor`,
`reset_nand` and `tap_buffer` as the cells of its matched rows. Two faults
of signoff's faults check plant a layout error in a copy of the project:

| Fault | Patch | What `make check-layout` says |
|---|---|---|
| `no_dummy` | `tests/faults/no_dummy.patch` removes the `dummy_end` at the right end of the top row | the nfet and pfet rows of the top row have no `dummy_end` gate within the pitch at their right end |
| `no_guard_ring` | `tests/faults/no_guard_ring.patch` leaves the guard ring out, keeping its n-well ties | the devices lie outside the substrate tap (guard ring) |

The fill dummies between the elements are not checked.
