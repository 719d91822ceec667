Liberty and Verilog views
=========================

Every cell has a Liberty model at each corner, in ``lib/sluice_CORNER.lib``, and a Verilog model in
``verilog/NAME.v``. Both are generated and committed. The Liberty tables come from ngspice runs of
the netlist that ``signoff extract`` writes from the drawn layout, and the Verilog delays come from
the typical Liberty file. Signoff's ``rebuilt`` check holds the committed files equal to the ones
that CI has just built.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - File
   * - tt_1p20V_25C
     - tt
     - 1.20
     - 25
     - ``lib/sluice_tt_1p20V_25C.lib``
   * - ss_1p08V_125C
     - ss
     - 1.08
     - 125
     - ``lib/sluice_ss_1p08V_125C.lib``
   * - tt_VRED_25C
     - tt
     - 0.35
     - 25
     - ``lib/sluice_tt_0p35V_25C.lib``
   * - ss_VRED_m40C
     - ss
     - 0.35
     - -40
     - ``lib/sluice_ss_0p35V_m40C.lib``

VRED, the reduced supply, comes from the hold study (``doc/hold.rst``) and is stated in
``doc/spec.rst`` (Corners). Each file name carries its corner's supply in the kit's form.

How the cells are modelled
--------------------------

Each cell's next-state function is written once, in ``cells/NAME/function.py``, as the rows of a
Liberty ``statetable``, the output expressions and the net of the extracted netlist that carries
each stored value. The characteriser, the Liberty writer and the Verilog writer all read that file.

In Liberty, a cell holds its ``statetable`` over its inputs and its internal nodes, one ``pin`` of
``direction : internal`` for each node, and an output ``function`` on the nodes:

.. list-table::
   :header-rows: 1

   * - Cell
     - Inputs
     - Internal nodes
     - Rows
     - Output function
   * - C2X1
     - A B
     - IQ
     - ``L L : - : L``, ``H H : - : H``, ``L H : - : N``, ``H L : - : N``
     - Z = IQ
   * - C2P1X1
     - A BP
     - IQ
     - ``L - : - : L``, ``H H : - : H``, ``H L : - : N``
     - Z = IQ
   * - RSLATRX1
     - S R
     - IQ
     - ``- H : - : L``, ``H L : - : H``, ``L L : - : N``
     - Q = IQ
   * - DRORX1
     - A0 A1 B0 B1
     - m00 m01 m10 m11 alarm_a alarm_b
     - one row for each of the 16 input codes, each node a C-element of its two inputs
     - Z0 = m00 | alarm_a | alarm_b, Z1 = m01 | m10 | m11 | alarm_a | alarm_b

RSLATRX1 is a statetable and not a ``latch`` group, because a latch with preset and clear has no
``data_in`` or ``enable``, and the read that OpenROAD-flow-scripts makes before synthesis stops on
it. ``tests/test_liberty.py`` makes that read (``read_liberty -overwrite -setattr liberty_cell
-unit_delay -wb -ignore_miss_func -ignore_buses``) on every committed Liberty file.

The timing arcs run from the inputs to the outputs only, as ``combinational`` arcs. The feedback
loop inside each cell, from the output inverter back into the keeper or the gate, is the internal
node of the statetable and not a timing arc. No loop therefore reaches OpenSTA from a single cell,
and OpenSTA has nothing to break. A loop that a block closes through several cells is cut in that
block's SDC with ``set_disable_timing`` on named arcs, with the reason written above them, and
the table below lists every cut. No loop is left uncut.

.. list-table:: Loop cuts in blocks
   :header-rows: 1

   * - Block
     - Loop
     - Cut arc
     - Reason
   * - first
     - an alarm latch's Q, the alarm OR and buffers, an alarm insert (kit OR2), then either an input
       alarm detect or the bitwise OR, an output half buffer and an output alarm detect (kit AND2 and
       OR4), back to a latch's S
     - S to Q of the seven latches ``latch_*``
     - A latched alarm holds every inserted rail high until RST, so no path through the set arc
       has a deadline.
   * - first
     - the input enable NOR, an input half buffer, an alarm insert, the bitwise OR and the OR tree,
       an output half buffer, the output completion, back to the NOR's A
     - A to Y of the four input enables ``enable_in_*``
     - The input half buffers open again only when the output completion falls after ZACK, an
       order that the handshake keeps and that has no deadline.

