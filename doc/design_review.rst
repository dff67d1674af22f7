Design review
=============

Each table below holds the findings of one review of the plan
(taffeta-ring: architecture), or the failing cases met while a step of its
order of work was built, one finding a row. A row gives the failing case,
its severity, the fix or the reason for none, and the test or run that
covers the finding. The last column names the row of ``signoff/pending``
that holds the finding open, and the reason given there says what is still
missing, with the best figure so far. The column says none when the fix is
in place and the test or run beside it exists and has been run, or when a
finding is kept without a change and names no test. Severity is
high when a binding row of the specification is voided or failed, when every
Monte Carlo run is void or when CI runs past its hour, medium for a stretch
row, a fault check that may miss or a fault of planning, and low for an
effect that no row is expected to show.

Design review of the first plan
-------------------------------

Three reviewers read the requirements and the first plan side by side, each
looking for one kind of failure (O for ordinary operation, L for limits,
errors and mode changes, B for budgets). Their experiments ran on schematic
stand-ins, a NAND2 latch, d_cosim modules and toy decks, because the
project's own cells did not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 16 14

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Pending row
   * - O1
     - A Verilated model that calls ``$fwrite`` kills ngspice 45 with a
       double free, and ``$finish`` hangs it. The d_cosim controller cannot
       write its records, so every Monte Carlo run would be void.
     - high
     - The controller writes no file and never calls ``$finish``. It prints
       one ``$display`` line a bit (``crp,...``) to the run's log, a form
       that signoff does not judge as a figure, and the post script parses
       the log. The deck ends the transient on ``done`` with ``stop when``
       (taffeta-ring: architecture, section 4.1).
     - A CI test that builds the controller and runs it in a small deck, and
       a post-script test on a garbled and on a truncated log.
     - ``kit:cell:cfpuf_seq``
   * - O2
     - The arbiter latch's outputs are loaded unequally. With two lvt NAND2
       at tt and a 14-step bisection, 1 fF more on Q than on Q-bar gave
       10.7 ps of offset and 2 fF gave 20.9 ps, against the 3 ps limit of
       ``arbiter_offset``.
     - high
     - Identical output buffers on Q and Q-bar inside ``arbiter_latch``, the
       Q-bar buffer loaded like the Q buffer. The bench loads the cell as
       ``arbpuf_core`` does (taffeta-ring: architecture, sections 3 and 4).
     - ``arbiter_offset`` at nine points on the extracted cell, and a bench
       case with 1 fF added on one side that must show about 10 ps, on
       either side.
     - ``taffeta:spec:arbiter_offset``
   * - O3
     - The CI budget is three times too small (see B1 and B2).
     - high
     - As B1 and B2.
     - As B1 and B2.
     - ``kit:run:ci_budget``, ``kit:run:characterise``
   * - O4
     - The response law (Coin Flipping PUF paper, Sec. IV-B, Eq. (3)) took
       the wrong time origin, and bridge delays shift every time stamp. The
       RO tap is low in reset and first rises about three stage delays after
       release, not T_RO/2 after it. The default adc_bridge delay is 1 ns and
       the dac ramp 1 ns. With the release as origin about 1/3 of bits agree
       (stretch row ``law_agreement``).
     - medium
     - The origin is t0 = first RO rise - T_RO/2. Both taps are stamped
       through bridges of one model with about 1 ps of delay. The study also
       reports the bits with the paper's origin and explains the difference
       (taffeta-ring: architecture, sections 4.1 and 4.2).
     - A post-script test against expected bits worked out from its
       records, with edges just before and just past a half-period
       boundary, and the law row on extracted runs.
     - ``kit:stretch:law_agreement``
   * - L1
     - The bias half of the switch-nfet fault may not be caught. A modest
       widening leaves p1 near 0.5. A large one makes every sample print the
       same, which signoff takes as an error ("nothing shows that mismatch
       acts"), and k/16 lies in 0.4 to 0.6 for 55 % of 16-bit sets.
     - medium
     - ``cfpuf_mc`` and ``arbpuf_mc`` also print an analog figure (mean
       T_BR, mean delay difference), so samples never print alike. The
       device and width of the fault come from a recorded sweep. If no
       single nfet takes p1 out of 0.4 to 0.6, the entry stays and its miss
       is listed (taffeta-ring: architecture, sections 4 and 6).
     - The two ``[[fault]]`` entries in every CI run, and the recorded sweep
       in the repository.
     - ``kit:fault:switch_nfet_wide_bias``
   * - L2
     - The fault patches never reach the built layout. The signoff command
       copies the project and its build, so a patch to a generator with no
       ``build`` leaves the old GDS. LVS then fails for the wrong reason and
       the skew is unchanged (a fault check that may miss).
     - medium
     - Each ``[[fault]]`` has ``build = "make layouts"``. ``make
       check-layout`` depends on the GDS, and the GDS on its generator
       (taffeta-ring: architecture, section 6). ``make layouts`` remakes a
       cell's layout when its generator or a helper in ``layout/lib``
       changes, and each generator starts from an empty cell.
     - signoff's faults check in ``signoff run signoff/taffeta.toml``:
       ``no_dummy`` and ``no_guard_ring`` patch the core's generator and
       are caught by ``make check-layout``.
     - none
   * - L3
     - Reset is too short at ss, and the challenge is set after it. The
       slowest settling path (parity, S_8, B_1, S_1 to S_3) takes about 2 ns
       at ss, 125 C. An unsettled crossing gives the BR four boundaries and
       makes each bit depend on the previous challenge (voids the
       convergence and bias rows).
     - high
     - The challenge is set while reset is asserted. Reset is held for
       ``t_rst_min`` and then until both taps are at their reset levels, and
       a tap not there after 10 ns more fails the record (taffeta-ring:
       architecture, sections 2 and 4.1).
     - A bench case that runs one challenge twice after different
       predecessors and must give the same T_BR within the step, at ss and
       125 C: ``repeat_challenge``, with ``t_rst_min`` from
       ``reset_settle`` (``signoff/characterise.toml``, outside CI). It
       meets the case in both of its two samples with the 10 ns hold.
     - ``kit:case:reset_min_time``
   * - L4
     - The offset bisection probes the latch's metastable point. At ss,
       -40 C both outputs sat at 0.61 V 4 ns after equal edges and parted
       only by 10 ns. A decision read early is a failed measure or a guess
       that steers the search (voids the ``arbiter_offset`` row).
     - high
     - Each decision is read when the outputs differ by 0.8 VDD (``stop
       when``), capped at 20 ns, and the bisection starts from an asymmetric
       bracket (taffeta-ring: architecture, section 4). The record also
       lists the measure in ``may_fail``, which the plan does not state.
     - ``arbiter_offset`` at nine points, and the 1 fF case of O2.
     - ``taffeta:spec:arbiter_offset``
   * - L5
     - Convergence is misjudged near 100 ns. A BR whose last edge falls
       within Q before 100 ns did converge, but a run cut at 100 ns cannot
       see it quiet. At ss, 125 C the row would measure convergence within
       about 92 ns (the binding ``convergence`` row is judged on the wrong
       window).
     - high
     - Watching goes on to 100 ns + Q, and a bit is converged when its last
       BR edge is at or before 100 ns after release (taffeta-ring:
       architecture, section 4.1).
     - A post-script test with a last edge at 99.9 ns and at 100.1 ns.
     - ``taffeta:spec:convergence``
   * - B1
     - ``cfpuf_mc`` costs 2.5 times its budget. With every ring node loaded,
       T_RO is 5.3 ns and the median T_BR about 27 ns at tt. A two-core
       sample ran 480 ns in 82 s, and a two-core deck costs about 2.7 times a
       one-core deck.
     - high
     - ``cfpuf_mc`` holds one core a sample (20 samples, 20 instances), and
       the inter-instance distance has its own two-core bench,
       ``cfpuf_pair``. Q is 0.75 T_RO, only the taps, ``done`` and
       ``i(VDD)`` are saved, and the budget is to be redone from a timed
       extracted run (taffeta-ring: architecture, sections 4, 4.1 and 7).
     - The timed CI run on two cores (``taskset -c 0,1``), reported in the
       closing note of each issue that adds a bench.
     - ``kit:run:ci_budget``
   * - B2
     - The bias fault runs last, on one core, with a 60-minute cap. The
       signoff command plants faults after all checks, each with cores /
       faults cores, and the bias entry reruns every ``cfpuf_mc`` sample in
       series. Three points of 10 two-core samples took about 73 minutes.
     - high
     - The mismatch rows run in CI at tt, 27 C only (20 samples), as the
       locked specification states in its conditions and in the reason of
       each 20-sample row. The 3 x 3 grid with mismatch is run by ``make
       characterise``, and its misses stand in ``signoff/pending`` with the
       run (taffeta-ring: architecture, sections 4.3 and 7).
     - The same timed CI run, and the ``make characterise`` results in the
       datasheet.
     - ``kit:run:ci_budget``, ``kit:run:characterise``
   * - B3
     - ``cfpuf_noise`` passes a run's 30-minute limit. Seventeen trnoise
       sources at NT 10 ps made a deck five times slower (90,015 against
       10,236 time points), and 80 evaluations a run came to about
       33 minutes (stretch row ``flip_rate``).
     - medium
     - NT is taken from the .noise bandwidth, each challenge is evaluated
       once clean and once with noise, few challenges are run, and the
       bench's ``minutes`` is set from a timed run (taffeta-ring:
       architecture, section 4).
     - The timed run recorded with the bench.
     - ``kit:stretch:flip_rate``
   * - B4
     - Three steps of the first order of work were each several issues.
       Step 2 held four generators, the check and the whole core, step 4 the
       controller, the bench, the law and the fault, and step 6 about 14
       core-hours of flow runs (a planning fault).
     - medium
     - The order of work is split into steps of about three hours each
       (taffeta-ring: architecture, section 8).
     - The order of work as it stands: fourteen steps, with steps 5 and 6
       in two issues each.
     - none
   * - B5
     - ``cfpuf_crp`` costs 2.4 times its budget, and 1.3 GB a run. A run of
       128 one-core evaluations of about 48 ns took about 6.5 minutes, and
       82,000 time points took 476 MB (stretch row ``lms_accuracy``, two
       samples in CI).
     - medium
     - Two samples in CI and 60 in ``make study``, and only the taps,
       ``done`` and ``i(VDD)`` are saved (taffeta-ring: architecture,
       sections 4.3 and 7).
     - The timed CI run.
     - ``kit:stretch:lms_accuracy``
   * - B6
     - The 20 ps step itself changes some bits. Against 5 ps, 3 of 60
       evaluations moved T_BR by 2 to 3 ns and 2 of 60 law bits changed (a
       few bits move, no row shown to fail).
     - medium
     - The step is chosen from a recorded comparison of bits at 20, 10 and
       5 ps on the extracted core, and 20 ps stands until then
       (taffeta-ring: architecture, section 7).
     - The recorded comparison, with the bench.
     - ``kit:run:time_step``

