Cells
=====

A dual-rail pair (X1, X0) carries clear as 00, logic 0 as 01, logic 1 as 10 and alarm as 11, and
the handshakes are four-phase with return to clear. The cells below are the building blocks of
such a datapath. Each one is drawn from its xschem schematic in ``cells/NAME/``.

C2X1
----

C2X1 is a Muller C-element. Its output Z follows the inputs when A and B agree and holds its value
when they differ. It is the conventional static C-element: a majority gate drives the inverted
node ``nz``, and an output inverter drives Z and feeds it back to the keeper transistors. The
pull-up and pull-down networks are mirrors, so no transistor fights another when the state
changes.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - A
     - input
     - first input
   * - B
     - input
     - second input
   * - Z
     - output
     - C-element output, X1 drive
   * - VDD
     - supply
     - power, top rail
   * - VSS
     - supply
     - ground, bottom rail

.. list-table:: Function (Z is the stored value, Z' the next one)
   :header-rows: 1

   * - A
     - B
     - Z
     - Z'
   * - 0
     - 0
     - 0
     - 0
   * - 0
     - 0
     - 1
     - 0
   * - 0
     - 1
     - 0
     - 0 (held)
   * - 0
     - 1
     - 1
     - 1 (held)
   * - 1
     - 0
     - 0
     - 0 (held)
   * - 1
     - 0
     - 1
     - 1 (held)
   * - 1
     - 1
     - 0
     - 1
   * - 1
     - 1
     - 1
     - 1

The cell holds 12 transistors. The series stack and the keeper use NMOS of 0.50 um and PMOS of
0.80 um, because they only drive ``nz``. The output inverter has the sizes of sg13g2_inv_1 (NMOS
0.74 um, PMOS 1.12 um).

The layout places the output inverter on the left, then the series stack, then the Z-gated
keeper. The 0.46 um of spare width sits between the third and fourth transistor columns, beside
the ``nz`` diffusion. Of the five places for it, this is the only one where the cell routes in 8
sites (``make search``, 2026-12-19). The inverter's Z contacts lie 0.26 um from the left side, so
their Metal1 column is drawn 0.23 um wide, which holds a whole Via1 pad (see Pin access below).


Area
----

Each cell's area is its LEF size, which signoff's ``lvs`` check also reports as
``NAME.area_um2``. Beside it stands the kit equivalent: the cell's next-state function with its
loop closed, written in ``cells/NAME/kit_equivalent.v`` and mapped by Yosys onto sg13g2_stdcell with
the typical Liberty (``synth``, ``abc -liberty``, ``stat -liberty``). ``make kit-area`` prints the
table and fails when a cell takes more area than its kit equivalent, the limit of
``doc/spec.rst``. The figures below are from ``make kit-area`` and ``make test``, 2026-12-19,
and for DRORX1 from ``make kit-area`` and ``signoff run``, 2026-12-20.

.. list-table:: Area beside the kit equivalent
   :header-rows: 1

   * - Cell
     - Transistors
     - Sites
     - Area (um2)
     - Kit equivalent
     - Kit area (um2)
     - Ratio
   * - C2X1
     - 12
     - 8
     - 14.515
     - 2 sg13g2_nand2_1, 1 sg13g2_o21ai_1
     - 23.587
     - 0.62
   * - C2P1X1
     - 8
     - 7
     - 12.701
     - 1 sg13g2_inv_1, 1 sg13g2_o21ai_1
     - 14.515
     - 0.87
   * - RSLATRX1
     - 10
     - 8
     - 14.515
     - 2 sg13g2_nor2_1
     - 14.515
     - 1.00
   * - DRORX1
     - 96
     - 42 (two rows)
     - 152.410
     - 12 sg13g2_nand2_1, 6 sg13g2_o21ai_1, 2 sg13g2_or2_1, 1 sg13g2_or4_1
     - 174.182
     - 0.88

The kit areas agree with a sum of the mapped cells' footprints from the kit's LEF (for C2X1,
two 1.92 um and one 2.40 um cell, each 3.78 um high: 23.587 um2), which ``tests/test_kitarea.py``
repeats for every cell. The kit equivalent of RSLATRX1 is the cross-coupled NOR2 latch, whose Q
comes straight from a NOR2 with two PMOS in series and carries the loop. RSLATRX1 takes the same
area and drives Q from an inverter of sg13g2_inv_1 strength outside the loop.

C2P1X1
------

C2P1X1 is the asymmetric C-element with the plain input A and the plus input BP. BP acts on the
rising edge only: Z rises when A and BP are both high, falls when A falls, and holds otherwise,
so Z' = A & (BP | Z). A complementary OAI21 gate drives the inverted node ``nz`` =
NOT(A & (BP | Z)), and an output inverter drives Z and feeds it back to the gate's Z input. The
loop is static and non-ratioed: in every state exactly one of the two networks of the OAI21
conducts, so no transistor fights another.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - A
     - input
     - plain input, acts on both edges
   * - BP
     - input
     - plus input, acts on the rising edge only
   * - Z
     - output
     - C-element output, X1 drive
   * - VDD
     - supply
     - power, top rail
   * - VSS
     - supply
     - ground, bottom rail

.. list-table:: Function (Z is the stored value, Z' the next one)
   :header-rows: 1

   * - A
     - BP
     - Z
     - Z'
   * - 0
     - 0
     - 0
     - 0
   * - 0
     - 0
     - 1
     - 0
   * - 0
     - 1
     - 0
     - 0
   * - 0
     - 1
     - 1
     - 0
   * - 1
     - 0
     - 0
     - 0 (held)
   * - 1
     - 0
     - 1
     - 1 (held)
   * - 1
     - 1
     - 0
     - 1
   * - 1
     - 1
     - 1
     - 1

The cell holds 8 transistors. The OAI21 gate uses NMOS of 0.50 um and PMOS of 0.80 um, and the
output inverter has the sizes of sg13g2_inv_1. The layout places the output inverter on the left,
then the gate's columns in A, Z, BP order. The PMOS row shares every diffusion, with the BP and Z
transistors in series through an uncontacted junction. The NMOS row breaks once, between the
inverter and the gate, and the spare width goes into that gap (``spare_after = 1``), where the
cell routes on the coarse grid. As in C2X1, the Z contact column at the left side is 0.23 um wide.

RSLATRX1
--------

RSLATRX1 is a reset-dominant RS latch: Q' = NOT R & (S | Q). S sets Q, R clears it, reset wins
when both are high, and Q holds through S = R = 0. An inverter makes ``rb`` = NOT R, and the
same OAI21 structure as C2P1X1 drives ``nq`` = NOT(rb & (S | Q)), with rb in place of A and S in
place of BP. The output inverter drives Q and feeds it back. The loop is static and non-ratioed,
as in C2P1X1.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - S
     - input
     - set
   * - R
     - input
     - reset, dominant
   * - Q
     - output
     - latch output, X1 drive
   * - VDD
     - supply
     - power, top rail
   * - VSS
     - supply
     - ground, bottom rail

.. list-table:: Function (Q is the stored value, Q' the next one)
   :header-rows: 1

   * - S
     - R
     - Q
     - Q'
   * - 0
     - 0
     - 0
     - 0 (held)
   * - 0
     - 0
     - 1
     - 1 (held)
   * - 0
     - 1
     - 0
     - 0
   * - 0
     - 1
     - 1
     - 0
   * - 1
     - 0
     - 0
     - 1
   * - 1
     - 0
     - 1
     - 1
   * - 1
     - 1
     - 0
     - 0 (reset wins)
   * - 1
     - 1
     - 1
     - 0 (reset wins)

The cell holds 10 transistors: the R inverter and the OAI21 gate with NMOS of 0.50 um and PMOS of
0.80 um, and the output inverter with the sizes of sg13g2_inv_1. The layout places the R inverter
on the left, then the output inverter sharing its rail contact, then the gate's columns in rb, Q, S
order. The R inverter's ``rb`` diffusion faces the left side, so Q's diffusion lies inside the cell
and the router's pads on Q stay clear of a neighbour. The first drawing had the two inverters the
other way round, with Q at the side, where a pad on Q came 0.055 um past it (``python -m
sluice.pinrule`` on the first drawing's LEF, 2026-12-20). Both rows break between
the inverters and the gate, and the spare width goes there (``spare_after = 2``). The cell routes on
the fine grid.

DRORX1
------

DRORX1 is the dual-rail OR with alarm propagation of "Improving Smart Card Security using
Self-timed Circuits", section 7. Six C-elements decode the two input pairs: four form the minterms
m00 = C(A0, B0), m01 = C(A0, B1), m10 = C(B0, A1) and m11 = C(A1, B1), and two detect the alarm
code, alarm_a = C(A1, A0) and alarm_b = C(B0, B1). Two OR stages then give Z0 = m00 | alarm_a |
alarm_b and Z1 = m01 | m10 | m11 | alarm_a | alarm_b. Every output rail passes through exactly one
C-element and one OR stage, whatever the data. When either input pair carries 11, both output rails
rise. The delay and energy still vary a little with the data, and ``doc/balance.rst`` gives the
measured spread for every code (see Rail balance below).

Each C-element is a C2X1 and each OR stage is the block OR5, a five-input NOR with an output
inverter, sized as the kit's or4_1 (PMOS of 1.00 um in series, NMOS of 0.55 um, output inverter of
sg13g2_inv_1 size). The rising data edge of an output rail passes through the NOR's parallel NMOS,
and the return through its series PMOS. The minterms enter the PMOS stack at the supply end and the
alarm terms next to the NOR output, in the same places on both rails. The Z0 stage has two unused
inputs, tied to VSS between its alarm terms and m00, where the Z1 stage takes m01 and m10, so both
rails see the same gate stack, the same sizes and the same fan-in.

The order matters because the stack nodes between the active input and the NOR output are
discharged while data is held and must be charged again on the return. With m01 next to the output
and m10 and m11 further down, as first drawn, the return delay of the schematic netlist ran 364.8 to
424.5 ps over the data codes (9.0% from the mean). With every minterm at the supply end it runs 424.2
to 440.9 ps (2.5%), about 46 ps slower on the mean. Both figures come from ``make
balance-schematic`` on 2026-12-20, run on the schematic netlists before and after the change.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - A0, A1
     - input
     - dual-rail input A, A0 is the logic-0 rail
   * - B0, B1
     - input
     - dual-rail input B
   * - Z0, Z1
     - output
     - dual-rail output Z = A OR B, X1 drive on each rail
   * - VDD
     - supply
     - power, middle rail
   * - VSS
     - supply
     - ground, both outer rails

The table gives each input code as (X1, X0), applied after every C-element has been reset by a
return to clear. A C-element holds its output when its inputs disagree, so while one input pair is
still clear, or while the pairs return to clear one after the other, Z keeps its last value.

.. list-table:: Function
   :header-rows: 1

   * - A (A1 A0)
     - B (B1 B0)
     - Z (Z1 Z0)
     - State
   * - 00 (clear)
     - 00 (clear)
     - 00 (clear)
     - clear, every C-element reset
   * - 00 (clear)
     - 01 (0)
     - 00 (clear)
     - held, waiting for the other input
   * - 00 (clear)
     - 10 (1)
     - 00 (clear)
     - held, waiting for the other input
   * - 00 (clear)
     - 11 (alarm)
     - 11 (alarm)
     - alarm, held until that input pair is clear
   * - 01 (0)
     - 00 (clear)
     - 00 (clear)
     - held, waiting for the other input
   * - 01 (0)
     - 01 (0)
     - 01 (0)
     - m00 set, held until both pairs are clear
   * - 01 (0)
     - 10 (1)
     - 10 (1)
     - m01 set, held until both pairs are clear
   * - 01 (0)
     - 11 (alarm)
     - 11 (alarm)
     - alarm, held until that input pair is clear
   * - 10 (1)
     - 00 (clear)
     - 00 (clear)
     - held, waiting for the other input
   * - 10 (1)
     - 01 (0)
     - 10 (1)
     - m10 set, held until both pairs are clear
   * - 10 (1)
     - 10 (1)
     - 10 (1)
     - m11 set, held until both pairs are clear
   * - 10 (1)
     - 11 (alarm)
     - 11 (alarm)
     - alarm, held until that input pair is clear
   * - 11 (alarm)
     - 00 (clear)
     - 11 (alarm)
     - alarm, held until that input pair is clear
   * - 11 (alarm)
     - 01 (0)
     - 11 (alarm)
     - alarm, held until that input pair is clear
   * - 11 (alarm)
     - 10 (1)
     - 11 (alarm)
     - alarm, held until that input pair is clear
   * - 11 (alarm)
     - 11 (alarm)
     - 11 (alarm)
     - alarm, held until that input pair is clear

The cell holds 96 transistors: six C-elements of 12 and two OR stages of 12. It is 42 sites wide
and two rows high (20.16 um by 7.56 um), on its own site DoubleSite.

Composed layout
~~~~~~~~~~~~~~~

DRORX1 is composed, not drawn flat. Its schematic instantiates C2X1 and OR5, and the netlist keeps
them as subcircuits. The drawing library draws each block on the single-height template from its
own floorplan, places the blocks along the lower and the upper row of the double-height frame, and
joins them on Metal2 and Via1 with GatPoly crossings through the middle rail. LVS compares the
flat layout with the hierarchical netlist.

.. list-table:: Blocks, from left to right
   :header-rows: 1

   * - Row
     - Blocks
     - Flipped left to right
   * - lower
     - xalarma, xm00, xor0, xm11
     - xor0
   * - upper (mirrored)
     - xalarmb, xm10, xor1, xm01
     - xalarmb, xor1, xm01

The C-element blocks use the floorplan of C2X1. A block that carries a cell pin (A0, B0, A1 and B1
in xalarma, xm00, xm10 and xalarmb) is drawn with its B port on two pin bars, one in each half of
the block, so that the cell's Metal2 can land on one and leave the other free for the router. Each
of those pins enters its block at the B port, because a C2X1 drawn with twin A bars does not route.
The OR blocks sit in the third column of both rows, flipped so that their alarm inputs face the
alarm blocks on the left and their Z pins lie on the right. Seven one-site crossings (site 9, sites
19 to 21 and sites 31 to 33) cut the well tap under the middle rail, and each carries a GatPoly line
from a contact pad in the lower row to one in the upper row. Seven nets cross there: A0, A1, B0, B1,
alarm_a, alarm_b and m11. The crossing sites also hold Metal1 columns, on which a net can change
rows under the Metal2, and each end of a crossing is a Metal1 pad of its own, so a net can use a pad
as a link in its own row without drawing the GatPoly.

The order was chosen for rail balance. The four minterm blocks stand around the OR column, xm00 and
xm10 on its left and xm11 and xm01 on its right, so every minterm block is a neighbour of its OR
block. Each input rail meets one minterm block in each row and crosses the middle rail once, and
m11 is the only minterm that crosses, next to xor1. The first drawing (lower row xm00, xalarma,
xm01, xor0, upper row xm10, xalarmb, xm11, xor1) gave m10 twice the wiring of m01. The wiring of
each net below is the sum of the extracted capacitors that touch it:

.. list-table:: Extracted wiring of the mirror groups (fF), from the rail-balance study on 2026-12-20
   :header-rows: 1

   * - Group
     - First drawing
     - Drawing kept
   * - m00, m01, m10, m11
     - 6.63, 4.44, 8.56, 4.26
     - 4.05, 3.94, 4.34, 4.38
   * - A0, A1
     - 7.24, 9.13
     - 9.47, 10.09
   * - B0, B1
     - 6.46, 8.38
     - 7.73, 9.33
   * - alarm_a, alarm_b
     - 6.45, 9.23
     - 7.30, 8.36
   * - Z0, Z1
     - 0.54, 0.61
     - 0.75, 0.68

B1 carries more than B0 because its three blocks span the whole width, where B0's stay in the left
half. The NOR node of xor0 carries 2.03 fF against 1.74 fF on xor1, because the Z0 stage is drawn
with two inputs tied to VSS, which gives its NOR node more Metal1.

The floorplan came from a search with a probe script over the drawing library (not kept). An
estimate of each net's length ranked block orders, flips and crossing sites, the best were drawn
and extracted, and a climb over single changes (a flip, a swap, a crossing moved) kept the drawing
with the smallest worst spread of wiring. Most orders with the minterms around the OR column did not
route in 80 passes, and none of those tried with the cell pin of B1 on xm01 or xm11 routed. Another
candidate (lower row xm10, xm01, xm00, xor0, upper row xor1, xm11, xalarma, xalarmb, nine crossings)
simulated better in the rail-balance study (``make balance`` on that drawing, 2026-12-20), with the
return delay within 2.6% and four alarm misses against 3.0% and six. It was clean in DRC, LVS and abutment, but in the first block the detailed
router kept one Metal2 short at one of its pins through more than 50 passes, and the run was
stopped, so it was not kept. The cell kept routes in 69
passes.

A block that carries a cell pin is placed with its pin bars on the router's Metal2 tracks (x =
0.42 k um). Blocks keep clear of the crossing sites. Every setting is recorded in
``cells/DRORX1/floorplan.py`` (rows, width, block order, crossings, pins, flipped blocks), so CI
draws the cell once and never searches.

The settings of the first drawing were found on 2026-12-20 by drawing candidate floorplans with
the drawing library (a probe script over ``ComposedBuilder``, not kept). A flat drawing was not tried, because a
16-transistor C3X1 in the style of C2X1 did not route flat at any spare position. The first
compositions, without Metal1 columns in the crossings and with the OR blocks unflipped at the right
or in the middle of each row, left 96 to 322 clashing Metal2 elements. With the Metal1 columns and
both OR blocks flipped, the cell routed in 41 sites, but the flipped OR blocks then sat 60 nm off
the Metal2 tracks and the Z0 pin held a single Via1 position on them. Moved onto the tracks, the
41-site cell still had 37 clashing elements after 80 passes, and one more crossing site, 42 sites in
all, let it route. ``make views`` draws the cell kept in about 2 minutes, most of it the blocks.

Function check
~~~~~~~~~~~~~~

The table above was compared on 2026-12-20 with an ngspice run (tt, 1.2 V, 25 C, 5 fF on each
output) of the netlist that ``signoff extract`` writes from the layout. The bench stepped through
all 16 codes of the table, each for 2 ns and each followed by 2 ns of clear on both inputs. Every
output level matched the table, within 1 uV of its rail, and every clear returned both outputs to
within 1 uV of VSS. The bench was a one-off probe on the first drawing and is not kept. Signoff's
``logic`` check makes this comparison on every run, on the drawing kept, against
``verilog/DRORX1.v`` and the Liberty function.

Rail balance
~~~~~~~~~~~~

``make balance`` runs every code of DRORX1 from its extracted netlist, with each pair arriving last
in turn, and writes ``doc/balance.rst``. On the drawing kept (2026-12-20), the data codes give:

.. list-table:: Spread over the data codes, tt, 1.2 V, 25 C
   :header-rows: 1

   * - Figure
     - Range over the data codes
     - Largest share from the mean
     - Limit
   * - Rise delay of the output rail
     - 250.6 to 260.6 ps
     - 1.7%
     - 5%
   * - Return delay of the output rail
     - 418.2 to 443.4 ps
     - 3.0%
     - 5%
   * - Energy, cell and input drivers, per cycle
     - 156.6 to 160.6 fJ
     - 1.6%
     - 5%

Under an alarm, the codes that differ only in the other pair's data are bound against each other.
Six of those figures miss. Four are rising edges with the alarm pair arriving last. The other
pair's data has already completed a minterm, which then pulls a NOR down beside the alarm term, so
a rail rises through one device in one code and through two or three in the other. With B at 0, Z0
rose 241.1 ps after an alarm on A, and with B at 1 it rose in 290.8 ps (18.7%). The other two are
returns, where the term that releases the NOR last sits at a different place of the PMOS stack in
the two codes (5.4% and 6.1%). Each miss stands in ``signoff/pending`` with its figure.

Pin access
----------

The cells must route at the density at which a block places them. ``doc/spec.rst`` (Pin access)
gives the pin rule: every Via1 pad that the router can centre on a pin keeps 0.09 um from the
cell's sides, every signal pin holds a whole pad with at least 0.02 um of play, and no patch that
the router can add on an open place of a pin comes within Mn.b of the cell's Metal2. The drawing
library checks it on every cell it draws, and ``python -m sluice.pinrule`` checks the committed
LEF views and the kit's own cells.

The small cells were redrawn to the rule without widening. Each pin bar is now 0.23 um across, so a
pad has 0.02 um of play in it, and a port's contact column within 0.315 um of a side is drawn
0.23 um wide, so a pad on it lies inside the Metal1. The router keeps ports off any narrower
Metal1 within that distance of a side.

.. list-table:: Widths and pin access, first drawing against the drawing kept (``make views`` and
   ``python -m sluice.pinrule``, 2026-12-20)
   :header-rows: 1

   * - Cell
     - Sites, first
     - Sites, kept
     - Least play (um), first
     - Least play (um), kept
     - Nearest pad to a side (um), first
     - Nearest pad to a side (um), kept
   * - C2X1
     - 8
     - 8
     - none (A, B)
     - 0.020
     - -0.055 (Z)
     - 0.115
   * - C2P1X1
     - 7
     - 7
     - none (A, Z)
     - 0.020
     - -0.015 (Z)
     - 0.145
   * - RSLATRX1
     - 8
     - 8
     - none (S, R, Q)
     - 0.020
     - -0.055 (Q)
     - 0.145
   * - DRORX1
     - 42
     - 42 (Z0 and Z1 bars widened)
     - none (Z0)
     - 0.020 (Z0, Z1)
     - 0.240
     - 0.240

DRORX1 is not redrawn to the rule, and its misses stand in ``signoff/pending`` as ``pinrule``
rows. Its blocks keep pad-sized bars, because grown bars change how the blocks and the cell route
(below). Once the cell is routed, the drawing library widens the pin bar of each port that gives
less than 0.02 um of play by 20 nm, on both sides alike or on one, where Metal1 keeps M1.b. That
gives Z0 and Z1 their play (0.000 and 0.015 um before). 80 edges of its Metal2 lie within Mn.b of a
patch that the router can lay on an open place of one of its six pins (``make views``,
2026-12-20), 78 before Z1's bar was widened. The inputs of every C-element block have Metal1 across
the band between the diffusion rows, and the cell's Metal2 crosses the blocks above and below that
band, in reach of the patches. These redraws were tried on 2026-12-20 with probe scripts over the
drawing library, which were not kept:

- The OR blocks at the right end of each row, so that no Metal2 crosses their Z column, with the
  inputs of the blocks that carry no pin split onto landing pads under the cell's own Metal2, or
  kept under same-net Metal2 plates. The cell's Metal2 did not route in 42 sites (103 to 302
  clashing elements after 80 to 300 passes, on six floorplans).
- The kept floorplan with every block drawn with grown bars and the side clearance (35 clashing
  elements after 80 passes).
- The kept floorplan with only the OR blocks drawn with grown bars. The cell routed in 60 passes,
  Z0 met the whole rule and 61 edges were left, but the data codes spread 4.1% in return delay
  (3.0% before), and signoff's DRC found the tied OR block's GatPoly 0.065 um from Activ (Gat.d)
  where the drawing library had mended a neck between two inner corners toward the diffusion.
  The same mend left GatPoly corners off the 5 nm grid, and it now rounds its fills outward to the
  grid, which leaves the drawings kept unchanged.
- The kept floorplan with the reach of the patches on the two reserved Via1 positions of each pin
  kept clear of Metal2 in the router, on all six pins, on the four inputs or on Z0 and Z1 alone,
  with the reserved positions on a horizontal or on a vertical bar. None routed (110 to 266
  clashing elements after 80 to 300 passes).
- The same reach as an extra routing cost in place of a keep-out. Two of eight settings routed, in
  45 and 48 passes, but Metal2 still lay in the reach of the reserved positions of four pins.
- The two Via1 positions of each pin chosen after routing, as the clearest of the pin. In four
  routings, no more than two of the six pins held two positions whose patches kept Mn.b.
- On the drawing with grown OR bars, after routing, each open place whose patch met the cell's
  Metal2 was shaded by growing that Metal2 over it. The edges fell from 61 to 47, and the rest lie
  next to the reserved positions, which must stay open, or where no shade keeps Mn.b from another
  net.

None of these is kept. DRORX1's inputs are also where the first block loses its pin access time
(``doc/block.rst``, Pin access by cell).

Choosing the floorplans
-----------------------

A floorplan is kept only when the cell routes at its recorded setting and so does the netlist of
every fault planned for it (finding V3 of the design review). For the choice, each fault was
written as a netlist that keeps every device and reconnects nets: A and BP exchanged in C2P1X1, and
in RSLATRX1 the set-dominant AOI21 core NOT(S | (rb & Q)). The fault patches
``tests/faults/c2p1_swapped.patch`` and ``tests/faults/rs_set_dominant.patch`` make these
reconnections in the schematics, and ``tests/test_faults.py`` draws each patched schematic at the
recorded setting on every test run. C2P1X1 routes with both netlists at every setting tried
(``spare_after`` 1, 2 and 3). For RSLATRX1, six column orders were drawn at every ``spare_after``,
each with both netlists, on 2026-12-19 (a probe script over ``draw_cell``, not kept). The first order tried
(S, Q, rb in the gate) routed only the clean netlist, at ``spare_after = 2``. Two orders route
both at ``spare_after = 2`` in 8 sites, and the first of them was kept until the pin rule. For the
pin rule, on 2026-12-20, six of the twelve column orders that fit 8 sites were drawn at every
``spare_after`` with a probe script, while the side clearance was still made by moving the outer
contact inward. The two orders with the output inverter on the left routed at no setting. The
four with the R inverter on the left routed at ``spare_after = 2``, one of them at 1 and 3 as well.
The fault netlist was drawn for the first two of those, and it routed only with the gate in rb, Q,
S order, which is kept. ``make views`` and ``tests/test_faults.py`` draw both netlists at that
setting with the wide contact columns now used.

No fault of the design is planned for DRORX1, so its setting was accepted on the clean netlist
alone.

Function check
--------------

The function tables above were compared on 2026-12-19 with an ngspice run (tt, 1.2 V, 25 C) of
the netlists that ``signoff extract`` writes from the layouts, stepping through the sequences
(A, BP) = 00, 01, 11, 10, 00, 10, 01, 11, 01 and (S, R) = 01, 00, 10, 00, 11, 10, 01, 11, 00.
Every output level matched the table. That bench was a one-off probe and is not kept: signoff's
``logic`` check makes this comparison on every run against ``verilog/NAME.v`` and the Liberty
function.
