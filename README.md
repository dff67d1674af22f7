# taffeta-ring

A kit of hand-drawn cells and two PUF blocks, a coin-flipping PUF core and an
8-stage arbiter PUF, on sky130 low-threshold devices at 1.2 V. It is meant
for a device-identity block beside a microcontroller's boot logic. Each block
is laid out whole, is clean in DRC and LVS, and meets its specification
(`signoff/taffeta.limits.toml`) after parasitic extraction, over corners and
mismatch.

Built so far are the matched inverter stage `inv_stage`, the switch block
`switch_block` and its bench `switch_skew`. Every other block of the plan
stands in `signoff/pending` until it is built.

## Commands

    make signoff    # builds every layout from its generator, then runs
                    # signoff run signoff/taffeta.toml
    make test       # the tests: tclsh tests/all.tcl

Both commands install what they use on a fresh machine: the Debian packages
tcl, tcllib and python3-venv (through apt-get, only where they are missing)
and numpy, pinned, in a venv under `build/`. The tests run signoff on the
schematics, write only under `build/`, and take about half a minute. The
suite ends with the line `N passed, N failed` and exits non-zero on a
failure.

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

Reports that are kept are in `doc/`:

| Report | Contents |
|---|---|
| `doc/design_review.rst` | the design review table: each finding with its failing case, severity, fix and the test or run that covers it |
| `doc/switch_skew.md` | the skew row by point, and the layouts tried |

## Repository

| Folder | Contents |
|---|---|
| `cells/` | SPICE schematics, one file a cell |
| `layout/` | Magic Tcl generators, one file a cell, with shared procedures in `layout/lib/` |
| `benches/` | ngspice decks with their control scripts |
| `signoff/` | the sign-off configuration, the specification and `pending` |
| `tests/` | the tcltest suite (`*.test`, run by `all.tcl`) and its inputs in `tests/cases/` |
| `doc/` | reports |

`build/` holds everything that is built (layouts, GDS, netlists, runs, the
venv) and is never committed. `make clean` removes it.

## Listed misses

A test case that fails today stays in the suite as a listed miss
(`tf::listed_miss NAME REASON` before the test). It is run and printed with
its reason, and it does not fail the suite. There is none at present.