The first block has no other loop, because ACK and ZACK close their handshakes through the
environment.

OpenSTA finds loops without regard to the SDC. It breaks each at an arc of its own choice, which
``report_disabled_edges`` marks ``loop``, even where the SDC has already cut that loop, and it then
times no path through that arc, in the flow too. Its marks therefore cannot show whether the SDC
cuts every loop. ``python -m sluice.block first --loops NETLIST SDC`` reads every cell arc and net
of the netlist from OpenSTA after the SDC, removes the arcs that the SDC disables and searches what
is left for loops. It fails on any loop that is left and names the cell arcs of one.
``make block-test`` runs it on the source netlist with ``block/first/constraint.sdc`` and on the
flow's final netlist with its final SDC.

.. list-table:: Arcs
   :header-rows: 1

   * - Cell
     - Arc
     - Sense
     - Output edges
   * - C2X1
     - A to Z, B to Z
     - positive_unate
     - rise and fall
   * - C2P1X1
     - A to Z
     - positive_unate
     - rise and fall
   * - C2P1X1
     - BP to Z
     - positive_unate
     - rise only
   * - RSLATRX1
     - S to Q
     - positive_unate
     - rise only
   * - RSLATRX1
     - R to Q
     - negative_unate
     - rise and fall
   * - DRORX1
     - each of A0, A1, B0, B1 to each of Z0, Z1
     - positive_unate
     - rise and fall

The arcs are found from the function, by walking every input change from every reachable state, so
an edge that the function never makes has no table. BP falling never moves Z, S falling never moves
Q, and R falling raises Q when S is high.

The forms were first tried as hand-written stubs of all four cells, with tables of placeholder
values and Verilog models of the same form. On 2026-12-20 ``signoff run signoff/sluice.toml --only
liberty,logic`` on the stubs passed the OpenSTA read with no complaint, the Yosys read, the pins,
senses and completeness of the arcs, and logic at both corners, and the flow's Yosys read above
exited 0. The stubs are not kept.

Tables
------

Every delay, transition and energy table is 5 by 5, in input transition and output load:

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
   * - input transition (ns)
     - 0.0186, 0.174, 0.6408, 1.263, 2.5074
   * - output load (pF)
     - 0.001, 0.0234, 0.0648, 0.18, 0.3

The points lie on the kit's own index for an X1 drive, and units and thresholds follow the kit's
Liberty: ns, pF, pJ and pW, delays at 50%, transitions from 20% to 80%. Input pins carry
``max_transition`` 2.5074 ns and outputs ``max_capacitance`` 0.3 pF, the ends of the axes.

At a VRED corner the input transitions are those above times the corner's pace (below), because a
cell there switches in microseconds and no block could give it a 2.5 ns edge. The load axis stays
the same. ``max_transition`` is the last transition of the corner's own axis.

Each delay is that of the slowest side state that the arc allows at that point and corner, among
the states that are the slowest at a corner point of the table (the all-point study below measures
how far that is from the slowest of all). ``make sidestates`` runs every side state of every arc,
each from its own walk, at the four corner points of each corner's table: the fastest and the
slowest input transition, each with the lightest and the heaviest load. For each corner and arc it
writes to ``cells/NAME/sidestates.json`` every state that is the slowest at one of those points at
least, with its delays there. CI sweeps each of those states over the whole table of its corner, and each
entry comes from the slowest of them at that point, its transition and energy from the same sweep.

DRORX1 has 98 side states over its 16 arcs, of which 17, 12, 18 and 17 are swept at tt_1p20V_25C,
ss_1p08V_125C, tt_VRED_25C and ss_VRED_m40C. At the two 1.2 V corners every rise entry comes from
an alarm. At the VRED corners a data code gives some rise entries: A1 to Z1 (A=1
B=0) at 24 of the 25 points at tt_VRED_25C and 23 at ss_VRED_m40C, B0 to Z0 (A=0 B=0) at 20 points
at both, and A0 to Z0 (A=0 B=0) at one point at tt_VRED_25C. The slowest fall comes after a minterm
or alarm node was set and the inputs returned to clear in a particular order, and at some corners
two or three such orders each give part of a table. C2P1X1's A to Z fall and RSLATRX1's R to Q fall
also come from two states each at every corner. The states swept and their shares of the tables are
what ``make liberty`` printed in its run that ended on 2026-12-21 at 21:35 UTC.