Second review of the plan
-------------------------

The second review read the plan alone and gave three failing cases, each
with the rule that answers it. They led to one reset port with an internal
splitter, a minimum reset time, and tap buffers inside the core with
separate port buffers.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 16 14

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Pending row
   * - 1
     - Reset is released before every ring node has settled (positions 3
       and 7 of the BR need four stage delays), so a bit depends on the
       evaluation before it (voids the convergence and bias rows).
     - high
     - The minimum reset time ``t_rst_min`` is the longest settling of every
       ring node and ``parity7`` after reset and a new challenge are applied
       together, measured on the extracted core at ss, 125 C and ss, -40 C,
       plus half again, rounded up to a whole ns. It is stated in the
       datasheet, and the controller holds reset for it and then until the
       taps are at their reset levels (taffeta-ring: architecture, sections 2
       and 4.1).
     - The stated minimum reset time, with the core's settling at ss,
       125 C, and the repeated-challenge case of L3.
     - ``kit:run:t_rst_min``, ``kit:case:reset_min_time``
   * - 2
     - With separate ``rst`` and ``rst_n`` ports, skew between them moves
       the BR's starting spacing. A skew of 0.1 ns moves a T_BR of 27 ns by
       about 2.3 ns, nearly an RO half-period, and a skew of more than four
       stage delays leaves the BR with no boundary, so ``resp`` is stuck
       at 0.
     - high
     - The core has one reset port, ``rst``. Inside it, ``reset_split``
       makes the NOR stages' ``rst`` and the NAND stages' ``rst_n`` through
       one common input stage, and the project row ``reset_release_skew``
       holds the reset stages' outputs within 10 ps of each other after
       release (taffeta-ring: architecture, section 2).
     - ``reset_skew`` on the extracted core, driven through the one reset
       port, in ``signoff run signoff/taffeta.toml``.
     - ``taffeta:spec:reset_release_skew``
   * - 3
     - The user's load on ``br_tap`` slows the clock of the capture
       flip-flop. A minimum buffer driving 100 fF needs about 2.4 ns and
       25 uA by the case's estimate, longer than the BR tap's first high
       pulse, so a port wired straight to the flip-flop's clock loses edges
       (the captured bit then depends on the user's wiring). With
       ``inv_stage`` as the minimum buffer, a schematic ngspice run at tt,
       27 C, driving 100 fF from a 50 ps input edge, took 2.59 ns between
       the 0.6 V crossings of input and output, with about 24 uA of average
       supply current in the first 0.2 ns.
     - high
     - Each tapped node drives a ``tap_buffer``, which clocks
       ``capture_dff`` and feeds a ``port_buffer``, and only the
       ``port_buffer`` drives ``br_tap`` or ``ro_tap``. The maximum port
       load is 10 fF each, and every core bench applies it (taffeta-ring:
       architecture, sections 2 and 4).
     - The core benches, with the stated maximum load on ``br_tap`` and
       ``ro_tap``.
     - ``kit:case:tap_port_buffers``

Review of the first change to the plan
--------------------------------------

One reviewer read the requirements and the plan as changed after the second
review, and ran schematic stand-ins with ngspice and the kit's lvt models.
C5 came from a Monte Carlo run in the same round, of a stand-in of the whole
core (20 instances, 16 challenges, 20 ps step).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 16 14

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Pending row
   * - C1
     - The release-skew row measured the reset inputs, not what sets the
       BR's start. A stand-in splitter matched at the reset inputs at tt
       left the four reset stages' outputs 77 ps apart (142 ps at ss,
       -40 C). One matched at the outputs failed an input row by 56 to
       142 ps. Over the nine points either tuning spread 40 to 54 ps.
     - high
     - ``reset_release_skew`` is the largest difference between the first
       0.6 V crossings of the outputs of T_4, B_4, T_8 and B_8 after
       release, 10 ps at most at nine points. The splitter and the reset
       stages' series devices are sized together on the schematic at the
       nine points before layout (taffeta-ring: architecture, sections 2
       and 4).
     - ``reset_skew`` on the extracted core at nine points, with both
       ``rst`` edges, in ``signoff run signoff/taffeta.toml``, and the
       schematic sweep in ``doc/reset_split.md``.
     - ``taffeta:spec:reset_release_skew``
   * - C2
     - A 50 fF port load breaks the supply-current row. A stand-in at ff,
       -40 C with the BR toggling drew 69 uA from the rings and 132 uA with
       50 fF on both ports (calculated: 28 uA for the BR port, 12.5 uA for
       the RO port and 22 uA in the buffers). Scaled to the plan's faster
       rings that is about 170 to 200 uA, against 150 uA.
     - high
     - The stated port load is 10 fF each, about 13 uA. The supply-current
       budget names ff, -40 C with the slowest-converging challenge as the
       worst case (taffeta-ring: architecture, sections 2 and 7).
     - ``cfpuf_idd`` at nine points with 10 fF on each port and challenge
       36, whose BR makes its last edge latest, in ``signoff run
       signoff/taffeta.toml`` (``doc/benches/cfpuf_idd.md``).
     - none
   * - C3
     - The release skew depends on the edge rate of ``rst``. Splitter paths
       with different first stages gave 0 ps at tt with a 50 ps fall and
       -38 ps with a 1 ns fall (-62 ps at ss, 125 C), and the dac_bridge's
       default edge is 1 ns. With a shared first stage the edge moves it by
       5 to 7 ps.
     - medium
     - ``reset_split`` has one common input stage. The port table allows
       ``rst`` transitions of 1 ns or faster, and the benches and the
       controller drive 1 ns edges (taffeta-ring: architecture, sections 2
       and 4).
     - ``reset_skew`` with a 50 ps and a 1 ns fall, in ``signoff run
       signoff/taffeta.toml``.
     - ``taffeta:spec:reset_release_skew``
   * - C4
     - ``signoff sim`` refuses corners that the configuration does not
       declare. ``signoff sim ... --corner sf`` on a configuration with tt,
       ss and ff ends in SIGNOFF ERROR, and declaring sf and fs in the
       project's configuration would gate CI on them.
     - medium
     - ``signoff/characterise.toml`` includes the project's configuration
       and adds sf and fs at -40 and 125 C, and only ``make characterise``
       uses it (taffeta-ring: architecture, section 4.3).
     - The crossing runs of ``make characterise``, recorded in the
       datasheet.
     - ``kit:run:characterise``
   * - C5
     - Loading every ring node leaves no convergence margin at the slow
       corner. With a minimum-inverter load on every ring node, tt, 27 C gave
       a median T_BR of 28 ns with 97.5 % converged within 100 ns, and
       ss, 125 C a median of 38 ns, a 95th percentile of 109 ns and 95.0 %
       converged, at the limit before extraction adds its delay. With loads
       on T_1 and B_1b alone, ss, 125 C gave a median of 23 ns, a 95th
       percentile of 56 ns, 99.4 % converged, p1 0.51 and T_RO 6.0 ns, and
       tt, 27 C a median of 16.5 ns, a 95th percentile of 39 ns, all
       converged (longest 87.5 ns), p1 0.52 and T_RO 4.2 ns.
     - high
     - Only the two tapped nodes, both at position 1, carry a
       ``tap_buffer``, so the two inputs of every switch block stay equally
       loaded (taffeta-ring: architecture, section 2).
     - ``cfpuf_mc`` at tt in CI and the convergence row at ss, 125 C in
       ``make characterise``. The stand-in's figures were reproduced on the
       project's schematic core by ``signoff sim signoff/characterise.toml
       cfpuf_margin --schematic --samples 20`` at tt and ss
       (``doc/benches/convergence_margin.md``).
     - ``taffeta:spec:convergence``, ``kit:run:characterise``

