# Review table

For each finding of the design review of the first plan, and each case of
the second review of the plan: what it is, the test or run that covers it,
and where it stands. "Step N" is step N of the order of work in the plan
(taffeta-ring: architecture, section 8; cited below as the architecture).
Built so far: step 1, `inv_stage`, `switch_block` and the `switch_skew`
bench. A row moves on only when its test or run exists and has been run.

## The design review of the first plan

| Finding | In a few words | Test or run that covers it | Where it stands |
|---|---|---|---|
| O1 | the d_cosim controller cannot write files (`$fwrite` kills ngspice 45, `$finish` hangs it) | a CI test that builds the controller and runs it in a small deck; a post-script test on a garbled and a truncated log | not yet: step 6 of the order of work |
| O2 | unequal loads on the arbiter latch's Q and Q-bar give about 10 ps of offset a femtofarad | `arbiter_offset` at nine points on the extracted cell; a bench case with 1 fF added on either side that must show about 10 ps | not yet: step 8 of the order of work |
| O3 | the CI budget was three times too small | as B1 and B2 | not yet: steps 6 and 7 of the order of work (see B1, B2) |
| O4 | the response law took the wrong time origin, and bridge delays shift every time stamp | a post-script test against hand-computed bits, with edges just before and just past a half-period boundary; the law row on extracted runs | not yet: steps 6 (bridges of about 1 ps) and 7 (the law) of the order of work |
| L1 | the bias half of the switch-nfet fault may not be caught | the two `[[fault]]` entries in every CI run; the recorded sweep of devices and widths in the repository | not yet: step 7 of the order of work |
| L2 | a fault patch to a generator never reaches the built layout without a `build` | the faults check in every CI run, each fault with `build = "make layouts"` | not yet: the first `[[fault]]` entries are step 4 of the order of work. In place since step 1: `make layouts` remakes a cell's layout when its generator or a helper in `layout/lib/` changes, and each generator starts from an empty cell (it deletes the earlier `.mag` first, so a build never paints over an old layout) |
| L3 | reset too short at ss, 125 C, and the challenge set after it | a bench case that runs one challenge twice after different predecessors and must give the same T_BR within the step, at ss and 125 C | not yet: step 6 of the order of work |
| L4 | the offset bisection probes the latch's metastable point | `arbiter_offset` at nine points, with the decision read at 0.8 VDD apart and capped at 20 ns; the 1 fF case of O2 | not yet: step 8 of the order of work |
| L5 | convergence misjudged for a last BR edge near 100 ns | a post-script test with a last edge at 99.9 ns and at 100.1 ns | not yet: step 6 of the order of work |
| B1 | `cfpuf_mc` cost 2.5 times its budget | the timed CI run on two cores (`taskset -c 0,1`), in the closing note of each issue that adds a bench | not yet for `cfpuf_mc` (step 6). Step 1: `.ci/run` on a clean clone, `taskset -c 0,1`, empty HOME, took 42 s in all (layouts 2 s, tests 19 s, `signoff run` 14 s), on 2026-12-24 |
| B2 | the bias fault runs last, on one core, under a 60-minute cap | the same timed CI run; the `make characterise` results in the datasheet | the locked specification runs the mismatch rows at tt, 27 C in CI and says so in its conditions and in the reason of each 20-sample row; the timed run: not yet, step 7 of the order of work (the bias fault); `make characterise`: not yet, step 12 |
| B3 | `cfpuf_noise` passes a run's 30-minute limit | the timed run recorded with the bench | not yet: step 11 of the order of work |
| B4 | three steps of the first order of work were each several issues | the issues as filed | the order of work has thirteen steps (the architecture, section 8); steps 1 to 3 are filed as one issue each |
| B5 | `cfpuf_crp` cost 2.4 times its budget, and 1.3 GB a run | the timed CI run | not yet: step 10 of the order of work |
| B6 | the 20 ps time step itself changes some bits | the recorded comparison of bits at 20, 10 and 5 ps on the extracted core, with the bench | not yet: step 6 of the order of work |

## The second review of the plan

| Case | Failing case | Rule | Covered by | Where it stands |
|---|---|---|---|---|
| 1 | reset is released before every ring node has settled (positions 3 and 7 of the BR need four stage delays), so a bit depends on the evaluation before it | the controller holds reset for a fixed minimum time that covers every ring node and `parity7` at the slowest corner (ss, 125 C), and keeps the tap check; that time is stated as the core's minimum reset time | the stated minimum reset time, with the core's settling at ss, 125 C; the repeated-challenge case of L3 | not built yet: step 6 of the order of work. The architecture (section 4.1) still holds reset for "at least 1 ns and until" the taps are at their reset levels, with no minimum time from the settling |
| 2 | skew between the separate `rst` and `rst_n` ports moves the BR's starting spacing and can remove its boundaries, leaving `resp` stuck at 0 | the core has one reset port; both phases are made inside it, with matched release delays at the NAND and NOR stages, inside the extracted core benches | the extracted core benches, driven through the one reset port | not built yet: steps 4 and 5 of the order of work. The architecture (section 2) still lists `rst` and `rst_n` as separate ports of `cfpuf_core` |
| 3 | the user's load on `br_tap` slows the clock of the capture flip-flop | `capture_dff` is clocked from internal tap buffers; the `br_tap` and `ro_tap` ports go out through separate output buffers; a maximum port load is stated and applied in the core benches | the core benches, with the stated maximum load on `br_tap` and `ro_tap` | not built yet: step 5 of the order of work. The case's figures hold for this kit's `inv_stage` as a minimum tap buffer: a schematic ngspice run at tt, 27 C (the kit's combined model library), `inv_stage` driving 100 fF from a 50 ps input edge, took 2.59 ns from the input's 0.6 V to the output's 0.6 V, at about 24 uA of average supply current in its first 0.2 ns (the case estimates 25 uA and 2.4 ns). The architecture (section 2) still clocks `capture_dff` by the buffered BR tap, the tap that goes out as `br_tap`, and states no maximum port load |