The side-state check, ``make slowest``, runs every side state again at the same four points of
each corner and fails where a committed entry lies more than 5% and more than 2 ps below the
slowest (``doc/spec.rst``, Characterisation), so a stale side-state file or a characteriser that
drops a state fails in CI. The state that is the slowest at a point inside the table need not be
the slowest at a corner point. ``probes/allpoints/run.py`` runs every side state over the whole
table of a corner and compares the committed tables with the slowest of them at every point. Its
runs on DRORX1 on 2026-12-21, one corner after another from 21:39 to 22:02 UTC on 8 workers, found
no entry above the slowest of the 98 states by 0.001% or more, and these below it:

.. list-table:: All-point side-state study of DRORX1
   :header-rows: 1

   * - Corner
     - Largest shortfall
     - Where
     - Core-minutes
   * - tt_1p20V_25C
     - 0.407%
     - A0 to Z0 rise, 1.263 ns, 0.0648 pF
     - 29.9
   * - ss_1p08V_125C
     - under 0.001%
     -
     - 29.2
   * - tt_VRED_25C
     - 0.026%
     - B1 to Z0 fall, 1293 ns, 0.3 pF
     - 52.6
   * - ss_VRED_m40C
     - 0.020%
     - A0 to Z1 fall, 165544 ns, 0.3 pF
     - 59.1

Where an entry falls short, a state that is the slowest at no corner point is the slowest there:
at tt_1p20V_25C, A0 rising with B0 = 1 beats the alarm inside the table by up to 0.41%. Every
shortfall is far inside the bar of 5% or 2 ps.

Characterisation
----------------

A sweep is one input edge from one side state, followed in the same ngspice run by the return edge
of the same input, at the 25 table points. The return edge runs at every point only when an arc is
measured on it (C2P1X1 and RSLATRX1 have such sweeps). Elsewhere it runs only at the lightest load,
where the input's charge is read for the pin capacitance, and every other point stops two time steps
after the forward window, or at the end of the return ramp where that comes sooner. The run goes past
the window because ngspice solves a run's last point otherwise than the same point inside a longer
run, and the measures read the first sample after the window's end. The characteriser runs each
sweep in two steps in its own folder under ``build/characterise/``:

#. A walk drives the inputs along the shortest path of input vectors from power-up to the side state
   at a light load, one vector every 2 ns, and writes every node voltage at the end with ``wrnodev``.
#. The sweep deck includes those voltages as ``.ic`` lines. ngspice finds the operating point with
   every node held at its walked value, so each point starts from the walked state, stored charge on
   floating stack nodes included, and not from a fresh operating point. On 2026-12-20 the typical
   tables of all four cells were made three ways with ``python -m sluice.characterise --corner
   tt_1p20V_25C`` and compared table by table (the comparison script was not kept). A start from a
   plain operating point with the walked voltages as ``.nodeset`` made DRORX1 falls up to 9.5%
   faster than a walk at the table's own load, because the DC solution recharges the OR stack's
   floating nodes. With ``.ic`` the two agreed within 0.4%.

The timing above was set at the pace of ss_1p08V_125C. Before it sweeps, the characteriser times
sg13g2_inv_1 into 0.0648 pF at each corner and at ss_1p08V_125C, and runs the corner at the ratio
of the two, rounded up to a power of two and kept at 1 up to 1.5 (``sluice/characterise/pace.py``,
``doc/spec.rst``, Characterisation). Both 1.2 V corners run at pace 1, so their tables do not
depend on it. The walk's step, the lead before the edge, the settling times, the largest time step
and the input transitions all scale by the pace. ``tests/test_pace.py`` holds the inverter's delay
at tt_1p20V_25C within 25% of the kit's own typical Liberty at the same edge and load.

Each point then drives the measured edge as a straight ramp, waits for the outputs to settle, drives
the return edge and waits again. The settling time after each ramp is 1 ns plus 25 ns for each pF of
load. An output that is off its rail at the start or end of either window, by the limit of
``doc/spec.rst`` (Characterisation), fails the run with the cell, arc and point named, and so does an
output that never crosses its thresholds or an ngspice run that fails.

