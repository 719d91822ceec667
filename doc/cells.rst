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
sites (``make search``, 2026-12-19).


Area
----

Each cell's area is its LEF size, which signoff's ``lvs`` check also reports as
``NAME.area_um2``. Beside it stands the kit equivalent: the cell's next-state function with its
loop closed, written in ``cells/NAME/kit_equivalent.v`` and mapped by Yosys onto sg13g2_stdcell with
the typical Liberty (``synth``, ``abc -liberty``, ``stat -liberty``). ``make kit-area`` prints the
table and fails when a cell takes more area than its kit equivalent, the limit of
``doc/spec.rst``. The figures below are from ``make kit-area`` and ``make test``, 2026-12-19.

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
cell routes on the coarse grid.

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
0.80 um, and the output inverter with the sizes of sg13g2_inv_1. The layout places the output and
R inverters on the left, sharing their rail contact, then the gate's columns in rb, Q, S order.
Both rows break between the inverters and the gate, and the spare width goes there
(``spare_after = 2``). The cell routes on the fine grid.

Choosing the floorplans
-----------------------

A floorplan is kept only when the cell routes at its recorded setting and so does the netlist of
every fault planned for it (finding V3 of the design review). The faults come with the cells'
Liberty and Verilog; for the choice, each was written as a netlist that keeps every device and
reconnects nets: A and BP exchanged in C2P1X1, and in RSLATRX1 the set-dominant AOI21 core
NOT(S | (rb & Q)). C2P1X1 routes with both netlists at every setting tried (``spare_after`` 1, 2
and 3). For RSLATRX1, six column orders were drawn at every ``spare_after``, each with both
netlists, on 2026-12-19 (a probe script over ``draw_cell``, not kept). The first order tried
(S, Q, rb in the gate) routed only the clean netlist, at ``spare_after = 2``. Two orders route
both at ``spare_after = 2`` in 8 sites, and the one kept is the first of them. Two orders with the
R inverter at the far end route both, but in 9 sites clean and 10 with the fault, and the last
order routed only the clean netlist, in 9 sites.

Function check
--------------

The function tables above were compared on 2026-12-19 with an ngspice run (tt, 1.2 V, 25 C) of
the netlists that ``signoff extract`` writes from the layouts, stepping through the sequences
(A, BP) = 00, 01, 11, 10, 00, 10, 01, 11, 01 and (S, R) = 01, 00, 10, 00, 11, 10, 01, 11, 00.
Every output level matched the table. That bench was a one-off probe and is not kept: signoff's
``logic`` check makes this comparison on every run once the Verilog models exist.