Cases found while building the ring primitives
----------------------------------------------

These were met in steps 2 and 3 of the order of work, in the stage balance
runs and in the arrays of ``tests/check_layout.test``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 16 14

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Pending row
   * - R1
     - A reset stage balanced to ``inv_stage`` at tt, 27 C was 35 ps off at
       ss, 125 C, because its delays move differently from the inverter's
       across the corners. Every instance would see the same unbalance at a
       given corner.
     - high
     - The reset device at the rail is made as wide as the row allows and
       the ring-input devices small, which narrows the spread. The sizes
       keep the largest difference at the nine points as small as
       possible.
     - The stretch rows ``nor_rise_balance``, ``nor_fall_balance``,
       ``nand_rise_balance`` and ``nand_fall_balance`` in ``signoff run
       signoff/taffeta.toml``, and ``tests/stage_balance.test`` for the
       bench's sense.
     - ``kit:case:reset_stage_balance``
   * - R2
     - The stage before a reset stage is slower for a rising edge at the
       reset stage's input than for a falling one, by 13.9 to 30.5 ps
       before ``reset_nor`` and 0.7 to 6.5 ps before ``reset_nand`` at the
       nine points, and by 31.0 ps before ``reset_nor`` at sf, -40 C.
       Positions 4 and 8 see the same edge, so every pulse of the bistable
       ring is stretched or shrunk by both in each revolution.
     - high
     - None in the reset stage. A smaller ring-input device lowers the
       load but slows the stage itself. The delay of the whole position
       (the stage before, the switch block and the reset stage) is to be
       balanced when the reset path is sized again.
     - ``stage_balance`` prints the load figures (``nor_load_rise_ps`` and
       the others) in every ``signoff run signoff/taffeta.toml``.
     - ``kit:case:reset_stage_balance``
   * - R3
     - Cells of different widths in rows that share a rail put their rail
       contacts at different places, and cells whose n-wells start at
       different heights break the n-well to ndiff spacing where they
       abut. An array of four rows of inverters and reset stages had 71
       Magic DRC errors.
     - high
     - Every stage cell has its ndiff top at 1.80 um and its pdiff bottom
       at 2.50 um, so the n-well edge is common, and stage widths and rail
       contacts are on a 0.36 um grid.
     - ``check-layout-1.7`` in ``tests/check_layout.test``: rows of
       ``reset_nand``, ``inv_stage`` and ``reset_nor``, the upper one
       flipped and mirrored, with a ring, are clean in Magic's full rules
       and pass the layout check.
     - none
   * - R4
     - A reset stage whose input pad lay outside its outer gates left the
       end dummy more than one pitch from the row's end gate, so the layout
       check would fail any row ending in it.
     - medium
     - Both pads of a reset stage sit inside the cell, between its gates
       and the sides, with the gates 0.72 um from the sides and 1.44 um
       apart, as in ``inv_stage``.
     - ``check-layout-1.7`` in ``tests/check_layout.test``.
     - none
   * - R5
     - Two Magic generators run at once in ``build/mag`` overwrite the
       kit's device cells that they share. One extraction then read gates
       of 0.34 um for 0.35 um.
     - medium
     - The Makefile runs one target at a time (``.NOTPARALLEL``).
     - None yet. The build that showed it ran two generators from
       different sessions in the same folder.
     - ``kit:case:shared_mag_folder``