The ngspice options are the ``[spice] options`` of ``signoff/sluice.toml`` (``reltol=1e-4
trtol=1``), which every signoff simulation shares, with seed 1 and one thread a run. The largest time
step is 10 ps plus 0.1 ps for each fF of load, at most 40 ps, because an output into a light load
switches in a few ps. At a corner with a pace above 1 the base of 10 ps is 2.5 ps, both times the
pace. Signoff's ``arcs`` check allows 5% or 2 ps, and at 1.2 V the 2 ps covers the step's error on
a light load's edge, but at VRED it covers nothing: with the base at 10 ps, five transitions into
1 fF at ss_VRED_m40C came out 5% to 15% slower than signoff's own simulation, and a quarter of the
step brought RSLATRX1's R to Q fall from 2352 ns to 2148 ns against signoff's 2156 ns (probe runs
of ``run_sweep`` at a quarter and a sixteenth of the step, 2026-12-21, not kept). The finer step
costs about 2.7 times the time of a VRED sweep. A pool as wide as the machine runs the sweeps of all cells and corners and
one leakage run for each cell and corner.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Definition
   * - cell_rise, cell_fall
     - last 50% crossing of the output after the input's 50% crossing, in the window of the edge
   * - rise_transition, fall_transition
     - time between the last 20% and 80% crossings of the output
   * - rise_power, fall_power
     - energy from VDD over the window, less the current still flowing at its end (the mean over
       the window's last fifth), less C times V squared of each load that rises; an edge that
       switches two outputs gives each half
   * - rise_capacitance, fall_capacitance
     - charge from the input's source over the window, less its standing current, over the swing;
       the mean of every such edge of the pin at the lightest load
   * - leakage_power
     - VDD times the VDD current at the operating point of each reachable state; the mean of up to
       two states under each condition on the inputs and outputs

The standing current is a mean over a stretch, not the last sample, because the trapezoidal method
makes single current samples ring from step to step while their integral stays exact. Leakage counts
the VDD supply only, so the gate current that the inputs draw from their drivers is not in it.

All states of a cell are found in one ngspice run on one copy of the cell, one DC sweep a state. A
plain operating point loses a held state, so each sweep sets the inputs of the state and pulls every
stored net to its level through a conductance that falls from 1 S to nothing over eight points. The
first point has one solution, and the last is the cell alone, where the current is read. A state
whose stored net or output ends more than 10% of the supply from its level fails the run with the
cell, corner and state named. A DC walk of the inputs was tried first and lost a held state in 2 of
12 trial runs of DRORX1, where Newton failed on a switching edge and ngspice solved that point
afresh (probe runs on 2026-12-21, not kept). ``tests/test_leakage.py`` holds each of C2X1's six states within one part in a million of a
separate operating point of that state alone, started from a walk to it.

Verilog models
--------------

``python -m sluice.verilog`` writes each model from ``cells/NAME/function.py`` and the committed
typical Liberty file. A model holds one sequential UDP for each internal node, over the inputs that
node depends on, an ``assign`` for each output and a ``specify`` block. The UDP gives a level
wherever every reading of an unknown input or stored value gives the same next value, and an
unknown elsewhere, so a C-element with one input at x keeps a stored value that the other input
agrees with.

Each ``specify`` delay is the typical table's entry at the third slew and third load, 0.6408 ns and
0.0648 pF, the middle of the table. An arc with both output edges gives the rise
and the fall delay, and an arc with one edge gives that delay alone. ``tests/test_verilog.py`` holds
every delay to its table entry.

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make extracted``
     - ``signoff extract`` of every cell into ``build/extracted/``
   * - ``make sidestates``
     - runs every side state at the corner points of each corner and writes the states to sweep to
       ``cells/NAME/sidestates.json`` (not in CI)
   * - ``make slowest``
     - runs every side state at the corner points of each corner and fails where a committed delay
       lies more than 5% and 2 ps below the slowest
   * - ``make liberty``
     - characterises every cell at the four corners into ``build/lib/``
   * - ``make verilog``
     - writes ``build/verilog/NAME.v`` from the committed typical Liberty
   * - ``make lib-commit``
     - copies the rebuilt Liberty into ``lib/``, then writes and copies the Verilog models

After a deliberate change to a cell, run ``make sidestates`` and ``make lib-commit``, and commit the
side-state files, Liberty and Verilog with the cell.

Results
-------

The signoff run of ``.ci/run`` on a clean clone of commit d71ee08 (2026-12-20, 06:19 UTC) passed
liberty, logic, arcs, rebuilt and faults for the four cells at both corners, and both planted faults
were caught by logic. Of the 182 arcs items, the largest delay difference was DRORX1's
A1 to Z1 fall at ss_1p08V_125C, whose table lay 2.5% (24.9 ps) above the slowest side state that
signoff tried. The table holds the slowest state of the side-state search, which signoff's sample of
side states did not reach. The largest transition difference was 1.2 ps on a 21 ps edge.

Two figures were compared with a hand calculation in ``tests/test_characterise.py`` (``make unit``,
2026-12-20):

- The C2X1 delay per pF of load between 0.18 pF and 0.3 pF at the fastest input, from the typical
  table, against the integral of dV / I of the output transistor over half the swing, from a DC
  sweep in ``tests/cases/characterise/output_stage.sp``. Fall 2.195 ns/pF against 2.191 ns/pF from
  the NMOS, rise 2.755 ns/pF against 2.752 ns/pF from the PMOS. The two devices differ by 26%, so
  the limit catches a swapped edge as well as a factor of 2.
- The supply energy of a C2X1 output rise into 0.3 pF, 440.7 fJ, against C times V squared,
  432.0 fJ. The fall draws 14.9 fJ, and the table's rise_power at that point equals the measured
  energy less C times V squared within 10%.

Both are within the limits of ``doc/spec.rst`` (Characterisation). Halving the time step at the
point where it moved C2X1 most, A to Z fall at 0.6408 ns and 0.3 pF, moves the delay by 0.45 ps.
``probes/halfstep/run.py`` makes the same comparison at every point of every sweep. The table comes
from its runs on 2026-12-21 between 00:45 and 00:53 UTC, on the cells as now drawn:

.. list-table:: Half-step study
   :header-rows: 1

   * - Cell
     - Corner
     - Largest move (ps)
     - Where
     - Points above 0.5 ps
   * - C2X1
     - tt_1p20V_25C
     - 0.437
     - 0.6408 ns, 0.3 pF
     - 0 of 25
   * - C2X1
     - ss_1p08V_125C
     - 0.540
     - 0.0186 ns, 0.0234 pF
     - 2 of 25
   * - C2P1X1
     - tt_1p20V_25C
     - 0.892
     - 0.174 ns, 0.3 pF
     - 2 of 25
   * - RSLATRX1
     - tt_1p20V_25C
     - 0.770
     - 0.174 ns, 0.3 pF
     - 3 of 25
   * - DRORX1
     - tt_1p20V_25C
     - 2.412
     - 2.5074 ns, 0.3 pF
     - 7 of 25
   * - DRORX1
     - ss_1p08V_125C
     - 1.319
     - 2.5074 ns, 0.3 pF
     - 9 of 25

Most of the larger moves are at the heaviest load, on delays of about 1 ns and more, where the step
may reach 40 ps. The largest share of its delay is C2X1's 0.54 ps on 294 ps at ss_1p08V_125C
(0.18%), and DRORX1's 2.41 ps is on 1.45 ns (0.17%), both well inside the 1% that ``rebuilt``
allows. The runs of 2026-12-20 on the cells as first drawn gave 0.45 to 1.58 ps, with DRORX1 at
1.58 and 1.23 ps. The points above 0.5 ps stand in
``signoff/pending`` as ``characterise:half_step``.

The characterisation of the four cells at both corners took 19.3 core-minutes in 2.6 minutes on 8
workers in ``.ci/run`` on a clean clone of commit 96f1c06 (2026-12-20, 06:29 UTC), and 15.6 in the
run of d71ee08 before it. In ``make lib-commit`` on 2026-12-20 it took 18.0, of which DRORX1 took
16.7. The limit of ``doc/spec.rst`` (Characterisation) is 15 core-minutes for four corners, so this
stands in ``signoff/pending`` as ``budget:characterisation``.

Reduced supply
~~~~~~~~~~~~~~

The VRED corners were first characterised by ``make liberty`` on 2026-12-21, on the cells as drawn
at 58aa7d7. The pace came out at 1024 for tt_VRED_25C (inverter delay ratio 624) and 131072 for
ss_VRED_m40C (ratio 69500), so their input transitions run from 19 ns to 2.6 us and from 2.4 us to
329 us. At ss_VRED_m40C, C2X1's A to Z rise takes 19.2 us at the fastest input and 1 fF, and
DRORX1's first Z1 fall table reaches 243 us at the slowest input and 0.3 pF. The 1.2 V files came
out byte for byte as committed.

``make signoff`` on 2026-12-21 (its signoff run from 04:30 to 04:34 UTC) passed liberty, logic and
arcs at all four corners with every other check, SIGNOFF PASS. Of the arcs items at the VRED
corners, the largest delay difference was RSLATRX1's S to Q rise at ss_VRED_m40C, 0.82% (24.24 us
against 24.44 us), and the largest transition difference C2P1X1's A to Z rise at tt_VRED_25C, 0.93%.
The first signoff run at these corners, with the 1.2 V base step, failed arcs on five transitions
into 1 fF by 5.3% to 14.6%, which led to the finer base step above. Leakage at ss_VRED_m40C is a
fraction of a pW per cell (DRORX1 0.16 to 0.45 pW by state), and signoff's leakage items agreed with
the tables there.

