# Reset stages: balance against inv_stage

The bistable ring holds a NAND reset stage at position 4 and a NOR reset
stage at position 8, in both rows. With the reset input inactive, each must
switch like `inv_stage`, because a stage whose rise and fall delays differ
from the inverter's stretches or shrinks every pulse that passes it, the
same way in every instance.

## Design

Each reset stage is two single-finger columns of the row's geometry. Column
a holds the devices driven by the ring input, column r the reset devices.
The series pair has its wide reset device at the rail and the a device at
the output, so the a devices stay close to the inverter's size and the ring
sees a small input load. The series pair's inner node is joined outside
the devices (under the nfets of `reset_nand`, over the pfets of
`reset_nor`), and the output runs straight through the gap between the
nfets and the pfets.

| Cell | Device | Between | W (um) | L (um) |
|---|---|---|---|---|
| `reset_nand` | nfet r (rst_n) | VSS and the inner node | 1.30 | 0.35 |
| | nfet a | the inner node and y | 0.60 | 0.35 |
| | pfet a | VDD and y | 0.46 | 0.35 |
| | pfet r (rst_n) | VDD and y | 0.42 | 0.35 |
| `reset_nor` | pfet r (rst) | VDD and the inner node | 1.35 | 0.35 |
| | pfet a | the inner node and y | 0.68 | 0.35 |
| | nfet a | y and VSS | 0.56 | 0.35 |
| | nfet r (rst) | y and VSS | 0.42 | 0.35 |

Every width is a parameter of the generator (`TF_nand_wnr`, `TF_nand_wna`,
`TF_nand_wpr`, `TF_nand_wpa`, `TF_nor_wpr`, `TF_nor_wpa`, `TF_nor_wnr`,
`TF_nor_wna`), so the series devices can be sized again together with
`reset_split`.

All stage cells share one row geometry, so that they abut in any order,
flipped or mirrored:

| Item | Value |
|---|---|
| rail to rail | 4.32 um |
| top of every ndiff | 1.80 um above VSS (nfets up to 1.30 um wide) |
| bottom of every pdiff | 2.50 um (pfets up to 1.38 um wide) |
| n-well edge | 2.19 um, 0.21 um past both cell sides |
| cell widths and rail contacts | on a 0.36 um grid |
| `inv_stage`, `dummy_end` | 1.44 um wide |
| `reset_nand`, `reset_nor` | 2.88 um wide, gates 0.72 um from each side and 1.44 um apart |

The reset stages set the row height. With the n-well edge at the same height
in every cell, the wide nfet of `reset_nand` and the wide pfet of
`reset_nor` need 4.32 um between the rails.

## Bench

`benches/stage_balance.sp` runs three chains side by side, one for each
stage kind. Each chain is an `inv_stage` shaper, an `inv_stage` driver, a
switch block, the stage under test, a second switch block, and `inv_stage`
loads on every switch output. This is the load that a ring node carries in
the core. The other input of each switch block is held by an `inv_stage` at
a steady level. A 50 ps edge at 1 ns and another at 4 ns give one rising
and one falling transition at every node. The bench prints these figures:

| Figure | Meaning |
|---|---|
| `nor_rise_ps`, `nor_fall_ps`, `nand_rise_ps`, `nand_fall_ps` | the stage's delay from its input's 50 % crossing to its output's, less that of `inv_stage`, for the output rising or falling |
| `nor_load_rise_ps`, `nor_load_fall_ps`, `nand_load_rise_ps`, `nand_load_fall_ps` | the delay from the driver's input to the stage's input, less that of the inverter chain, for the stage's input rising or falling (the extra load that the reset stage puts on the stage before it) |
| `inv_rise_ps`, `inv_fall_ps` | the inverter's own delays, for scale |

The first four are stretch rows of `signoff/taffeta.toml`
(`nor_rise_balance`, `nor_fall_balance`, `nand_rise_balance`,
`nand_fall_balance`). They have no limit, so every `signoff run` prints them
at the nine points and gates nothing. The maximum time step is 0.5 ps.

## Results

Extracted cells, from

    signoff sim signoff/taffeta.toml stage_balance --at temp=-40,27,125

run on 2026-12-24 with the layouts of this commit. Delay differences are in ps.

| corner | temp (C) | inv rise | inv fall | NOR rise | NOR fall | NAND rise | NAND fall | NOR load, in rising | NOR load, in falling | NAND load, in rising | NAND load, in falling |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 241 | 244 | 14.4 | 3.1 | 9.0 | 7.2 | 34.8 | 11.5 | 15.2 | 10.2 |
| tt | 27 | 256 | 278 | 10.0 | 2.0 | 8.8 | 4.6 | 36.4 | 13.5 | 16.0 | 11.7 |
| tt | 125 | 268 | 323 | 4.0 | -0.5 | 7.1 | 1.1 | 36.6 | 17.1 | 16.1 | 14.1 |
| ss | -40 | 347 | 318 | 2.9 | 0.6 | 8.2 | 5.2 | 43.4 | 15.5 | 20.0 | 13.5 |
| ss | 27 | 357 | 355 | -5.9 | -7.1 | 7.7 | -2.3 | 47.9 | 17.3 | 21.3 | 15.2 |
| ss | 125 | 366 | 410 | -16.4 | -14.6 | 6.4 | -13.4 | 48.4 | 21.2 | 21.4 | 17.9 |
| ff | -40 | 181 | 196 | 17.7 | 9.0 | 7.8 | 10.6 | 27.1 | 9.2 | 11.8 | 8.0 |
| ff | 27 | 195 | 224 | 15.9 | 9.6 | 7.7 | 10.7 | 28.2 | 11.2 | 12.3 | 9.4 |
| ff | 125 | 205 | 258 | 12.7 | 8.1 | 3.8 | 12.3 | 28.3 | 14.4 | 12.3 | 11.6 |

