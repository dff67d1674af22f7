# taffeta-ring

A kit of hand-drawn cells and two PUF blocks, a coin-flipping PUF core and an
8-stage arbiter PUF, on sky130 low-threshold devices at 1.2 V. It is for a
microcontroller team that needs a device-identity block beside its boot
logic: each block is laid out whole, clean in DRC and LVS, and meets its
specification (`signoff/taffeta.limits.toml`) after parasitic extraction,
over corners and mismatch.

Built so far: step 1 of the order of work, the matched inverter stage
`inv_stage`, the switch block `switch_block` and its bench `switch_skew`.
The other blocks are planned and stand in `signoff/pending` until built.

## On a fresh machine

    make signoff    # builds every layout, netlist and view from source,
                    # then runs signoff run signoff/taffeta.toml
    make test       # the tests: python3 -m pytest -q tests

`make test` is the project's test command. The tests run signoff on the
schematics and write only under `build/`; they take under half a minute.

Tools, installed on the machine:

- Magic (the layout generators), netgen (LVS), ngspice (the benches) and
  KLayout (the kit's DRC deck and the project's layout check)
- the sky130A kit, under `$PDK_ROOT` (set it before `make`)
- Python 3 with pytest
- `signoff`, the sign-off command

## The verdict

`make signoff` ends with signoff's verdict line. Only a last line
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that
failed is listed in `signoff/pending`, a row each with its reason; it is
not a sign-off. `SIGNOFF FAIL` and `SIGNOFF ERROR` fail the build.

## Where the figures are

After a run:

- `build/signoff/taffeta/report.json`: the verdict, every figure, and each
  check with its items
- `build/signoff/taffeta/spec/table.md` (and `values.csv`): the
  specification table with the worst figure of each row

Each tool's script, command line and log are in the same folder.
While designing, `signoff sim signoff/taffeta.toml BENCH --schematic
--corner tt` prints what one bench prints, without a sign-off.
Reports that are kept (the review table, the study, the datasheet) are in
`docs/`.

## The repository

| Folder | What it holds |
|---|---|
| `cells/` | SPICE schematics, one file a cell |
| `layout/` | Magic Tcl generators, one file a cell; shared helpers in `layout/lib/` |
| `benches/` | ngspice decks with their control scripts, and their post scripts |
| `signoff/` | the sign-off configuration, the specification, and `pending` |
| `tests/` | the tests; their inputs in `tests/cases/`, the fault patches in `tests/faults/` |
| `docs/` | reports: `docs/review.md`, the review table; `docs/switch_skew.md`, the skew row by point and the layouts tried |

## Listed misses of the tests

Test cases that fail stay in as expected misses (pytest xfail, with the
reason printed by `make test`); none of them fails CI:

- `test_bench_errors.py::test_broken_deck[garbled_junk]`: a deck line that
  starts with `@` stops ngspice on "incomplete or empty netlist", and
  signoff's message does not name the line.
- `test_bench_errors.py::test_broken_deck[garbled_param]`: a stray `w=` on
  an instance; the run log names the line by its number in the generated
  `run.sp`, signoff's message says only "fatal error in ngspice".
- `test_kit.py::test_nokit_value_named`: signoff refuses the kit `nokit`
  and lists the kits it knows, but does not repeat the value it refused.

`build/` holds all that is built (layouts, GDS, netlists, runs) and is never
committed; `make clean` removes it.