The characterisation of the four corners took 54.5 core-minutes in 7.1 minutes on 8 workers in that
``make liberty``, of which the two VRED corners took about 30. It stands in ``signoff/pending`` as
``budget:characterisation``.

Cost
~~~~

Two cuts halved the characterisation without changing a table value: the return edge runs only
where a figure is read from it, and the leakage states share one copy of the cell instead of one
copy each (DRORX1 read 49 copies). Both runs below are ``python -m sluice.characterise --out
build/lib --jobs 5`` on 2026-12-21, the first on the characteriser of 9ca06c6 and the second at
11:14 UTC on the cut one, with other work on the machine.

.. list-table:: Core-minutes by corner
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt_1p20V_25C
     - 8.9
     - 5.6
   * - ss_1p08V_125C
     - 14.2
     - 6.0
   * - tt_VRED_25C
     - 20.5
     - 10.8
   * - ss_VRED_m40C
     - 22.1
     - 10.4
   * - all four
     - 65.6
     - 32.9

Of the 32.9 core-minutes DRORX1 took 30.1, C2X1 1.4, RSLATRX1 0.8 and C2P1X1 0.6. DRORX1's
leakage run went from 53 to 101 s a corner down to 3.3 to 3.5 s. One DRORX1 sweep (A0 rising from
A0=0 A1=1 B0=0 B1=0) took 0.72 of its ngspice time at tt_1p20V_25C and 0.79 at ss_VRED_m40C, where
the five whole runs at the lightest load carry most of what is left.

