# Support cells of the core

These cells sit beside the rings of `cfpuf_core` and in the strip below
them. Each is a row cell of the stage row geometry described in
`doc/stage_balance.md`: 4.32 um between the rails, every ndiff topped at
1.80 um, the n-well edge at 2.19 um and the width a multiple of 0.36 um, so
that it abuts `inv_stage`, `dummy_end` and the other row cells in either
mirror. Every signal pin is a met1 pad that takes a via1 at its centre. The
cells use met1 and li only.

All figures below come from signoff's drc, lvs and pex of the cells built by
their generators in `layout/`. The area is signoff's `area_um2`, the bounding
box of every layer, which includes the n-well overhang and the half rails.

| Cell | Width (um) | Devices | Area (um2) |
|---|---|---|---|
| `tap_buffer` | 2.88 | 4 | 16.38 |
| `port_buffer` | 5.76 | 12 | 30.68 |
| `parity7` | 26.64 | 72 | 134.35 |
| `capture_dff` | 12.60 | 28 | 64.64 |

## tap_buffer

A non-inverting buffer on each of the two tapped ring nodes (T_1's output
and B_1's second inverter's output). Its first inverter is the size of
`inv_stage`, so the tapped node carries the input of one more stage and
nothing else. The cell is placed in a ring row beside `dummy_end`, so its
width is a whole multiple of 1.44 um.

| Port | Direction | Pad |
|---|---|---|
| `a` | in | gate pad of the first inverter |
| `y` | out | drain strap of the second inverter, labelled over the pfets |
| `VDD`, `VSS` | supply | rails |

| Device | W (um) | L (um) |
|---|---|---|
| first inverter, nfet and pfet | 0.42 | 0.35 |
| second inverter, nfet | 1.0 | 0.35 |
| second inverter, pfet | 1.2 | 0.35 |

The generator parameters are `TF_tap_wn1`, `TF_tap_wp1`, `TF_tap_wn2` and
`TF_tap_wp2`.

## port_buffer

A non-inverting buffer from a `tap_buffer` to the `br_tap` or `ro_tap` port,
for the stated maximum port load of 10 fF. The first inverter has two
fingers and the output inverter four. The pfets are about twice the nfets
because the wide lvt pfet is the weaker device at ss, 125 C, where the rising
output sets the size.

| Port | Direction | Pad |
|---|---|---|
| `a` | in | gate pad of the first inverter |
| `y` | out | output drain strap, labelled over the pfets |
| `VDD`, `VSS` | supply | rails |

| Device | Fingers | W a finger (um) | L (um) |
|---|---|---|---|
| first inverter, nfet | 2 | 1.0 | 0.35 |
| first inverter, pfet | 2 | 1.38 | 0.35 |
| output inverter, nfet | 4 | 0.7 | 0.35 |
| output inverter, pfet | 4 | 1.38 | 0.35 |

The generator parameters are `TF_port_wn1`, `TF_port_wp1`, `TF_port_nf1`,
`TF_port_wn2`, `TF_port_wp2` and `TF_port_nf2`. The y pin is labelled on the
part of the strap over the pfets, because a via1 at the centre of the whole
strap comes too close to the join of the output drains in the gap.

### Drive into 10 fF