Review of the core's drawing
----------------------------

One reviewer read the specification, the plan and a description of how
step 4 draws ``cfpuf_core`` (left-to-right columns, the bottom row turned
by 180 degrees, fill dummies, tap buffers in the rows, a 91 um wrap from
S_8 back to position 1, the strip and its channel), with no other file of
the project, and gave S4-1 to S4-16 with rough estimates. S4-17 was met
while the splitter was sized. Before the core was checked, its columns
were folded, the hops padded, the tracks spread and the VDD rails strapped.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 16 14

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Pending row
   * - S4-1
     - The bottom row turned by 180 degrees makes the devices of T_p and
       B_p face opposite ways. An orientation effect in silicon (tilted
       implants) would give every instance the same T/B offset, which no
       model can show.
     - low
     - Kept. The switch block already holds mux t as mux b turned by 180
       degrees, and a mirrored bottom row would put B_p's input pad under
       the in_b line that its own output must reach, so the two rows could
       not be wired alike. The datasheet states it as a silicon risk.
     - None in simulation. The datasheet's statement.
     - ``kit:run:study``
   * - S4-2
     - The layout check sees only the row ends, so a missing fill dummy
       passes, and a ``no_dummy`` patch that removed a fill dummy would
       not be caught.
     - medium
     - ``no_dummy.patch`` removes the named dummy at the right end of the
       top row, beside T_5. The fill dummies are not required by the plan
       and are not checked.
     - signoff's faults check, ``no_dummy``, in ``signoff run
       signoff/taffeta.toml``.
     - none
   * - S4-3
     - The check asks for end dummies on every device row, and the switch
       band and strip have none.
     - none
     - The check looks only at the rows of the cells it is given, for the
       core ``inv_stage``, ``reset_nor``, ``reset_nand`` and
       ``tap_buffer``. The switch band and the strip are not matched rows.
     - ``make check-layout`` on the clean core in CI.
     - none
   * - S4-4
     - The tap buffers in the rows leave small effects: the br riser near
       RO nodes, and a clock path longer than the data path.
     - low
     - No change. The T/B comparison of the extracted nets (S4-15) covers
       the tapped nodes.
     - ``benches/net_caps.py`` on the netlist extracted by ``signoff run
       signoff/taffeta.toml``: t1 and b1 differ by 0.074 fF.
     - none
   * - S4-5
     - The 91 um wrap adds about 12 fF on one position of each ring,
       lengthening T_RO and T_BR, and with the hops may take convergence
       under 95 % at ss, 125 C.
     - high
     - The columns are folded (positions 1, 8, 2, 7, 3, 6, 4, 5), so no
       wire runs the width of the core, and the two one-column hops are
       lengthened to the others' 26.6 um, so every position drives the
       same wire.
     - The first evaluations on the extracted core, and ``cfpuf_mc``.
     - ``taffeta:spec:convergence``
   * - S4-6
     - The wire adds supply current at ff, -40 C.
     - medium
     - No fix beyond the fold. The wire is in the extracted netlist that
       ``cfpuf_idd`` runs.
     - ``cfpuf_idd`` at nine points in ``signoff run
       signoff/taffeta.toml``: 116.5 uA at most, at ff, 125 C, and
       103.4 uA at ff, -40 C (``doc/benches/cfpuf_idd.md``).
     - none
   * - S4-7
     - The wrap gave position 8 two to three times the weight of the
       others in T_BR.
     - medium
     - Every hop is 26.6 um of met3 (S4-5).
     - ``cfpuf_pair`` and the study's LMS weights.
     - ``kit:stretch:hd_inter``, ``kit:run:study``
   * - S4-8
     - With the wrap, T_8 and B_8 drove about 12 fF more than T_4 and B_4,
       putting their release 100 to 300 ps apart against the 10 ps of
       ``reset_release_skew``.
     - high
     - The hops after positions 4 and 8 are now alike, both lengthened to
       the common length.
     - ``reset_release_skew`` on the extracted core at the nine points
       with both falls, in ``signoff run signoff/taffeta.toml``.
     - ``taffeta:spec:reset_release_skew``
   * - S4-9
     - Hop tracks side by side couple BR and RO nodes, moving edges by
       15 to 30 ps.
     - medium
     - The tracks are 1.40 um apart, about four times met3's spacing, in
       gaps of 1.60 um added between the switch band and each row. No
       shield.
     - An extraction with and without coupling, run through
       ``cfpuf_mc``.
     - ``kit:case:hop_coupling``
   * - S4-10
     - ``rst_nand`` and ``rst_nor`` of unequal length, or the splitter far
       from the middle, skew the release.
     - high
     - ``reset_split`` stands in the strip near the middle between the two
       reset columns, and the shorter track is lengthened to the other's
       length.
     - ``reset_release_skew`` on the extracted core, in ``signoff run
       signoff/taffeta.toml``.
     - ``taffeta:spec:reset_release_skew``
   * - S4-11
     - The clear of ``capture_dff`` taken from the port releases one
       buffer delay after ``rst``.
     - low
     - No change. The first BR rise comes several stage delays later.
     - The first evaluations on the extracted core.
     - ``kit:case:capture_clear``
   * - S4-12
     - The supply pins were not placed, the taps sit beside ``rst``, and
       c1 to c7 differ from the plan's c[1:7].
     - low
     - ``VDD`` and ``VSS`` are labelled on the switch band's rails. The
       ports are named c1 to c7 because ngspice reads ``c[1]`` as a vector
       index. The port order along the edge is unchanged.
     - signoff's lvs of ``cfpuf_core`` in ``signoff run
       signoff/taffeta.toml``.
     - none
   * - S4-13
     - VDD rails run out to the sides would short to the ring, and
       nothing joined the three VDD rails.
     - high
     - The n-well ties stand inside the ring at its clearance, as
       ``tf::guard_ring`` draws them, and two met2 straps, one at each
       side, join the VDD rails of the strip, the switch band and the top
       row.
     - signoff's drc and lvs of ``cfpuf_core`` in ``signoff run
       signoff/taffeta.toml``, Magic's DRC count of the ring alone and
       round one ``inv_stage`` in ``tests/guard_ring.test`` (cases 1.1 and
       1.2), and ``make check-layout`` for the closed ring.
     - none
   * - S4-14
     - The ring nets and reset outputs had no fixed names in the layout.
     - medium
     - Every ring net (``t1`` to ``t8``, ``b1a``, ``b1`` to ``b8``,
       ``ti1`` to ``ti8``, ``bi1`` to ``bi8``) is labelled in the top cell,
       and the instances have fixed names.
     - ``reset_skew`` probes ``t4``, ``b4``, ``t8`` and ``b8`` on the
       extracted core in ``signoff run signoff/taffeta.toml``.
     - none
   * - S4-15
     - Nothing measured the T/B differences of the core's wiring. The
       select lines crossed only the bottom tracks.
     - medium
     - The select lines run on above the band's centre as far as they
       reach below it, and the ``ro`` line as far up as ``br`` comes down.
       ``benches/net_caps.py`` lists the extracted capacitance of each
       T/B pair of ring nets. A bench of T_RO without mismatch, with single
       positions swapped, is still to be built.
     - ``benches/net_caps.py`` on the netlist extracted by ``signoff run
       signoff/taffeta.toml`` (the largest difference is 0.117 fF, ti5
       against bi5), and the swapped-position bench.
     - ``kit:case:swapped_positions``
   * - S4-16
     - The strip and the tap buffers share the rows' rails, so rail bounce
       follows one ring.
     - low
     - No change at this size.
     - None.
     - none
   * - S4-17
     - Met while sizing ``reset_split``: B_4 is not held by reset. In the
       RO's reset state its input (B_3's output) is low, so the NAND's
       output is high of itself and first falls when the RO's first edge
       arrives, 0.86 to 1.62 ns after release on the schematic. The
       project's row ``reset_release_skew`` over T_4, B_4, T_8 and B_8 can
       therefore not be met by any sizing.
     - high
     - The plan's row now names the three outputs that leave reset by
       role, at challenges 0 and 1 (D1, E4), and ``reset_skew`` no longer
       waits for the RO's NAND stage.
     - ``reset_release_skew`` on the extracted core, in ``signoff run
       signoff/taffeta.toml``.
     - ``taffeta:spec:reset_release_skew``

