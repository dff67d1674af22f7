# cfpuf_core

`cfpuf_core` is the coin-flipping PUF core with N = 4 (taffeta-ring:
architecture, section 2). It has eight positions, each a top element T_p and
a bottom element B_p followed by the switch block S_p. The loop through T_1
is the bistable ring (BR, eight elements), and the loop through B_1 is the
ring oscillator (RO, nine elements, because B_1 is two inverters, B_1a and
B_1b). Both elements of position 4 are `reset_nand`, both of position 8
`reset_nor`, both of positions 2 and 6 `inv_drift`, and all others
`inv_stage`. `inv_drift` is `inv_stage` with a wider nfet, which gives the BR
a drift that is the same on both paths (inv_drift). S_1 to S_7 take c1 to
c7, and S_8 takes their parity from `parity7`, so the crossings are even for
every challenge and the elements always form the two loops.

After reset is released the RO oscillates while the BR's two boundaries move
until they meet and the BR settles. `capture_dff` samples the RO tap at each
rising edge of the BR tap, so the response is the RO's level at the BR's last
rising edge.

The schematic `cells/cfpuf_core.spice` is written by
`cells/write_cfpuf_core.tcl` (`tclsh cells/write_cfpuf_core.tcl`). Its net
names are kept in the layout as labels, so that benches can probe them on the
extracted netlist.

## Ports

| Port | Direction | What it is |
|---|---|---|
| `c1` to `c7` | in | challenge bits (c1 on S_1), set while `rst` is asserted |
| `rst` | in | reset, asserted high, held at least `t_rst_min` (10 ns) with the challenge set, transitions of 1 ns or faster |
| `resp` | out | the captured response bit |
| `br_tap`, `ro_tap` | out | buffered taps, 10 fF at most each |
| `VDD`, `VSS` | supply | 1.2 V |

The signal ports are met4 pins on the core's lower edge. `VDD` is labelled on
the switch band's middle rail and `VSS` on its lower rail. The challenge
ports are named c1 to c7, not c[1:7], because ngspice reads `c[1]` as a
vector index.

## Nets

