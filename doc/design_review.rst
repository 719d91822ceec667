Design review
=============

Before any design work, reviewers who had only the requirements and the architecture worked concrete
cases through it. A second set of cases, found by reading the architecture and the specification
without simulation, added S1 and S2. V1 was found by reading the first landed LEF, and V2 to V5 by
reading the architecture again after widening and composed large cells were added to it. V6 was
found by simulating the first drawn DRORX1, and V7 to V10 by reading the rail-balance plan that V6
led to. F1 was found by reasoning about the first block's handshake when it was built. D1 was
found by routing a dense datapath of the first four cells, and N2 by one reviewer of the plan change
that grew the first block to fill its core. P2 to P4 were found by one reviewer of the plan change
that put the CI stages side by side. T1 was found by running every side state at the corner points
of the tables. Each row
gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. A row is marked covered only when that test or run exists and passes.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 25 7

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Covered
   * - R1
     - high
     - A top-level schematic netlists with ``**.subckt`` as a comment, so LVS and extraction find
       no subcircuit, and the kit's xschemrc writes the netlist to simulations/.
     - The netlist step passes ``set top_is_subckt 1`` and ``-o build/netlist`` and stops on a
       netlist without ``.subckt NAME``.
     - ``tests/test_netlist.py`` (netlist without ``.subckt``), lvs passing for C2X1 in
       ``make test``.
     - yes
   * - R2
     - high
     - RSLATRX1 as a Liberty ``latch`` group stops the pre-synthesis Yosys read of
       OpenROAD-flow-scripts, and OpenSTA gives it no path from S.
     - RSLATRX1 is a statetable, tried first as a stub with signoff, OpenSTA and that Yosys read.
     - ``tests/test_liberty.py`` makes the flow's Yosys read on every committed Liberty file and
       fails on a cut one; the stubs and the generated files passed signoff's liberty and logic
       checks on 2026-12-20 (``doc/liberty.rst``). ``make block`` synthesises the first block
       with the flow's Yosys and the committed typical Liberty, and its netlist keeps
       RSLATRX1 as the alarm latch (``make block block-test`` on 2026-12-20, ``doc/block.rst``).
     - yes
   * - R3
     - high
     - Characterisation counted by input events misses the four sweeps each DRFAX1 data rail
       needs, so the full adder alone costs 80 to 100 core-minutes.
     - Sweeps are counted per input edge and side state, the slowest side state is searched
       outside CI and committed, and a rise shares its run with the return edge.
     - ``make sidestates`` writes ``cells/NAME/sidestates.json`` for the four first cells, CI
       sweeps only those states (22 to 28 sweeps a corner, each rise with its return edge), and
       ``.ci/run`` prints the characterisation's stage time and core-minutes. The four cells took
       19.3 core-minutes at two corners in ``.ci/run`` on 2026-12-20, over the limit of ``doc/spec.rst``
       (``budget:characterisation`` in ``signoff/pending``). Still open: the one-corner timing of DRFAX1.
     - partly (DRFAX1 open)
   * - R4
     - medium
     - A template test that fails when two kit cells disagree fails on the kit as shipped,
       because dfrbp_1 differs and merged tap polygons measure wrong.
     - The reader measures inv_1, nand2_1 and fill_1 unmerged, records dfrbp_1 as a variant,
       and ``library.abuts`` names dfrbp_1.
     - ``tests/test_template.py``, abutment passing for C2X1 against dfrbp_1 in ``make test``.
     - yes
   * - R5
     - medium
     - A dropped-minterm patch that deletes devices stops the build, and sampled logic vectors
       can miss the one code in 27 that shows it.
     - Fault patches reconnect nets and keep every device, and DRFAX1 gets its own vectors.
     - The three fault entries passing in signoff. rs_set_dominant and c2p1_swapped reconnect
       nets and keep every device, and both were caught by logic in ``signoff run`` on 2026-12-20.
       Still open: DRFAX1's dropped minterm and its vectors.
     - partly (DRFAX1 open)
   * - L1
     - high
     - A held state has a loop gain far below 1, so a gain rule would accept no supply as VRED.
     - Held means that sweeps from a written 1 and a written 0 each keep the node within 10% of
       its rail.
     - ``tests/test_hold.py``: the drawn C2X1 holds both written values at 1.20 V and is lost
       below 0.30 V at tt and 25 C; a node 1% inside and 1% past the rule each way; the transient
       check of ``make hold`` (``doc/hold.rst``).
     - yes
   * - L2
     - high
     - Disagreeing inputs force RSLATRX1 and C2P1X1, and the latch's only hold state is never
       swept.
     - Hold cases come from each statetable, and forced vectors are refused.
     - ``tests/test_hold.py``: RSLATRX1 gives exactly S = R = 0 with Q at 1 and at 0, C2P1X1
       exactly A = 1, BP = 0, and five forced vectors are refused.
     - yes
   * - L3
     - high
     - Hold is worst at sf and 125 C, and below 1 V switching is slowest at -40 C, so an ss 125 C
       reduced corner is neither worst case.
     - Hold is swept over five processes and three temperatures, and the slow reduced corner is
       ss_VRED_m40C.
     - ``make hold`` in CI writes ``doc/hold.rst`` over the five processes at -40, 25 and 125 C
       (the first case is lost at sf and 125 C); ``signoff run`` passes logic at ss_VRED_m40C.
     - yes
   * - L4
     - medium
     - A fresh machine fails at setup: the python3.12 shim refuses without a version file,
       xschem drops netlists with an empty HOME and passes a missing symbol, and the inherited
       PDK loads no transistor model.
     - ``.python-version``, a stamp after ``kpex --help``, ``$HOME/.xschem`` created, one xschem
       run at a time with instances compared, and ``PDK=ihp-sg13g2`` exported.
     - ``.ci/run`` on a clean clone with an empty HOME, ``tests/test_netlist.py`` (missing
       symbol, empty HOME).
     - yes
   * - B2
     - high
     - Sign-off was budgeted at 34 core-minutes, far below what DRFAX1's arcs, logic, Monte
       Carlo and code-study faults need, and four cells already cost about 120 core-minutes and
       31 minutes of wall time a landing, DRORX1 taking 54 of the characterisation's 57.6.
     - The line is restated and measured on the first cells. The characteriser runs a return edge
       only where a figure is read from it and finds every leakage state in one copy of the cell,
       and the stages run side by side on fixed shares of the cores (P2 to P4).
     - ``.ci/run`` prints every stage's core-minutes, ``signoff run`` included: 26.0 for sign-off
       and 120 for the whole run on a clean clone of 035c609 (2026-12-21, 8 cores, README, CI).
       ``tests/test_characterise.py`` checks on the written decks that a sweep with an arc on its
       return edge keeps the whole return window and one without keeps it at the lightest load
       only; ``tests/test_leakage.py`` holds each one-copy leakage state to a separate operating
       point of that state alone. ``python -m sluice.characterise`` on 2026-12-21 took 32.9
       core-minutes against 65.6 before, with every delay, transition, capacitance and energy
       line as committed (``doc/liberty.rst``, Cost). Still open: the characterisation (35.3 in
       CI) and the block (40.4) stand over their limits of 15, and leakage at ss_VRED_m40C moved
       by up to 1.3e-4 (``signoff/pending``).
     - partly (budgets open)
   * - B3
     - high
     - Default ngspice step control moved a C-element delay by 9.7%, beyond the 5% or 2 ps arcs
       bar.
     - ``[spice] options = "reltol=1e-4 trtol=1"`` in ``signoff/sluice.toml``, read by the
       characteriser too.
     - The options line in ``signoff/sluice.toml``, read by the characteriser;
       ``tests/test_characterise.py`` halves the step at one table point (0.45 ps); signoff's arcs
       check passing for the four cells at both corners on 2026-12-20. The full-table study finds
       moves above 0.5 ps at some heavy-load points (``characterise:half_step`` in
       ``signoff/pending``).
     - yes
   * - B4
     - medium
     - No hold failure in 30 samples bounds the failure rate only below about 10%.
     - Each sample prints its hold limit, bound at three sigma against VRED less a guard.
     - Mismatch rows in signoff and the mismatch report.
     - no
   * - S1
     - high
     - In adder4 a short RST pulse clears the latches while a carry or alarm insert still holds
       11, so a full adder sets its latch again. At 0.6 V, ss and -40 C two inverter stages take
       3.1 ns, and a long reset in Icarus hides it.
     - RST stays high, with inputs at clear, until every output and the alarm-detect result are
       low, and the minimum width is simulated at ss_VRED_m40C (``doc/spec.rst``, Reset).
     - A simulation of the adder4 reset at that width (``study:reset`` in ``signoff/pending``).
     - no
   * - S2
     - medium
     - Two handshakes per bench write only two of DRFAX1's eight minterm C-elements, so the
       spread and hold limit can pass while an untested code fails.
     - Benches measure every data code and sweep hold on every internal state node
       (``doc/spec.rst``, Mismatch coverage).
     - The mismatch benches (``study:mismatch`` in ``signoff/pending``).
     - no
   * - V1
     - medium
     - ``lef write -hide`` gave C2X1 a VSS pin of 0.32 um by 0.44 um, with the rest of the rail as
       OBS, and each signal pin one bar, so a router or power grid that connects by the pin sees
       a fraction of the net. Without ``-hide`` Magic puts GatPoly into the PIN.
     - ``lef write -nomaster`` with ``port shape abutment`` on the rails: each PIN holds all of
       its net's Metal1, the rails whole, and no GatPoly (``doc/lef.rst``). The LEF step checks
       every pin against its net in the GDS.
     - ``tests/test_lefcheck.py``: the earlier C2X1 LEF (``tests/cases/lef/C2X1_hide.lef``)
       fails on VSS, a pin 5 nm short fails, an exact copy passes; signoff's lef and rebuilt
       checks passing on ``lef/C2X1.lef`` in ``make test``.
     - yes
   * - V2
     - high
     - The platform's power grid places a Metal1-to-TopMetal1 via stack, with a Metal2 piece about
       2.2 um by 0.44 um, on every followpin under a TopMetal1 strap before placement. A
       double-height cell with Metal2 across its middle rail at that place shorts VDD to a
       signal, which routed LVS reports.
     - The middle rail is crossed in GatPoly through a gap in the well tap. Cell Metal2 keeps
       0.43 um from every rail's centre line and leaves each pin's Via1 positions free. The
       drawing library checks both on every cell it draws, and the LEF covers Metal2 with OBS.
     - ``tests/test_keepout.py`` (Metal2 at 0.43 um from each rail passes, 5 nm closer fails, a
       long run within 0.46 um fails, Metal2 over or beside a pin's Via1 position fails);
       ``tests/test_compose.py`` (the frame's tap gap at a crossing); DRORX1 drawn under that
       check in ``make views`` and passing drc, abutment, lvs and lef in ``signoff run``; the
       placement probe with DRORX1 fixed under the VDD and the VSS strap, 0 kit DRC errors and no
       Metal2 touching the grid (``doc/block.rst``, 2026-12-20). The probe found the grid's Metal2
       piece to be 1.84 um by 0.29 um, narrower than stated here. The first block fixes one
       DRORX1 under a VSS strap and one under the VDD strap, and its routed GDS passed signoff's
       routed DRC and LVS on 2026-12-20 (``doc/block.rst``).
     - yes
   * - V3
     - high
     - Fault copies redraw at a floorplan setting chosen for the clean netlist only, so a patched
       netlist may not route, and a crash is no catch.
     - A setting is accepted only when the clean and every patched netlist route at it. The
       dropped minterm's OR input is tied to its off level.
     - ``tests/test_faults.py`` applies each patch to a copy, checks that it moves only the named
       terminals and keeps every device, and draws the patched netlist at the recorded floorplan;
       both fault entries passing in ``signoff run`` on 2026-12-20. No fault is planned for DRORX1,
       so its setting needs only the clean netlist, which ``make views`` draws on every run. Still
       open: DRFAX1's fault.
     - yes for the four first cells
   * - V4
     - medium
     - Mismatch at every code was not in the sign-off time budget, and hold rows at a hot slow
       corner would need a fifth corner with Liberty for every cell.
     - Hold rows run at tt_VRED_25C for the spread, which VRED adds to the hold study's
       worst-corner limit. One DRFAX1 sample is timed first.
     - Stage times in ``.ci/run`` after the mismatch benches exist.
     - no
   * - V5
     - medium
     - With an alarm latched, RST could fall while done was still high, and an environment that
       sends data on RST low reads the stale done as an acknowledgement.
     - RST stays high until done is low too (``doc/spec.rst``, Reset), and power-up follows the
       same rule.
     - A simulation of the adder4 reset at the minimum width at ss_VRED_m40C.
     - no
   * - V6
     - high
     - The first DRORX1 had 8.56 fF of wiring on m10 against 4.44 fF on m01, and its rise delay ran
       245.6 to 272.3 ps over the data codes, its return 384 to 425 ps and its own energy 66.3 to
       78.3 fJ a cycle. Nothing measured this, and nothing listed it as unmet.
     - The rail-balance study binds delay per edge and summed energy per data code to 5% of their
       mean (``doc/spec.rst``, Rail balance). DRORX1 was redrawn with a floorplan chosen for alike
       wiring in each mirror group. A miss stands in ``signoff/pending``.
     - ``make balance`` in CI writes ``doc/balance.rst``. On 2026-12-20 the redrawn cell's data
       codes spread at most 1.7% in rise delay, 3.0% in return delay and 1.6% in energy. Run the same
       day on the first drawing's extracted netlist (``python -m sluice.study.balance
       --netlists``), the study gave a rise of 245.5 to 272.3 ps, a return of
       380.5 to 427.7 ps and a cell energy of 66.2 to 78.1 fJ, with the same wiring figures.
       ``tests/test_balance.py`` holds the study's limits, pending rows and failures.
     - yes
   * - V7
     - high
     - In the first DRORX1, Z1's OR took m01, m10 and m11 at different places of its PMOS stack,
       so no layout could bring the return delay within 5%. The plan also claimed that DRORX1's
       delay does not depend on its data.
     - The minterms enter each stack at the supply end, and the alarm and tied inputs next to the
       output. The study runs on the schematic before drawing, within 3% to leave a margin for
       wiring. ``doc/cells.rst`` gives the measured spread in place of the claim.
     - ``make balance-schematic`` on 2026-12-20: the return delay over the data codes went from
       9.0% to 2.5% of the mean with the new order, and every data figure was within 3%.
       ``tests/test_compose.py`` checks the order in the netlist.
     - yes
   * - V8
     - medium
     - The energy bound counted only the cell's own supply, while code-dependent input wiring
       moves charge onto the input drivers, partly in the opposite sense.
     - The study integrates the cell's and the drivers' supplies apart, tables both, and binds the
       sum. The hand check is on the sum.
     - ``doc/balance.rst`` tables both parts. ``tests/test_balance.py`` compares one summed energy
       with C times V squared of the nets that switch, within 30%.
     - yes
   * - V9
     - medium
     - A rule of mirror nets within 10% failed on tiny nets and had no meaning where rails differ
       in fan-in.
     - Wiring is tabled by mirror group, as C times V squared beside the cell's energy, to explain
       a miss. The binding limits are delay and summed energy.
     - The mirror-group table of ``doc/balance.rst``, and the wiring tests of
       ``tests/test_balance.py``.
     - yes
   * - V10
     - medium
     - Alarm codes were unbound, yet after an alarm on one pair the output timing depends on the
       other pair's data.
     - For each alarm position and each pair arriving last, the two codes that differ only in the
       other pair's data are bound to 5% of each other. DRORX1 misses on the rise where the alarm
       pair arrives last: the minterm that the other pair's data completes pulls the same NOR
       down beside the alarm term, so one rail rises through one device in one code and two in
       the other. That race belongs to the OR structure, and widening the alarm NMOS threefold on
       the schematic only brought the worst spread from 17.2% to 10.4% (the study's schematic run on
       an edited copy of the netlist, 2026-12-20). Two returns miss too,
       because the term that releases the NOR last sits at another place of the stack.
     - The study's alarm figures in CI. Six misses (5.4% to 19.0%, ``make balance`` on 2026-12-20)
       stand as
       ``balance:DRORX1:alarm_*`` rows in ``signoff/pending``.
     - partly
   * - F1
     - medium
     - In the first block, an alarm on one pair while the other pairs carry data reaches Z
       through the tree while it sets the latch. ACK stays low only if the latch path (alarm
       detect, latch, inverter) lowers C2P1X1's plus input before the completion of Z rises, so
       ACK under an alarm rests on a timing assumption and not on speed independence. The kit
       cells' Verilog models have zero delay, so the testbench decides that race on the models
       of the library cells alone.
     - In the eight-bit first block ACK waits for the output stage as well, so the latches set
       at least 1.08 ns before it could rise (OpenSTA with the Liberty delays at tt_1p20V_25C,
       ``doc/block.rst``). The assumption is stated there. A later block that must not acknowledge
       under an alarm in any order needs the alarm in the completion itself.
     - ``make block-test``: the testbench puts an alarm on each pair with the others carrying
       data and fails if ACK rises, on the source and the final netlist, at the models' delays.
       ``block/first/ack_margin.tcl`` (outside CI) measured at least 1.076 ns on the source
       netlist and 1.150 ns with the routed parasitics at tt_1p20V_25C (2026-12-21,
       ``doc/block.rst``). No run covers the margin at other corners.
     - partly
   * - D1
     - high
     - The first block sat at 7.8% utilisation, so nothing tested pin access at density. A datapath
       of the four first cells (the dense probe) kept two detailed-route violations at library pins after 20
       iterations at 55% and 75% utilisation, each with a kit DRC marker: a Via1 pad on C2X1's Z,
       whose 0.16 um strip lay 0.09 um from the cell's side, came 0.14 um from an abutting
       and2_1's pin, and a router patch on DRORX1's A0 ended 0.09 um from the cell's Metal2. Eight
       pins held a whole Via1 pad on a line only, and pin access took 16 times as long as on kit
       cells.
     - The pin rule of ``doc/spec.rst`` (Pin access), written so that the kit cells of the block
       pass it and checked by the drawing library on every cell. C2X1, C2P1X1 and RSLATRX1 were
       redrawn to it in their old widths: 0.23 um pin bars, wide contact columns at the sides and
       RSLATRX1's output inverter moved inside. Of DRORX1 only the Z0 and Z1 bars were widened,
       after routing, because no composed drawing that meets the Metal2 part routed in 42 sites
       (``doc/cells.rst``, Pin access). Its misses stand as ``pinrule:DRORX1:*`` rows in
       ``signoff/pending``.
     - ``tests/test_pinrule.py``: one step past and inside each limit, the worst side and the best
       pad in both orders, the old C2X1 and DRORX1 views refused, the kit cells of the block
       passing, and missing or garbled views and pending files. ``make views`` in CI, which
       checks the rule on every cell it draws. The dense first block in CI routes with no
       violation and a clean routed check (``make block block-test`` and ``signoff run`` on
       2026-12-20, ``doc/block.rst``).
     - partly (DRORX1 open)
   * - N2
     - high
     - Signoff's routed check judged only the sparse first block, so a dense run was judged by
       nothing, and the dense runs took 32 to 42 core-minutes against a block line of 10.
     - The first block is an eight-bit stage placed at 65% core utilisation, which stays the block
       that ``[routed]`` names, with detailed routing capped at 20 iterations and a failure on any
       violation in the route report. The block line is 15 core-minutes.
     - ``make block block-test`` in CI, ``signoff run`` routed on the dense block, and the block's
       figures and core-minutes printed by ``.ci/run`` (``doc/block.rst``). The flow takes 29.2 to
       47.6 core-minutes against 15 (``.ci/run``, ``python -m sluice.block first`` and ``make
       block`` on 2026-12-20 and 2026-12-21), which ``budget:block`` in ``signoff/pending`` lists. DRORX1's pins take 212 of
       the 224 s of pin access when it is run alone on 4 threads (``doc/block.rst``, Pin access by
       cell).
     - partly (budget open)
   * - P2
     - high
     - About 330 core-minutes take at least 62.5 minutes on 4 cores and 125 on 2, and sign-off had
       only a wall time, so no landing showed what a smaller machine would need.
     - Every stage prints its core-minutes with its share and the core count, and on a small
       machine the stages queue for their shares instead of each getting less than a core. A run
       over 60 minutes stands in ``signoff/pending`` with its measured time.
     - ``.ci/stage`` and its summary in ``.ci/run``; ``tests/test_stage.py`` (a stage that needs
       two slots waits for both, a share that is missing or larger than the machine fails, the
       core-minutes against the children's own clocks, the summary's first start, last end and
       largest share in both orders). ``.ci/run`` on a clean clone of 035c609 took 20.3 minutes
       on 8 cores and 52.4 minutes on 2, with ``SIGNOFF PASS`` both times (README, CI). With the
       side-state check, 9132d48 took 99.3 minutes on 2 cores, which ``budget:ci_two_cores``
       lists. The block flow's time-out, 30 minutes on 8 cores, grows in proportion on fewer,
       because the flow on one core ran past it in the first run on 2 cores
       (``tests/test_block.py``).
     - yes
   * - P3
     - high
     - Three makes side by side would each start ``signoff extract`` on the same cell, which holds
       a lock per extraction and replaces the netlist in place, so a stage could stop or read half
       a file.
     - ``make test`` is one ``make -j`` over the whole graph, so every extraction is built once,
       ahead of the characterisation and the two studies that read it.
     - ``tests/test_stage.py``: a dry run of ``make test`` as on a clean build lists each cell's
       extraction once, before its readers, and a failing stage beside another fails the run with
       the stage named. ``.ci/run`` on a clean clone of 035c609 extracted each cell once.
     - yes
   * - P4
     - medium
     - The unit tests, spread over the cores beside the views, netlist with real xschem into their
       own folders, and the netlist step's lock was one per output folder, so test workers and
       ``make views`` could start xschem together, which lost netlists in 5 of 32 parallel starts.
     - One lock for the whole machine in ``$HOME/.xschem``, which the tests and the views share,
       and tests that write only into their own temporary folders.
     - ``tests/test_netlist.py``: two netlist runs into different folders never overlap in time,
       and the lock lives in the xschem home. The unit tests passed beside the views on 4 workers
       in ``.ci/run`` on a clean clone of 035c609.
     - yes
   * - T1
     - high
     - DRORX1 side states chosen at one table point left six arcs 5.4% to 7.3% fast at a table
       corner (``make slowest``, 2026-12-21).
     - Each corner sweeps every state slowest at one corner point.
     - ``make slowest`` in CI
     - yes