The largest own-delay difference is 17.7 ps for `reset_nor` (rise, ff,
-40 C) and 13.4 ps for `reset_nand` (fall, ss, 125 C), against stage delays
of 180 to 410 ps.

The skewed corners that the kit allows beyond the specification's grid were
run once, outside CI, from

    signoff sim signoff/characterise.toml stage_balance --corner sf --at temp=-40,125
    signoff sim signoff/characterise.toml stage_balance --corner fs --at temp=-40,125

on 2026-12-24 (`signoff/characterise.toml` includes `signoff/taffeta.toml`
and adds the corners sf and fs):

| corner | temp (C) | inv rise | inv fall | NOR rise | NOR fall | NAND rise | NAND fall | NOR load, in rising | NOR load, in falling | NAND load, in rising | NAND load, in falling |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sf | -40 | 340 | 234 | 13.6 | 8.3 | 9.3 | 14.2 | 42.4 | 11.4 | 20.9 | 9.7 |
| sf | 125 | 328 | 273 | 1.4 | -1.9 | 9.3 | 5.6 | 44.7 | 15.6 | 19.1 | 12.9 |
| fs | -40 | 201 | 293 | 10.7 | 2.1 | 7.2 | 1.6 | 30.0 | 12.8 | 12.7 | 11.4 |
| fs | 125 | 222 | 379 | 0.9 | -3.9 | -2.5 | -1.0 | 31.2 | 20.9 | 14.0 | 16.6 |

Both stages keep working there. `reset_nand`'s fall at sf, -40 C (14.2 ps)
is 0.8 ps past its largest difference on the grid, and the input-load
difference before `reset_nor` reaches 31 ps at sf, -40 C.

## Choice of sizes

The reset stages' delays move differently from the inverter's across the
corners. A stage balanced to within 1 ps at tt, 27 C was 35 ps off at ss,
125 C. Because of that, the sizes were chosen to make the largest difference
at the nine points as small as possible, not to zero one point. A wider
reset device with smaller a devices narrows the spread between the corners,
so the reset devices are made as wide as the row allows.

| Layout and sizes (W in um) | Largest own-delay difference | NOR load, in rising | Run |
|---|---|---|---|
| one two-finger series device, both fingers 0.84 (NOR) or 0.68 (NAND), reset device at the output | NOR +65 ps, NAND +56 ps at tt, 27 C | not measured | `signoff sim` at tt, 27 C |
| reset device at the rail, NOR r 1.50, a 0.92 and 0.76, NAND r 1.60, a 0.70 and 0.53, balanced at tt, 27 C, rows with the n-wells at different heights | 39.8 ps (NOR rise, ss, 125 C) | up to 102 ps | `signoff sim` at the nine points |
| the sizes above, in this row geometry | 17.7 ps (NOR rise, ff, -40 C) | up to 48 ps | the table above |

A scratch script (not part of the project) swept the widths between the last
two rows of this table. It re-extracted the reset stages with Magic and ran
the bench with signoff's own model set and extracted `inv_stage` and switch
block, at tt, 27 C, ss, 125 C and ff, -40 C. A linear fit of those runs pointed
to the region, a few more runs chose the sizes, and the nine points above
were then run through `signoff sim`.
At one point the script and `signoff sim` agreed to 0.05 ps (−34.46 and
−34.41 ps, NOR rise, ss, 125 C, earlier sizes).

## Sense of the bench

`tests/stage_balance.test` runs the bench on the schematics at tt, 27 C,
once as it is and once each with 1 fF more at one stage's output:

| 1 fF more at | NOR rise | NOR fall | NAND rise | NAND fall |
|---|---|---|---|---|
| `reset_nor` output | +29.8 | +23.6 | 0.0 | 0.0 |
| `reset_nand` output | 0.0 | 0.0 | +29.2 | +25.8 |
| `inv_stage` output | −31.7 | −27.9 | −31.7 | −27.9 |

Every shift has the expected sign. The load slows the stage that carries it
and leaves the other chain alone. The same 1 fF moves the inverter by
about as much as it moves a reset stage, which is what balanced drive
strengths should give. The test checks the signs and requires that ratio to
lie between 0.5 and 2. The differences at tt, 27 C are 6.2, 10.2, 5.7 and
4.6 ps on the schematics, and 10.0, 2.0, 8.8 and 4.6 ps on the extracted
cells.

## Input load

The reset stages' a devices are wider than the inverter's, so the stage
before a reset stage is slower. It is slower for a rising edge at the reset
stage's input than for a falling one: by 18 to 27 ps before `reset_nor` and
by 1 to 6 ps before `reset_nand` at the nine points, and by up to 31 ps
before `reset_nor` at the skewed corners. A pulse that passes position 8 is
stretched or shrunk by that much, and positions 4 and 8 are four stages
apart, so both see the same edge. Sizing the reset stage alone cannot remove
this. It is listed in the review table and in `signoff/pending`, for the
sizing of the reset path together with `reset_split` in step 4, where the
delay of the whole position (the stage before, the switch block and the
reset stage) is the figure to balance.