Every delay, transition, capacitance and energy line of the four files came out byte for byte as
the files committed at 9ca06c6, and the first run reproduced them too. Leakage agreed within one
unit of its sixth digit at the three other corners (0, 2 and 3 lines of 50 moved by one unit), but
at ss_VRED_m40C 49 of 50 leakage lines moved, by up to 56 units (1.3e-4 of the value, median 10
units). There the leakage is 0.03 to 1 pW, and repeated solves of one settled state already move
the current by about 5e-5 (probe runs the same day, not kept), so neither figure is better than
about 1e-4. The files in ``lib/`` now
hold the new leakage, and the miss stands in ``signoff/pending`` as
``characterise:leakage_digits``.

Each corner sweeps its own side states, those that are the slowest at one corner point of its table:
104 sweeps over the four corners. ``make liberty SIM_CORES=8`` on 2026-12-21, ending at 21:35 UTC
with nothing else on the machine, took 32.1 core-minutes in 4.3 minutes on 8 workers: tt_1p20V_25C
5.4, ss_1p08V_125C 4.4, tt_VRED_25C 11.6 and ss_VRED_m40C 10.7, of which DRORX1 took 29.3. The
side-state search, ``make sidestates``, ran 440 sweeps of the four corner points in 40.6
core-minutes (5.4 minutes on 8 workers, ending at 21:30 UTC) outside CI. The side-state check runs
the same 440 sweeps in CI, and its cost counts in the characterisation's line of ``doc/spec.rst``
(CI).