Review of the drawn core
------------------------

The core as it landed in step 4 was built from a clean clone, extracted by
``signoff extract`` and run through the project's margin bench (``signoff
sim signoff/characterise.toml cfpuf_margin``, 20 ps step, 200 ns after
release, 10 fF on each tap port) with signoff's samples 1 to 6 at tt, 27 C
and 1 to 2 at ss, 125 C. The drift trials ran the same decks on copies of
the extracted netlist with four nfet widths changed and the same seeds, so
each trial pairs with its baseline evaluation by evaluation. D1 to D4
changed the plan. One reviewer then read the requirements and the changed
plan with the records of those runs, ran two more ngspice runs of the
extracted core, and gave E1 to E5.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 16 14

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Pending row
   * - D1
     - The release-skew row includes an output that reset never holds. At
       challenge 0, B_4 (the RO's NAND) has a low input in reset, so its
       output is high of itself and first falls with the RO's first edge,
       0.86 to 1.62 ns after release on the schematic and about 3.2 ns on
       the extracted core at tt. At ss, -40 C with the 1 ns fall it does
       not fall within the bench's 8 ns, and that run gives no value.
     - high
     - The row holds the three outputs that leave their reset level at
       release, named by role (E4). The limit stays 10 ps (taffeta-ring:
       architecture, section 2). ``reset_skew`` releases the core at
       challenges 0 and 1 and takes each output's first crossing after the
       release. It reads 4.9 to 13.0 ps at the 18 runs (X1).
     - ``reset_skew`` at nine points with both falls, in CI, and
       ``tests/reset_skew_bench.test`` on a stand-in core.
     - ``taffeta:spec:reset_release_skew``
   * - D2
     - The drawn ring is 2.7 times slower than its schematic, and its
       convergence fails the row at tt. Extracted at tt, 27 C, T_RO is
       11.16 ns against 4.11 ns on the schematic, with 5.5 to 5.9 fF of
       wire on every switch output net and 2.6 to 3.2 fF on every element
       output, against about 2.6 fF of gate. Without mismatch the BR still
       toggles at 200 ns (challenges 0 and 27). With mismatch, 96
       evaluations (6 samples of 16 challenges) gave 92.7 % converged
       within 100 ns, a median T_BR of 43.9 ns, a 95th percentile of
       116.8 ns, the longest 197.7 ns and p1 0.552. At ss, 125 C, 32
       evaluations (2 samples) gave 87.5 %, a median of 44.9 ns and T_RO
       15.49 ns. The schematic core had 100 % and 99.4 %.
     - high
     - The core is drawn for short hops, with the column pitch set by the
       ring elements, and the RO period target follows from the slow
       corner (E2; taffeta-ring: architecture, section 2). Redrawn with
       4.32 um columns set by a narrower switch block, T_RO is 9.89 ns at
       tt, 27 C and 13.81 ns at ss, 125 C, about 81 % of the wiring
       remains, and samples 1 to 6 converged in 83.3 % (tt) and 74.0 %
       (ss, 125 C) of their evaluations (convergence margin, section The
       drawn core).
     - Extracted margin runs at tt and at ss, 125 C in the issue that
       redraws the core, and ``cfpuf_mc`` in CI.
     - ``kit:case:ring_wiring``, ``taffeta:spec:convergence``
   * - D3
     - A narrowing last BR pulse can miss the capture flip-flop. On the
       schematic core 16 of 320 evaluations at tt and 22 of 320 at ss,
       125 C kept an earlier capture, their last pulses 56 to 280 ps wide
       at the port at tt, and the flip-flop needs 704 ps of clock high at
       ss, 125 C after extraction. On the first drawn core at tt, 5 of 96
       evaluations have a ``resp`` that differs from the RO tap at the last
       BR rise.
     - medium
     - The law's T_BR comes from the flip-flop's characterised minimum
       clock widths (E5). Marginal evaluations are listed and go into the
       noise bench, and the clock path is sized for at most 250 ps at tt
       and 400 ps at ss, 125 C (taffeta-ring: architecture, section 4.2).
     - A ``capture_dff`` pulse-width bench at nine points, and the law
       row's post-script tests.
     - ``kit:case:runt_capture``
   * - D4
     - The balanced ring has a long tail, and a small systematic drift
       shortens it. The BR's boundaries close by the alternating sum of
       rise-minus-fall delays around the ring. Mismatch makes that sum
       random and T_BR grows as its inverse, so some evaluations sit near
       a zero sum. With the nfets of the inverters of positions 2 and 6
       (T and B alike) widened from 0.42 to 0.46 um, T_BR without mismatch
       was 42.8 ns (59.6 ns at 0.44 um, 26.7 ns at 0.50 um). With
       mismatch, the same 96 evaluations at tt went from 92.7 % to 96.9 %
       converged (7 fixed, 3 new ones not converged), the median T_BR from
       43.9 to 27.1 ns, p1 from 0.552 to 0.448 and the inter-instance
       distance over 15 pairs from 0.487 to 0.479. At 0.50 um, 97.9 %
       converged, with a median of 21.4 ns, the longest 123.8 ns, p1 0.427
       and a distance of 0.454. A stronger drift pulls T_BR together, so
       the RO's phase at T_BR, and the response with it, grows alike
       across instances. At ss, 125 C the 0.46 um change took 32
       evaluations from 87.5 % to 84.4 % (four fixed, five new), so a
       drift set at one corner can cancel the ring's own systematic part
       at another.
     - high
     - The BR's drift is a stated design figure, chosen from a recorded
       sweep on the extracted core at tt, 27 C, ss, 125 C and ff, -40 C
       that holds convergence, bias and the inter-instance distance
       together at all three (taffeta-ring: architecture, section 2).
     - The sweep with its runs, ``cfpuf_mc`` in CI, and ``make
       characterise`` at ss and ff.
     - ``kit:case:br_drift``
   * - E1
     - A drift sized at tt flips with the corner. On the extracted core
       without mismatch at challenge 0, sf, -40 C, the BR converges at
       74.6 ns (settling at 0) with 0.42 um and still toggles at 205 ns
       with 0.46 um. The reset stages' share of the alternating sum is
       -15 ps at tt, -29 ps at ss, -40 C and -42 ps at sf, -40 C (stage
       balance figures), most of it the load of ``reset_nor`` on the stage
       before it. At ss, 125 C the 0.46 um change lost one more evaluation
       of 32, and p1 fell from 0.469 to 0.406.
     - high
     - The ring's own part is removed first, by balancing the reset stages
       and the stages before them under the core's load. The drift is then
       stated as the nominal T_BR and settled state at the nine points and
       at sf and fs, -40 and 125 C, with one sign and a band at all of
       them, and is swept with mismatch at tt, 27 C, ss, 125 C, ss, -40 C,
       sf, -40 C and ff, -40 C (taffeta-ring: architecture, section 2).
     - The drift sweep with its runs, and ``make characterise`` at the
       crossings.
     - ``kit:case:reset_stage_balance``, ``kit:case:br_drift``
   * - E2
     - The 7 ns RO target fits neither the wiring rule nor the slow corner.
       Wire adds 7.05 ns to the schematic's 4.11 ns, so half the wire gives
       at least 7.6 ns. T_BR scales with T_RO (2.66 times against 2.72
       times). At 7 ns, T_RO at ss, 125 C is about 9.7 ns and the window
       10.3 periods, and the shares converged within 10.3 periods were
       93.8 % (ss), 90.6 % (ss, 0.46 um) and 94.8 % (tt).
     - high
     - The target comes from the slow corner's tail. 97 % converged within
       12.6 periods (tt and ss pooled), so T_RO is at most 7.9 ns at ss,
       125 C, about 5.7 ns at tt. With the ring nets' wiring scaled in a
       copy of the extracted netlist, T_RO at tt, 27 C was 8.07 ns at half
       and 6.51 ns at a quarter, so 5.7 ns needs about an eighth of the
       first drawing's wiring. A quarter holds 95 % at ss, 125 C (the
       pooled 95th percentile was 10.7 periods), and the drift gives the
       rest of the margin (taffeta-ring: architecture, section 2).
     - The redrawn core's extracted T_RO at tt and at ss, 125 C, and
       margin runs.
     - ``kit:case:ring_wiring``
   * - E3
     - The budgets cannot fit CI's hour on two cores. With two cores and
       four faults the bias fault reruns 20 ``cfpuf_mc`` samples on one
       core, 40 minutes at 2 core-minutes a sample, after 25 minutes of
       checks (40 core-minutes of ``cfpuf_mc``, 10 of ``reset_skew``), so
       65 minutes pass before the other benches and the builds. The
       0.46 um runs scaled to a 7 ns ring cost about 2.2 core-minutes a
       sample.
     - high
     - At most 1 core-minute a ``cfpuf_mc`` sample, and 0.6 on two cores,
       where 30 times a sample's cost plus half the other benches and the
       builds must fit in 60 minutes. Each issue that adds a bench times a
       whole two-core run (taffeta-ring: architecture, section 7).
     - The timed two-core CI run in each closing note.
     - ``kit:run:ci_budget``
   * - E4
     - The release row by element never measures the BR's NAND when it is
       B_4. The BR passes T_4 when c1 xor c2 xor c3 is 0 and B_4 otherwise
       (64 of 128 challenges, and 8 of the 16: 9, 18, 36, 63, 73, 82, 100
       and 127). ``reset_skew`` ran challenge 0 only, and ``rst_nand``
       already couples 0.128 fF onto b4 against 0.106 fF onto t4.
     - medium
     - The row is defined by role (the BR's NAND and NOR, the RO's NOR),
       released at challenges 0 and 1, and the larger figure is kept
       (taffeta-ring: architecture, section 2).
     - ``reset_skew`` at both challenges in CI.
     - ``taffeta:spec:reset_release_skew``
   * - E5
     - The law's capture rule misses most of the measured capture misses.
       At tt, sample 5, challenge 64, ``resp`` is 0 and the BR settles high
       after a last rise at 54.715 ns with the RO tap at 1.2 V, its RO edge
       1.3 ns earlier. That high pulse never ends, so a rule on the last
       high pulse keeps the edge and calls the bit good. Eleven of the 13
       misses in the five run sets end so. The record held only the last
       rise, and the post script cannot read a minimum from another bench.
     - medium
     - The minimum clock low and high of ``capture_dff`` through
       ``tap_buffer`` are characterised at nine points and committed. The
       controller records the last low and high widths and the last rise
       that meets both, and a bit within 20 % of either minimum is listed
       as marginal (taffeta-ring: architecture, section 4.2).
     - The pulse-width bench, and the law row's post-script tests on
       records made for the test.
     - ``kit:case:runt_capture``

