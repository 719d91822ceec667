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

.. list-table:: Area
   :header-rows: 1

   * - Cell
     - Sites
     - Area (um2)
     - Source
   * - C2X1
     - 8
     - 14.515
     - signoff figure ``C2X1.area_um2`` of ``make test``, 2026-12-19
   * - kit C-element: 2 sg13g2_nand2_1 and 1 sg13g2_o21ai_1
     - 
     - 23.587
     - Yosys mapping of ``z = a & b | z & (a | b)``, 2026-12-19 (command below)

C2X1 takes 62% of the area of the C-element that Yosys builds from sg13g2_stdcell. The kit figure
comes from this run, with ``LIB`` set to
``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib``:

.. code-block:: sh

   yosys -p "read_verilog c.v; synth -top celement; dfflibmap -liberty $LIB; \
             abc -liberty $LIB; opt_clean; stat -liberty $LIB"

where ``c.v`` holds ``module celement(input a, input b, output z); assign z = (a & b) | (z & (a
| b)); endmodule``.
