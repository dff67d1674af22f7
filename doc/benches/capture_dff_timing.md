# capture_dff_timing bench

The bench `benches/capture_dff_timing.sp` characterises `capture_dff` as the
core drives it. `d` and `clk` each come through a `tap_buffer` that also
drives a `port_buffer` into 10 fF, the sources have 100 ps edges, and `q`
carries 10 fF. Each run clears `q`, should capture a 1 at the first rising
clock edge and a 0 at the second, and reads `q` 4 ns after each edge. A run
passes when both readings lie within 10 % of VDD of the expected rails, and
a reading between the rails counts as a failure.

| Figure | Meaning |
|---|---|
| `clk_q_rise_ps`, `clk_q_fall_ps` | from the 0.6 V crossing of `clk` at the pin to that of `q`, for a captured 1 and a captured 0 |
| `setup_1_ps`, `setup_0_ps` | the least time from `d` to `clk` (0.6 V crossings at the pins) that still captures a 1 (a 0) |
| `min_clk_high_ps` | the shortest `clk` high pulse at the pin that captures a 1 and then a 0 |
| `min_clk_low_ps` | the shortest `clk` low pulse at the pin before a rising edge for which the master still takes `d`, for a 1 and then a 0 |

Setup is searched over -500 to 500 ps and the pulse widths from 0.12 to 2 ns
at the buffer's input, each by 12 bisection steps. A search first runs both
ends of its bracket, and if the pass end fails or the fail end passes it
prints `NAME: no figure` and no value. The pulse widths must pass both
captures, so they are the worse of the two polarities. The maximum time step
is 4.9937 ps, because ngspice 45 can end on "Timestep too small" when a
corner of a PWL source falls on the step grid, and no corner of these
sources does on that grid.

The bench has its own configuration, `signoff/capture_dff_timing.toml`, with
the cells `inv_stage`, `tap_buffer`, `port_buffer` and `capture_dff`. It
gates nothing. `tests/capture_dff_timing.test` runs it on the schematic at
tt, 27 C and checks that a bench whose pass test is inverted prints no
figure. It also compares every figure there with plain decks
(`tests/cases/capture_dff_drive.sp` and `capture_dff_drive_low.sp`) whose
waveforms are measured in Tcl. Clock to q agrees to 0.01 ps. The flip-flop
captures with the clock high or low pulse at 1.1 times the bench's minimum
and the setup 5 ps longer than the bench's, and fails to capture the pair at
0.9 times and 5 ps shorter.

## Figures

For each corner C and temperature T:

    make layouts
    signoff sim signoff/capture_dff_timing.toml capture_dff_timing --schematic --corner C --at temp=T
    signoff sim signoff/capture_dff_timing.toml capture_dff_timing --corner C --at temp=T

The second command runs the extracted netlists of all four cells. Figures
are in ps.

| Corner | Temp (C) | Netlist | clk to q, rise / fall | Setup, 1 / 0 | Minimum clk high | Minimum clk low |
|---|---|---|---|---|---|---|
| tt | -40 | schematic | 852 / 753 | -25.4 / 17.6 | 272 | 331 |
| tt | 27 | schematic | 924 / 830 | -25.5 / 15.0 | 309 | 348 |
| tt | 125 | schematic | 1018 / 924 | -13.1 / 0.3 | 368 | 360 |
| ss | -40 | schematic | 1148 / 992 | -37.6 / 28.5 | 346 | 440 |
| ss | 27 | schematic | 1212 / 1074 | -44.7 / 31.4 | 377 | 460 |
| ss | 125 | schematic | 1299 / 1181 | -41.0 / 20.7 | 440 | 470 |
| ff | -40 | schematic | 671 / 601 | -14.5 / 7.9 | 229 | 259 |
| ff | 27 | schematic | 741 / 669 | -10.4 / 2.4 | 265 | 274 |
| ff | 125 | schematic | 833 / 745 | 5.7 / -13.3 | 315 | 286 |
| tt | -40 | extracted | 1189 / 1119 | -40.9 / 36.1 | 427 | 513 |
| tt | 27 | extracted | 1274 / 1204 | -44.0 / 33.6 | 474 | 531 |
| tt | 125 | extracted | 1383 / 1301 | -30.9 / 17.6 | 548 | 557 |
| ss | -40 | extracted | 1633 / 1525 | -49.2 / 57.6 | 578 | 713 |
| ss | 27 | extracted | 1704 / 1606 | -62.3 / 62.1 | 611 | 723 |
| ss | 125 | extracted | 1798 / 1705 | -62.1 / 49.3 | 684 | 730 |
| ff | -40 | extracted | 917 / 866 | -28.3 / 19.4 | 342 | 392 |
| ff | 27 | extracted | 1001 / 943 | -25.2 / 14.3 | 388 | 413 |
| ff | 125 | extracted | 1111 / 1027 | -5.3 / -3.3 | 454 | 448 |

The minimum clock widths miss the targets of taffeta-ring: architecture,
section 4.2 (at most 250 ps at tt, 27 C and 400 ps at ss, 125 C, after
extraction) by about a factor of two, and even the schematic misses them. A
last BR pulse narrower than these widths is not captured, so `resp` keeps
the capture of the BR's previous rising edge. The target stands open in
`signoff/pending` (`kit:case:runt_capture`).
