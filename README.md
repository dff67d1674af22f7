# taffeta-ring

A kit of hand-drawn cells and two PUF blocks, a coin-flipping PUF core and an
8-stage arbiter PUF, on sky130 low-threshold devices at 1.2 V. It is meant
for a device-identity block beside a microcontroller's boot logic. Each block
is laid out whole, is clean in DRC and LVS, and meets its specification
(`signoff/taffeta.limits.toml`) after parasitic extraction, over corners and
mismatch.

Built so far is the coin-flipping core `cfpuf_core`, laid out whole with
its cells: the matched inverter stage `inv_stage`, the drift stage
`inv_drift`, the reset stages `reset_nor` and `reset_nand`, the end cell
`dummy_end`, the switch block `switch_block`, the challenge parity
`parity7`, the reset splitter `reset_split`, the `tap_buffer` and
`port_buffer`, and the flip-flop `capture_dff`. The benches of the
sign-off are `switch_skew`, `core_skew`, `stage_balance`, `reset_skew` and
`cfpuf_idd`, and `cfpuf_margin`, `cfpuf_window`, `cfpuf_drift`, `reset_settle`,
`repeat_challenge`, `port_buffer_load` and `capture_dff_timing` are run
outside it while designing.
`doc/cfpuf_core.md` describes the core. Every other block of
the plan, and every row not met yet, stands in `signoff/pending`.

## Commands

    make signoff    # builds every layout from its generator, then runs
                    # signoff run signoff/taffeta.toml
    make test       # the tests: tclsh tests/all.tcl

Both commands install what they use on a fresh machine: the Debian packages
tcl, tcllib, patch and python3-venv (through apt-get, only where they are
missing) and numpy, pinned, in a venv under `build/`. The tests run the
project's benches on the schematics through `signoff sim`, build small
arrays with Magic, write only under `build/`, and take about 12 minutes on
two cores. The suite ends with the line `N passed, N failed` and exits
non-zero on a failure.

The machine must provide:

- Magic (the layout generators), netgen (LVS), ngspice (the benches) and
  KLayout (the PDK's DRC deck)
- the sky130A PDK under `$PDK_ROOT`, set before `make`
- Python 3
- `signoff`, the sign-off command

## The verdict

`make signoff` ends with signoff's verdict line, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every item that failed is listed in
`signoff/pending` with its reason. It is not a sign-off, and no release is
cut while the list holds a row. `SIGNOFF FAIL` and `SIGNOFF ERROR` fail the
build.

## Results

After a run, `build/signoff/taffeta/report.json` holds the verdict, every
figure and each check with its items. `build/signoff/taffeta/spec/table.md`
and `values.csv` give the specification table with the worst figure of each
row. The script, command line and log of each tool are in the same folder.

While designing, one bench can be run without a sign-off:

    signoff sim signoff/taffeta.toml switch_skew --schematic --corner tt

The reports in `doc/` form a reference manual: one page for each cell,
named as in `cells/`, and one page for each bench in `doc/benches/`. Every
figure on them names the command that made it.

| Report | Contents |
|---|---|
| `doc/design_review.rst` | the design review table: each finding with its failing case, severity, fix and the test or run that covers it |
| `doc/cfpuf_core.md` | the core: ports, nets, instances, operation, floorplan, wiring, the layout check and its faults, area and the T/B net capacitances |
| `doc/inv_stage.md` | the matched inverter, and the row geometry that every row cell follows |
| `doc/inv_drift.md` | the inverter with the wider nfet at positions 2 and 6, and the BR's drift |
| `doc/switch_block.md` | the straight or crossed multiplexer pair |
| `doc/reset_nor.md`, `doc/reset_nand.md` | the reset stages of positions 8 and 4 |
| `doc/dummy_end.md` | the end cell of the matched rows |
| `doc/tap_buffer.md` | the load on the two tapped ring nodes |
| `doc/port_buffer.md` | the driver of `br_tap` and `ro_tap` |
| `doc/parity7.md` | the challenge parity that selects S_8 |
| `doc/capture_dff.md` | the flip-flop that captures the response |
| `doc/reset_split.md` | the splitter of the reset port into `rst_nor` and `rst_nand` |
| `doc/benches/switch_skew.md` | the `skew` row by point on `switch_block` alone, and the bench's sense |
| `doc/benches/core_skew.md` | the `skew` row held on the switch blocks in place in the extracted core (`core_skew`), by point and block |
| `doc/benches/stage_balance.md` | the reset stages against `inv_stage` by point, the input load, and the bench's sense |
| `doc/benches/port_buffer_load.md` | `port_buffer` into 10 fF at the specification's corners |
| `doc/benches/capture_dff_timing.md` | `capture_dff`'s clock to q, setup and minimum clock widths through the tap buffers, at the nine points |
| `doc/benches/reset_skew.md` | the release of the three reset stages that leave reset, by role at challenges 0 and 1, on the extracted core |
| `doc/benches/convergence_margin.md` | the `cfpuf_margin` and `cfpuf_drift` benches, their records and scripts, the schematic core, and the drawn core with and without mismatch |
| `doc/benches/cfpuf_window.md` | the responses as the controller reads them, at the end of the evaluation window, and the `bias` row held on them at ss, 125 C (`window_bias`) |
| `doc/benches/cfpuf_idd.md` | the `supply_current` row by point and challenge, the bench's run time, and a hand estimate of the figure |
| `doc/benches/reset_settle.md` | the settling of the ring nodes and `parity7` after reset and a new challenge, and `t_rst_min` |
| `doc/benches/repeat_challenge.md` | one challenge evaluated twice after different predecessors, by reset hold and sample |

## Layout check

    make check-layout

checks the GDS of each block in `CHECKED_BLOCKS` (`cfpuf_core`) with
`checks/check_layout.py` (KLayout). Every device row of the block's matched
cells (for the core `inv_stage`, `inv_drift`, `reset_nor`, `reset_nand`
and `tap_buffer`) must end in a `dummy_end` device within one device pitch at
both ends, and a closed ring of contacted p+ substrate tap with metal over
it must enclose every device. It names the row or the place where the ring
is open, and it fails on a missing or unreadable GDS, an unknown cell or a
block with no devices. CI runs it, and signoff's faults check plants two
layout errors in a copy of the core (`no_dummy` and `no_guard_ring`,
patches in `tests/faults/`) that it must catch.

Stage rows are built by `tf::row_array` (`layout/lib/row_array.tcl`). It
abuts built cells in rows, flipped or mirrored as asked, with a `dummy_end`
at both ends, moves a row's left end and leaves an empty band under a row
where asked (both on the 0.005 um grid), and returns the array's box and every pin for routing.
`tf::guard_ring` (`layout/lib/guard_ring.tcl`) draws the ring around a box,
joins the rows' VSS rails to it and ties the rows' n-wells at their ends.
`layout/lib/route.tcl` holds the vias and wires of the block generators.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | SPICE schematics, one file a cell |
| `layout/` | Magic Tcl generators, one file a cell, with shared procedures in `layout/lib/` |
| `checks/` | the layout check (KLayout) |
| `benches/` | ngspice decks with their control scripts |
| `signoff/` | the sign-off configuration, the specification, `pending`, and the configurations of the benches run outside sign-off |
| `tests/` | the tcltest suite (`*.test`, run by `all.tcl`), its inputs in `tests/cases/` and the deliberate test bugs, as patches, in `tests/faults/` |
| `doc/` | reports |

`build/` holds everything that is built (layouts, GDS, netlists, runs, the
venv) and is never committed. `make clean` removes it.

## Listed misses

A test case that fails today stays in the suite as a listed miss
(`tf::listed_miss NAME REASON` before the test). It is run and printed with
its reason, and it does not fail the suite. There is none at present.