Release on the extracted core
-----------------------------

Met while sizing ``reset_split`` and the reset feeds on the core redrawn for
short hops, with ``reset_skew`` at the 18 runs. The trials of X1 and X2 ran
the bench on copies of the extracted netlist with device lines or coupling
capacitors edited (scripts not committed); the chosen form was then drawn,
extracted by ``signoff sim signoff/taffeta.toml reset_skew`` and tuned by
generator parameters in the same way. "Need" is the delay that, added to the
BR's NAND stage at both challenges, would make the larger spread least.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 16 14

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Pending row
   * - X1
     - A fixed delay in the splitter cannot follow the reset stages. The
       NOR stage's rise through two series pfets is nearly constant over
       temperature, while the NAND stage's fall through two series nfets
       slows with it, so on the extracted core the NAND stage needs 33 to
       118 ps of extra delay, 3.4 times more at ss, -40 C than at ff,
       125 C. The splitter as sized on the schematic left the three
       outputs 37 to 130 ps apart, T_4 first at every point.
     - high
     - Candidates, by the range of the need over the 18 runs (the spread
       of the need is what no single delay removes): the present form,
       widths from the schematic, 33 to 118 ps (85); a linear fit over its
       16 widths found no set within the row at widths a row can hold;
       its last stages as series pairs, -12 to 65 ps (77); its last stages
       three times stronger, 14 to 147 ps (133); the ring's reset stages
       with the input device at the rail, 29 to 109 ps (80); c's nfets and
       b's pfets with L = 0.70 um, -83 to -46 ps (37); copies of the ring's
       reset stages in each path (a NAND copy first in the NOR path, a NOR
       copy last in the NAND path), -17 to 7 ps (24), and 18 ps when drawn.
       The copies were chosen (reset_split) and their sizes tuned on the
       drawn core to a worst of 13.0 ps; the rest of the need is a
       difference between ff and ss of about 10 ps that every width tried
       moves alike.
     - ``reset_skew`` in CI; its 18 figures are in the reset_skew bench
       page.
     - ``taffeta:spec:reset_release_skew``
   * - X2
     - The RO's NOR stage leaves reset after the BR's at every point. Its
       output always drives ``bi1``, B_1a's input, and ``rst_nor`` couples
       to ``bi1`` through B_8's reset gate, which abuts B_1a's input in the
       bottom row, while T_8's reset gate faces a ``dummy_end``. At about
       37 ps a fF of reset-net coupling on a NOR output, 0.23 fF gave a
       lag of 5.1 to 14.5 ps. The B feeds also ran in the row gap over
       B_8's and B_4's own pins (``rst_nand`` to ``bi4`` 0.30 fF against
       0.02 fF to ``ti4``), which made the BR's NAND stage at challenge 1
       4.3 to 8.5 ps faster than at challenge 0.
     - high
     - The reset feeds reach the T and B pins from outside the cells: the
       B pins straight from the channel, the T pins through a jog to the
       right, so no feed runs over its partner's pins. With the splitter
       as drawn, the lag is 3.2 to 7.5 ps and the NAND's difference
       between the challenges 0.5 to 1.8 ps, with 0.15 fF left on
       ``bi1``. The rest needs a
       placement change at position 1 (a fill dummy between B_1a and B_8,
       or B_1's inverters in the other order), which moves the output
       alignment of B_1b and was not made.
     - ``reset_skew`` in CI, ``benches/net_caps.py`` on the extracted
       core.
     - ``taffeta:spec:reset_release_skew``
   * - X3
     - The reset nets do not match. On the redrawn core ``rst_nor`` carries
       12.2 fF and ``rst_nand`` 14.7 fF of wiring in all, and both still
       couple to challenge lines (``rst_nand`` 2.2 fF to ``c3``, 2.0 fF to
       ``c4`` and 2.0 fF to ``parity``, ``rst_nor`` 3.7 fF to ``parity``),
       against the plan's rule of well under 1 fF and no challenge line
       beside them. The channel tracks are still lengthened to one length,
       but the splitter's output joins and the feeds are not.
     - medium
     - None yet. The splitter is tuned with this wiring in place, so the
       mismatch is inside the 18 figures, but a load that does not move
       with the reset stages' drive can shift with the corner.
     - A sum over the extracted netlist of ``signoff run``.
     - ``taffeta:spec:reset_release_skew``
   * - X4
     - A reset stage's inner node keeps the last evaluation. The node
       between the series pair is set in reset through the ring-input
       device, which passes the weak level (a pfet passing a low in the NOR
       stage, an nfet passing a high in the NAND stage), so it stops near a
       threshold and then moves only by leakage. With ``rst`` held 8 ns,
       the BR's reset stages started 17 to 29 mV apart in two evaluations
       of one challenge, and a sample whose BR converged near 100 ns gave
       T_BR 6 ns apart with opposite responses.
     - high
     - Proposed: the reset device at the output side and the ring-input
       device at the rail, in the ring's reset stages and their copies in
       the splitter, so that the inner node sits on the rail in reset. A
       trial of that order on the extracted netlist moved the need by about
       10 ps and left its spread alone. It changes the stages' balance
       (R1, R2), so it was not made here.
     - ``repeat_challenge`` at ss, 125 C (doc/benches/repeat_challenge.md).
     - ``kit:case:reset_min_time``
   * - X5
     - The ring's own drift was not removed. The reset stages and the
       stages before them were not rebalanced under the core's load.
     - high
     - Not done in this step. Without mismatch the BR's low pulses at the
       tap grow by about 18 to 340 ps every two revolutions over the 13
       points, with one sign (a trial measure on the netlist extracted at
       the start of this step, before the feeds and the splitter changed).
       In trials on it, ``reset_nor``'s ring-input pfet at 0.61 um instead
       of 0.68 um lowered that growth by 55 to 172 ps, and its nfet at
       0.50 um instead of 0.56 um raised it by 35 to 129 ps at 12 points
       (at sf, -40 C the BR settled too soon for the measure), so the two
       devices set the drift's size and its spread over the corners.
     - ``cfpuf_drift`` at the 13 points (convergence margin page).
     - ``kit:case:reset_stage_balance``, ``kit:case:br_drift``

Switch blocks in the extracted core
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 16 14

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Pending row
   * - W1
     - Unequal top and bottom hop wiring put S_2 to S_8 over 2 ps in place.
     - high
     - Paired hop tracks over the same columns. S_8 and S_1 still miss, at
       position 1's asymmetry.
     - ``core_skew``
     - ``taffeta:spec:core_skew``

Response as the controller reads it
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 16 14

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Pending row
   * - V1
     - At ss, 125 C a third of the BRs still toggle at the read, and their
       captures share one RO phase, so p1 fell to 0.353.
     - high
     - ``inv_drift`` at positions 2 and 6 adds a systematic drift.
     - ``cfpuf_window``
     - ``taffeta:spec:bias``
