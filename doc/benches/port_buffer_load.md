# port_buffer_load bench

The bench `benches/port_buffer_load.sp` checks that `port_buffer` drives the
stated maximum port load of 10 fF from a tapped ring node, through the load
that the core puts on each stage. A ring node is driven by two `inv_stage`
shapers and loaded with the next stage and a `tap_buffer`. The `tap_buffer`
drives one `inv_stage` (the size of the flip-flop's clock input) and the
`port_buffer`, whose output carries a capacitor of `load_ff` fF (10 unless
set). A 50 ps edge at 1 ns and another at 4 ns give one rising and one
falling output. The maximum time step is 1 ps.

| Figure | Meaning |
|---|---|
| `delay_rise_ps`, `delay_fall_ps` | from the `port_buffer` input's 50 % crossing to the port's, for the port rising or falling |
| `trans_rise_ps`, `trans_fall_ps` | the port's transition from 10 % to 90 % of VDD (90 % to 10 % for the fall) |

The bench has its own configuration, `signoff/port_buffer_load.toml`, which
holds the specification's three corners and the cells `inv_stage`,
`tap_buffer` and `port_buffer`. It gates nothing.

## Figures

Extracted cells, with 10 fF and 13 fF on the port:

    make layouts
    signoff sim signoff/port_buffer_load.toml port_buffer_load --at load_ff=10,13

Schematics, with 10 fF:

    signoff sim signoff/port_buffer_load.toml port_buffer_load --schematic

The first command reads the layouts from `build/mag` (`-D mag=DIR` names
another folder).

| Corner | Netlist | Port load (fF) | Delay, rise (ps) | Delay, fall (ps) | Transition, rise (ps) | Transition, fall (ps) |
|---|---|---|---|---|---|---|
| tt, 27 C | extracted | 10 | 269 | 291 | 103 | 84 |
| ss, 125 C | extracted | 10 | 342 | 370 | 140 | 122 |
| ff, -40 C | extracted | 10 | 212 | 226 | 78 | 61 |
| tt, 27 C | extracted | 13 | 277 | 299 | 115 | 95 |
| ss, 125 C | extracted | 13 | 352 | 382 | 154 | 137 |
| ff, -40 C | extracted | 13 | 218 | 233 | 88 | 69 |
| tt, 27 C | schematic | 10 | 227 | 248 | 86 | 69 |
| ss, 125 C | schematic | 10 | 289 | 316 | 117 | 100 |
| ff, -40 C | schematic | 10 | 180 | 194 | 66 | 50 |

The slowest edge is the rising output at ss, 125 C, at 140 ps into 10 fF
after extraction. Each fF of wiring between the cell and the port adds about
4.6 ps to that transition (140 ps to 154 ps for 3 fF more).