`benches/port_buffer_load.sp` drives a ring node from two `inv_stage`
shapers, loads it with the next stage and a `tap_buffer`, and loads the
`tap_buffer` with one `inv_stage` (the flip-flop's clock input) and the
`port_buffer`. The port carries 10 fF. The delay is taken from the
`port_buffer` input's 50 % crossing to the port's, and the transition from
10 % to 90 % of VDD. `signoff/port_buffer_load.toml` runs the bench at the
specification's three corners:

    signoff sim signoff/port_buffer_load.toml port_buffer_load --at load_ff=10,13
    signoff sim signoff/port_buffer_load.toml port_buffer_load --schematic

The first command reads the layouts from `build/mag` (`-D mag=DIR` names
another folder); these figures were run on the generators of this change.

| Corner | Netlist | Delay, rise (ps) | Delay, fall (ps) | Transition, rise (ps) | Transition, fall (ps) |
|---|---|---|---|---|---|
| tt, 27 C | extracted | 269 | 291 | 103 | 84 |
| ss, 125 C | extracted | 342 | 370 | 140 | 122 |
| ff, -40 C | extracted | 212 | 226 | 78 | 61 |
| tt, 27 C | schematic | 227 | 248 | 86 | 69 |
| ss, 125 C | schematic | 289 | 316 | 117 | 100 |
| ff, -40 C | schematic | 180 | 194 | 66 | 50 |

The slowest edge is the rising output at ss, 125 C, at 140 ps after
extraction against the 150 ps aimed for. With 13 fF on the port it is
154 ps, so every fF of wiring between the cell and the port adds about
4.6 ps. The first cut of the two buffers (`tap_buffer` output inverter
0.84/0.84 um, `port_buffer` 0.42/0.42 um then 1.26/1.26 um) gave a rising
transition of 296 ps on the schematic at ss, 125 C. Five output fingers,
three input fingers and a `tap_buffer` output inverter of 1.2/1.38 um were
also tried through the generator parameters, alone and together. They left
the extracted rising transition between 136 and 141 ps at ss, 125 C, so the
sizes above were kept.

## parity7

The XOR of the seven challenge bits, which drives the select of switch
block 8. Six two-input XOR gates (`parity7_xor2`, inside the schematic's
file) form the tree ((c1 ^ c2) ^ (c3 ^ c4)) ^ ((c5 ^ c6) ^ c7). Each gate
has twelve devices, all 0.42 um wide and 0.35 um long: inverters make a
inverted (an), a again (ap) and b inverted (bn), a transmission-gate pair
selects an while b is low and ap while b is high, and an output inverter
restores the level. No node passes through two transmission gates in a
row.

| Port | Direction | Pad |
|---|---|---|
| `c1` to `c7` | in | met1 pads under the nfets |
| `p` | out | output drain strap of the last gate |
| `VDD`, `VSS` | supply | rails |

Each gate is drawn as one six-finger nfet over one six-finger pfet, with its
contacts in the order y, rail, an, x, ap, rail, bn. The two transmission-gate
fingers take bn and b on the nfet but b and bn on the pfet, so those gates
are split: the nfet halves are contacted under the nfets and the pfet halves
over the pfets. The b net reaches both halves through poly loops around the
ends of the fingers. Between the devices, the gap keeps one li row for an.
Under the nfets and over the pfets there are three li rows each. A poly
contact keeps 0.19 um from ndiff and 0.235 um from pdiff and the p+ tap, so
the lowest and the highest row carry li only. The nets between the gates use
the gap row at the strip ends and the lowest and highest rows. The gates are
placed left to right in the order x1, x4, x2, x6, x5, x3, with x1 mirrored,
and 0.27 um of field separates their diffusions. The generator parameters are
`TF_l`, `TF_parity_wn` and `TF_parity_wp`, and the generator stops with an
error when a width leaves no room for its rows.

The truth table is checked by `tests/parity7.test`, which runs
`tests/cases/parity7_truth.sp` on the schematic at tt, 27 C. The seven
inputs count through all 128 values in 2 ns slots, and p is read at 90 % of
each slot and counted wrong when it is more than 10 % of VDD away from the
parity of the slot number. The schematic gives 0 wrong outputs. A copy with
c7 left out of the tree (`tests/cases/parity7_no_c7.spice`, a deliberate
test bug) gives 64, and a missing netlist stops the test with an error that
names it.

## capture_dff

A static master-slave flip-flop with transmission gates, clocked by the
rising edge of `clk`, with an asynchronous clear. In the core `clk` is the
BR tap through `tap_buffer`, `d` the RO tap through the other, and `clr` the
core's `rst` port, buffered inside the cell. All 28 devices are 0.42/0.35 um.

| Port | Direction | Pad |
|---|---|---|
| `d` | in | gap band |
| `clk` | in | gap band |
| `clr` | in | upper track; high clears `q` to 0 at once and holds it |
| `q` | out | gap band |
| `VDD`, `VSS` | supply | rails |

Two inverters make the internal clock phases and one makes the clear's
inverse. The master (open while `clk` is low) stores through a NAND with
the clear's inverse, and the slave takes the master's inverter output,
not the NAND's, because in the first cut the slave's held value drove back
into the NAND's weak stack while the two clock phases overlapped, and a 1
needed 122 ps of setup at ss, 125 C after extraction. The slave stores
through a NAND with the clear's inverse and `q` is its inverse. One met2
wire carries the clear's inverse between the two NANDs.

The table gives the figures with `d` and `clk` each through a `tap_buffer`
that also drives a `port_buffer` into 10 fF, 100 ps edges at the buffers'
inputs, and 10 fF on `q`. Setup is the least time from `d` to `clk` (0.6 V
crossings at the pins) that still gives the right `q` 4 ns after the edge,
found by 12 bisection steps, and setup and hold meet at one point. The
minimum clock high time is the shortest `clk` pulse that still captures.
The runs were characterisation scripts under `build/`, not committed
benches.

| Point | Netlist | clk to q, rise / fall (ps) | Setup, capture 1 / 0 (ps) | Minimum clk high (ps) |
|---|---|---|---|---|
| tt, 27 C | schematic | 889 / 796 | -18 / 20 | 301 |
| ss, 125 C | schematic | 1373 / 1227 | -17 / 28 | 469 |
| ff, -40 C | schematic | 627 / 568 | -12 / 11 | 220 |
| tt, 27 C | extracted | 1212 / 1139 | -30 / 41 | 437 |
| ss, 125 C | extracted | 1897 / 1749 | -25 / 69 | 704 |
| ff, -40 C | extracted | 839 / 798 | -21 / 23 | 308 |

Note that a BR pulse shorter than the minimum clock high time (704 ps at
ss, 125 C, about two stage delays) is not captured, so a last BR pulse that
narrow leaves `resp` at the level of the BR's previous rising edge. Which
bits this touches is for the response law of step 7 to show.

`tests/capture_dff.test` runs `tests/cases/capture_dff_seq.sp` on the
schematic at tt, 27 C: captures of 1 and 0, holds with the clock low and
high, a clear with the clock low, a clear held through a clock edge and a
capture after release. A copy with the slave's gate on the wrong clock
phase (`tests/cases/capture_dff_slave_phase.spice`, a deliberate test bug)
fails four of the seven checks.
