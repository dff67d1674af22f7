# parity7

`parity7` forms the XOR of the seven challenge bits, which selects switch
block S_8 of `cfpuf_core`. With S_8 crossed exactly when an odd number of S_1
to S_7 are crossed, the crossings are even for every challenge and the ring
elements always form the two loops (taffeta-ring: architecture, section 2).
The challenge is set while `rst` is asserted, so the gate is static while the
rings run.

Six two-input XOR gates (`parity7_xor2`, in the same schematic file) form the
tree ((c1 ^ c2) ^ (c3 ^ c4)) ^ ((c5 ^ c6) ^ c7). In each gate, inverters make
`a` inverted (`an`), `a` again (`ap`) and `b` inverted (`bn`). A pair of
transmission gates passes `an` while `b` is low and `ap` while `b` is high,
which gives a xnor b, and an output inverter restores the level. Every pass
gate is driven by an inverter, so no node passes through two transmission
gates in a row.

## Ports

| Port | Direction | Pin |
|---|---|---|
| `c1` to `c7` | in | met1 pads under the nfets |
| `p` | out | met1 drain strap of the last gate's output inverter |
| `VDD`, `VSS` | supply | met1 rails, as in `inv_stage` |

## Devices

| Device, each gate | Gate | W (um) | L (um) |
|---|---|---|---|
| inverter `an`, pfet and nfet | `a` | 0.42 | 0.35 |
| inverter `ap`, pfet and nfet | `an` | 0.42 | 0.35 |
| inverter `bn`, pfet and nfet | `b` | 0.42 | 0.35 |
| pass gate from `an`, nfet and pfet | `bn` and `b` | 0.42 | 0.35 |
| pass gate from `ap`, nfet and pfet | `b` and `bn` | 0.42 | 0.35 |
| output inverter, pfet and nfet | the pass gates' output `x` | 0.42 | 0.35 |

Each gate has twelve devices, so the cell has 72. The generator parameters
are `TF_parity_wn`, `TF_parity_wp` and `TF_l`.

## Layout

The cell is 26.64 um by 4.32 um, in the row geometry given in inv_stage
(section Row geometry). Each gate is one six-finger nfet over one six-finger
pfet, with its contacts in the order y, rail, an, x, ap, rail, bn. The two
transmission-gate fingers take `bn` and `b` on the nfet but `b` and `bn` on
the pfet, so those gates are split. The nfet halves are contacted under the
nfets and the pfet halves over the pfets, and `b` reaches both halves through
poly loops around the ends of the fingers. The gap between the devices keeps
one li row for `an`, and there are three li rows under the nfets and three
over the pfets. A poly contact keeps 0.19 um from ndiff and 0.235 um from
pdiff and the p+ tap, so the lowest and the highest row carry li only. The
nets between the gates use the gap row at the strip ends and the lowest and
highest rows.

The gates stand left to right in the order x1, x4, x2, x6, x5, x3, with x1
mirrored, and 0.27 um of field separates their diffusions. The cell uses li
and met1 only. The generator stops with an error when a width leaves no room
for the li rows or the poly loop.

## Function

`tests/parity7.test` runs `tests/cases/parity7_truth.sp` on the schematic at
tt, 27 C. The seven inputs count through all 128 values in 2 ns slots, and
`p` is read at 90 % of each slot and counted wrong when it is more than 10 %
of VDD away from the parity of the slot number. The test requires no wrong
output, and it also runs a copy of the schematic with c7 left out of the tree
(a deliberate test bug), which must give wrong outputs.

## Figures

From

    make layouts
    signoff run signoff/taffeta.toml --only drc,lvs,pex

| Check | Result |
|---|---|
| Magic full DRC (generator) | 0 errors |
| drc | no violation |
| lvs | 72 devices and 10 ports match |
| area (`parity7.area_um2`) | 134.35 um2 |
| wiring (`parity7.wiring_fF`) | 41.80 fF |