| Net | What it is |
|---|---|
| `t1` to `t8`, `b1` to `b8` | the outputs of T_p and B_p (`b1` is B_1b's) |
| `b1a` | the output of B_1a |
| `ti1` to `ti8`, `bi1` to `bi8` | the inputs of T_p and B_p, the outputs of S_(p-1) (`bi1` is B_1a's input) |
| `parity` | c1 xor ... xor c7, the select of S_8 |
| `rst_nor`, `rst_nand` | `reset_split`'s outputs, to the `rst` of T_8 and B_8 and the `rst_n` of T_4 and B_4 |
| `br`, `ro` | the outputs of the two `tap_buffer`s, on T_1 and on B_1b |

## Instances

| Instance | Cell | Role |
|---|---|---|
| `xt1` to `xt8`, `xb1a`, `xb1` to `xb8` | `inv_stage`, `inv_drift` (`xt2`, `xb2`, `xt6`, `xb6`), `reset_nand` (`xt4`, `xb4`), `reset_nor` (`xt8`, `xb8`) | ring elements |
| `xs1` to `xs8` | `switch_block` | S_1 to S_8 |
| `xparity` | `parity7` | select of S_8 |
| `xsplit` | `reset_split` | `rst` to `rst_nor` and `rst_nand` |
| `xtap_br`, `xtap_ro` | `tap_buffer` | loads on T_1 and B_1b |
| `xport_br`, `xport_ro` | `port_buffer` | `br` to `br_tap`, `ro` to `ro_tap` |
| `xdff` | `capture_dff` | `d` from `ro`, `clk` from `br`, `clr` from `rst`, `q` to `resp` |

## Operation

While `rst` is high, the `reset_nand` stages hold T_4 and B_4 high and the
`reset_nor` stages hold T_8 and B_8 low, so the BR starts with two boundaries
four stages apart and the RO with one. B_4's input is low in the RO's reset
state, so B_4 stays high after release and first falls when the RO's first
edge arrives (design review, S4-17). The BR tap (T_1) is high and the RO tap
(B_1b) low in reset. After `rst` falls the RO oscillates and the BR's two
boundaries move until they meet. `capture_dff` is clocked by the BR tap's
rising edges through its `tap_buffer` and takes the RO tap's level through
the other. `rst` clears `capture_dff` through the cell's own clear buffer, so
`reset_split`'s two outputs carry only the four reset stages.

## Floorplan

The positions stand in columns of 4.32 um, the width of `switch_block`, in
the order 1, 8, 2, 7, 3, 6, 4, 5 from left to right. Every hop from S_p to
position p + 1 then spans two columns except 4 to 5 and 8 to 1, which span
one, and no wire runs the width of the core (design review, S4-5 and S4-7).
Each column holds T_p in the top row, S_p in the switch band and B_p in the
bottom row. The switch blocks abut, so the band is one row of eight blocks
whose rails join.

| Band, bottom to top | Height (um) | Contents |
|---|---|---|
| channel | 7.25 | nine met3 tracks 0.70 um apart, met4 lines and the port pins |
| strip | 4.32 | `port_buffer` (`ro_tap`), `capture_dff`, `port_buffer` (`br_tap`), `reset_split`, `parity7` |
| bottom row | 4.32 | B elements, turned by 180 degrees, sharing the strip's VDD rail |
| gap | 0.45 | the rows' and the band's VSS rails, joined |
| switch band | 7.86 | S_1 to S_8, abutted |
| gap | 0.45 | as below the band |
| top row | 4.32 | T elements |

The channel runs from the strip's VSS rail to 0.15 um below the port pins,
and the guard ring's inner edge lies 0.48 um below that. The strip, 70.2 um
long, sets the core's width; the ring rows end 35 um from the left edge. The
rows are placed by the row arrayer with one `dummy_end` at each end, directly
beside the row's end element, and are filled with `dummy_end` between the
elements, so every element has an element or a dummy on both sides.

The bottom row is the top row with each column turned by 180 degrees about
its switch block's centre, as the switch block's lower half is its upper half
turned. T_p's output stands over `in_t` (1.755 um into the column) with its
input 0.64 um to the left, and B_p's output stands under `in_b` (2.565 um)
with its input 0.64 um to the right. Each T_p and B_p then reaches its switch
block, and is reached from the previous one, by wiring of the same shape and
length. The devices of T_p and B_p therefore face opposite ways, as those of
mux t and mux b already do inside the switch block. The kit's models have no
term for the orientation, which stays a silicon risk (design review, S4-1).

The two `tap_buffer`s stand in the ring rows, `tap_br` right of T_1 and
`tap_ro` left of B_1b, each joined to its node by a 0.80 um met1 jog and
placed as each other's image. B_1a stands right of B_1b and abuts B_8, in
the place of the fill dummy left of T_1. Its output `b1a` reaches B_1b's
input in met1 and rises there in met2 beside `b1`, as `ti1` drops beside
`t1` to T_1's input, stopping 0.40 um short of the outer hop track so that
it stays clear of `bi1`'s track. A met3 stub on VDD stands beside T_1's
input at the spacing at which `rst_nor`'s stack stands beside B_1a's input.

### Ring wiring

An element's output drops (rises) straight in met2 into `in_t` (`in_b`) of
its switch block. A switch output leaves the block on its turned-aside pin,
rises (falls) in met2 to a met3 track beside the band and runs to the next
position's column, where it rises (falls) to the element's input pad. The
tracks lie 0.45, 1.10 and 1.75 um out from the band's edge, 0.65 um apart,
between the band and the row's gap. The top and bottom tracks of a hop both
span its two end columns and every column between, ending 0.33 um inside the
outer column edges, so they are equally long, pass over the elements,
risers and drops of the same columns, and cross the same met4 lines. The hops take their tracks by the
left-edge rule, and a hop's bottom track lies as far below the band as its
top track lies above it. A riser and its drop add up to the same length on
every track. The 0.45 um gaps keep the outer track clear of the metal where
the reset lines land at the row gap.

### Strip wiring

Each strip net has a met3 track in the channel. Pads drop to it in met2, and
met4 lines rise from it to the rows (`br`, `ro`, `rst_nand` to T_4 and B_4,
`rst_nor` to T_8 and B_8), to each switch block's select bar (c1 to c7, and
`parity` on S_8), or end at the lower edge as a port. The lines that stop at
the switch band's centre run on above it as far as they reach below it, and
the `ro` line runs as far up as `br` comes down, so that the top and bottom
ring tracks cross the same met4 (design review, S4-15). The `br` and `ro`
lines stand in position 1's column, `br` 0.65 um left of its right edge and
`ro` 0.65 um right of its left edge, each joined to its tap's output by a
met3 jog in its row, so that the two jogs are each other's image.

`reset_split` stands beside the ring, between the port buffers and `parity7`,
near the two reset columns, and the shorter of the `rst_nor` and `rst_nand`
tracks is lengthened to the other's length, because the two reset nets must
carry the same wiring (reset_split, and design review, S4-10). Each reset
net reaches its B pin through a met4 line straight from the channel, ending
in the bottom row's gap below the hop tracks, and its T pin through a met4
line at the right edge of the pin's column with a met4 jog in the top row's
gap. No feed then runs over its partner's pins or beside a hop track
(design review, X2).

## Minimum reset time

`t_rst_min` is the time for which `rst` must be held, with the new challenge
set, before a release. It is the latest settling of every ring node and of
`parity7` after `rst` is asserted and a new challenge applied together, on
the extracted core at ss, 125 C and ss, -40 C, plus half again, rounded up to
a whole ns (taffeta-ring: architecture, section 2). From the `reset_settle`
bench (reset_settle bench):

| Point | Latest settling | Node | `t_rst_min` |
|---|---|---|---|
| ss, 125 C | 6.01 ns | `bi4` | 10 ns |
| ss, -40 C | 5.55 ns | `ti4` | 9 ns |

`t_rst_min` is 10 ns, the larger of the two.

The settling of each node is given in the bench's page.

The controller holds `rst` for `t_rst_min` and then until both taps are at
their reset levels.

### Supplies and guard ring

One p+ guard ring with met1 over its tap surrounds everything. Every VSS rail
is joined to the ring's met1 at both sides, and every VDD rail gets an n-well
tie inside the ring at both sides. Two met2 straps, one at each side, join
the VDD rails of the strip, the switch band and the top row (design review,
S4-13).

## Layout check and faults

`make check-layout` checks `cfpuf_core` with `inv_stage`, `inv_drift`,
`reset_nor`, `reset_nand` and `tap_buffer` as the cells of its matched rows.
Every device row of those cells must end in a `dummy_end` device within one
device pitch at both ends, and a closed ring of contacted p+ tap with met1
over it must enclose every device. On the core as built it prints
`check_layout: cfpuf_core: pass (4 rows, 403 gates)`.

Two faults of signoff's faults check plant a layout error in a copy of the
project, rebuild the layouts with `make layouts`, and require
`make check-layout` to catch it. Both are caught by

    signoff run signoff/taffeta.toml --only faults

| Fault | Patch | What `make check-layout` prints |
|---|---|---|
| `no_dummy` | `tests/faults/no_dummy.patch` removes the `dummy_end` at the right end of the top row | for the nfet row and the pfet row of the top row, at the right end gate: `no dummy_end gate within the pitch of 1.440 um (none on that side)` |
| `no_guard_ring` | `tests/faults/no_guard_ring.patch` leaves the guard ring out, keeping its n-well ties | `guard ring: gates from ... lie outside the substrate tap from ...` |

The fill dummies between the elements are not checked (design review, S4-2).

## Figures

From

    make layouts
    signoff run signoff/taffeta.toml --only drc,lvs,pex

| Check | Result |
|---|---|
| Magic full DRC (generator) | 0 errors |
| drc | no violation |
| lvs | 336 devices and 13 ports match (the shorted dummies are dropped) |
| area (`cfpuf_core.area_um2`) | 2807.9 um2 (88.97 um by 31.56 um), against the `core_area` limit of 15,000 um2 |
| wiring (`cfpuf_core.wiring_fF`) | 449.4 fF |

The summed extracted wiring capacitance of each top ring net against its
bottom copy, in fF, from the same run followed by

    build/venv/bin/python benches/net_caps.py build/signoff/taffeta/netlists/cfpuf_core.spice

| Pair | Top | Bottom | Top - bottom |
|---|---|---|---|
| t1/b1 | 3.665 | 3.592 | 0.074 |
| t2/b2 | 3.191 | 3.192 | -0.001 |
| t3/b3 | 3.174 | 3.175 | -0.001 |
| t4/b4 | 3.372 | 3.374 | -0.002 |
| t5/b5 | 3.115 | 3.152 | -0.037 |
| t6/b6 | 3.176 | 3.179 | -0.002 |
| t7/b7 | 3.181 | 3.180 | 0.000 |
| t8/b8 | 3.418 | 3.415 | 0.003 |
| ti1/bi1 | 3.812 | 3.827 | -0.015 |
| ti2/bi2 | 4.721 | 4.705 | 0.016 |
| ti3/bi3 | 5.145 | 5.126 | 0.019 |
| ti4/bi4 | 4.436 | 4.400 | 0.036 |
| ti5/bi5 | 3.701 | 3.693 | 0.008 |
| ti6/bi6 | 4.864 | 4.863 | 0.001 |
| ti7/bi7 | 4.571 | 4.582 | -0.011 |
| ti8/bi8 | 4.528 | 4.498 | 0.031 |

The largest difference is 0.074 fF, on `t1` against `b1`, whose loads
differ by design (the taps, and `b1a` beside `b1` against `ti1` beside
`t1`). Among the other pairs it is 0.037 fF, on `t5` against `b5`. A net's
total is not the whole of its load, because a coupling to a net that moves
with it counts differently from one to a static net. The switch blocks'
skew in place, from the ring wiring, is measured by the core_skew bench:
the `skew` row is met on `switch_block` alone (switch_skew bench) and
missed in the core, by S_8 and S_1 (core_skew bench). The first drawn core,
with 12.96 um columns and 26.56 um hops, carried 2.6 to 3.2 fF on each
element output and 5.5 to 5.9 fF on each switch output (design review, D2).
The release of the reset stages on the schematic and on the extracted core
is given in
reset_skew bench, and the convergence of the schematic core in Convergence
margin (cfpuf_margin bench).
