# stage_balance bench

The bench `benches/stage_balance.sp` compares the reset stages, with their
reset inputs inactive, against `inv_stage` in the load that a ring node
carries in the core. It runs three chains side by side, one for each stage
kind. Each chain is an `inv_stage` shaper, an `inv_stage` driver, a switch
block, the stage under test, a second switch block, and `inv_stage` loads on
every switch output. The other input of each switch block is held at a
steady level by an `inv_stage`. A 50 ps edge at 1 ns and another at 4 ns give
one rising and one falling transition at every node. The maximum time step
is 0.5 ps.

| Figure | Meaning |
|---|---|
| `nor_rise_ps`, `nor_fall_ps`, `nand_rise_ps`, `nand_fall_ps` | the stage's delay from its input's 50 % crossing to its output's, less that of `inv_stage`, for the output rising or falling |
| `nor_load_rise_ps`, `nor_load_fall_ps`, `nand_load_rise_ps`, `nand_load_fall_ps` | the delay from the driver's input to the stage's input, less that of the inverter chain, for the stage's input rising or falling: the extra load that the reset stage puts on the stage before it |
| `inv_rise_ps`, `inv_fall_ps` | the inverter's own delays, for scale |

The first four are the stretch rows `nor_rise_balance`, `nor_fall_balance`,
`nand_rise_balance` and `nand_fall_balance` of `signoff/taffeta.toml`. They
have no limit, so every `signoff run` prints them at the nine points and
gates nothing. The deck parameters `extra_inv_ff`, `extra_nor_ff` and
`extra_nand_ff` add a capacitor at one stage's output. They stay zero except
when the bench's sense is checked.

## Figures

Extracted cells, from

    make layouts
    signoff sim signoff/taffeta.toml stage_balance --at temp=-40,27,125

Delays and differences are in ps.

| Corner | Temp (C) | inv rise | inv fall | NOR rise | NOR fall | NAND rise | NAND fall | NOR load, input rising | NOR load, input falling | NAND load, input rising | NAND load, input falling |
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

The skewed corners sf and fs, beyond the specification's grid, run through
`signoff/characterise.toml` (design review, C4), which CI does not run:

    signoff sim signoff/characterise.toml stage_balance --corner sf --at temp=-40,125
    signoff sim signoff/characterise.toml stage_balance --corner fs --at temp=-40,125

| Corner | Temp (C) | inv rise | inv fall | NOR rise | NOR fall | NAND rise | NAND fall | NOR load, input rising | NOR load, input falling | NAND load, input rising | NAND load, input falling |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sf | -40 | 340 | 234 | 13.6 | 8.3 | 9.3 | 14.2 | 42.4 | 11.4 | 20.9 | 9.7 |
| sf | 125 | 328 | 273 | 1.4 | -1.9 | 9.3 | 5.6 | 44.7 | 15.6 | 19.1 | 12.9 |
| fs | -40 | 201 | 293 | 10.7 | 2.1 | 7.2 | 1.6 | 30.0 | 12.8 | 12.7 | 11.4 |
| fs | 125 | 222 | 379 | 0.9 | -3.9 | -2.5 | -1.0 | 31.2 | 20.9 | 14.0 | 16.6 |

Both stages keep working there. `reset_nand`'s fall at sf, -40 C (14.2 ps) is
0.8 ps past its largest difference on the grid.

## Input load

The reset stages' ring-input devices are wider than the inverter's, so the
stage before a reset stage is slower, and more so for a rising edge at the
reset stage's input than for a falling one. The load columns above give that
difference (input rising less input falling) as 13.9 to 30.5 ps before
`reset_nor` and 0.7 to 6.5 ps before `reset_nand` at the nine points, and
31.0 ps before `reset_nor` at sf, -40 C. A pulse that passes position 8 is
stretched or shrunk by that much in each revolution, and sizing the reset
stage alone cannot remove it. The delay of the whole position (the stage
before, the switch block and the reset stage) is to be balanced on the
extracted core (design review, R1 and R2).

## Sense of the bench

The bench was run on the schematics at tt, 27 C, once as it is and once each
with 1 fF more at one stage's output:

    signoff sim signoff/taffeta.toml stage_balance --schematic --corner tt --at temp=27
    signoff sim signoff/taffeta.toml stage_balance --schematic --corner tt --at temp=27 --at extra_nor_ff=1

and the same with `extra_nand_ff=1` and `extra_inv_ff=1`. Without the
capacitor the four differences are 6.2, 10.2, 5.7 and 4.6 ps (NOR rise and
fall, NAND rise and fall). The shifts, in ps:

| 1 fF more at | NOR rise | NOR fall | NAND rise | NAND fall |
|---|---|---|---|---|
| `reset_nor` output | +29.8 | +23.6 | 0.0 | 0.0 |
| `reset_nand` output | 0.0 | 0.0 | +29.2 | +25.8 |
| `inv_stage` output | -31.7 | -27.9 | -31.7 | -27.9 |

Every shift has the expected sign. The load slows the stage that carries it
and leaves the other chain alone, and the same 1 fF moves the inverter by
about as much as it moves a reset stage, as balanced drive strengths should.
`tests/stage_balance.test` makes the same runs in `make test`, checks the
signs and requires the ratio of the reset stage's shift to the inverter's to
lie between 0.5 and 2.
