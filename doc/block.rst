Blocks
======

The library is proven in blocks that OpenROAD-flow-scripts places and routes on the ihp-sg13g2
platform, beside the kit's sg13g2_stdcell cells. The first block, ``block/first``, uses C2X1,
C2P1X1, RSLATRX1 and DRORX1, each in a role that its function needs. Signoff's ``routed`` check
runs the kit's DRC deck and LVS against the cells' schematics on its GDS at every landing.

First block
-----------

The block is one stage of a four-phase, dual-rail pipeline. It takes four dual-rail inputs and
gives their OR on one dual-rail output, which it holds until the receiver acknowledges it. Every
pair (X1, X0) carries clear as 00, logic 0 as 01, logic 1 as 10 and alarm as 11.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A1 A0, B1 B0, C1 C0, D1 D0
     - input
     - dual-rail data from the senders
   * - ZACK
     - input
     - the receiver's acknowledge of Z
   * - RST
     - input
     - clears the alarm latch and empties the output stage
   * - Z1 Z0
     - output
     - dual-rail OR of the four inputs, held until ZACK
   * - ACK
     - output
     - acknowledge to the senders
   * - ALARM
     - output
     - the latched alarm

.. list-table:: Instances
   :header-rows: 1

   * - Cell
     - Instances
     - Role
   * - DRORX1
     - or_left, or_right, or_root
     - OR tree, A with B and C with D, then the two results
   * - C2X1
     - hold_z1, hold_z0
     - output half buffer, one C-element a rail, joined with the enable NOR(ZACK, RST)
   * - C2P1X1
     - acknowledge
     - ACK, with the completion OR(Z1, Z0) on A and the inverted latched alarm on BP
   * - RSLATRX1
     - alarm_latch
     - alarm latch, set by the alarm detect and cleared by RST
   * - sg13g2_or2_1
     - insert_rail_*, complete
     - alarm insert on each input rail, completion of Z
   * - sg13g2_and2_1, sg13g2_or4_1
     - detect_*, detect_any
     - alarm detect, both rails of any inserted pair high
   * - sg13g2_nor2_1, sg13g2_inv_1
     - hold_enable, no_alarm
     - the half buffer's enable, and the acknowledge's plus input

A handshake runs as follows. Each sender raises one rail of its pair. When all four pairs carry
data, the tree raises one rail of its output, the half buffer passes it to Z, and ACK rises. The
senders then return to clear, while Z keeps its value. When the receiver raises ZACK, Z returns to
clear and ACK falls, and the receiver then lowers ZACK. Because every minterm of DRORX1 is a
C-element of both pairs, Z only moves once every input has arrived and only clears once every
input has cleared, so ACK needs no completion of the inputs.

An alarm on any pair (both rails high) sets the alarm latch through the alarm detect. The latch
drives every input rail high through the alarm insert, so Z goes to 11 and stays there, whatever
the senders and the receiver do, until RST. ACK can rise only while no alarm is latched, because
C2P1X1 rises only with its plus input high and falls with its plain input alone. ACK stays low
under an alarm in the testbench because the latch path (alarm detect, latch, inverter) is shorter
than the tree, which is a timing assumption and not speed independence.

Hold RST high, with every input pair at clear, at power-up and to leave an alarm. RST clears the
alarm latch and, through the enable NOR, empties the half buffer, so every C-element reaches 0.
Release RST only after Z, ACK and ALARM are low (see ``doc/spec.rst``, Reset).

The alarm inserts are kit OR2 cells until ALMINSX1 is drawn, and the alarm loop that they close
(latch, insert, detect, latch set) is cut in ``block/first/constraint.sdc`` at the latch's S to Q
arc. ``doc/liberty.rst`` lists the cut with its reason. The SDC bounds every path from an input to
an output with a virtual clock of 5 ns, because the block has no clock.

Flow settings
~~~~~~~~~~~~~

``block/first/config.mk`` adds the library's committed LEF (with ``lef/sluice_sites.lef``), the
committed typical Liberty and the drawn GDS in ``build/gds`` to the platform's files, and sets
``ADDITIONAL_SITES = DoubleSite``. ``block/first/straps.tcl`` runs after the power grid
(``POST_PDN_TCL``) and fixes or_left under a VSS TopMetal1 strap on a DoubleSite R0 row and
or_right under the VDD strap on an MX row, so that the routed block holds the grid's via stacks on
both outer rails of one DRORX1 and on the middle rail of another. The die is 150 um square with
a core of about 100 um, because the platform's power ring needs that much. The rows are filled
with sg13g2_fill_1 and sg13g2_fill_2 alone, because the kit's decap cells break rule M1.b beside
other cells. The flow's
``make lvs`` is not used. Signoff's ``routed`` check makes the block's DRC and LVS instead.

You build the block with ``make block``, which runs ``python -m sluice.block first``. It asks the
flow for the files that the config gives, and stops with the file named when a LEF, Liberty or GDS
of a library cell is missing or lacks the cell, before the flow starts. It then runs the flow from
empty folders under ``build/block/``, counts the instances, areas and signal wire length again from
the final DEF and fails when the flow's own figures differ from those counts by more than
``doc/spec.rst`` allows (First block).

``make block-test`` first checks the loop cuts of the source and the final netlist with OpenSTA
(see ``doc/liberty.rst``). It then runs the Icarus testbench ``block/first/first_tb.v`` on the
source netlist and on the flow's final netlist (``6_final.v``), with the cells' Verilog models and
the kit's models, and with specify delays on. It starts from unknown states under RST, runs a
handshake for each of the 16 data codes with each pair arriving last in turn, and puts an alarm on
each pair, once with the other pairs clear and once with them carrying data. It checks that Z
never shows a wrong code, that Z stays clear until the last pair arrives, that ACK never rises
under an alarm, that the alarm is held while the inputs clear and ZACK rises, that RST clears it,
and that every awaited output comes within the wait that ``doc/spec.rst`` gives.

Results
~~~~~~~

The figures below are from ``make block block-test`` on 2026-12-20 on 8 cores, with the views
built by ``make views`` the same day and DRORX1 as redrawn for rail balance. CI prints the same
figures from ``build/block/first.figures.json`` at the end of each run.

.. list-table:: First block
   :header-rows: 1

   * - Figure
     - Value
   * - Instances, fill cells aside
     - 37 (3 DRORX1, 2 C2X1, 1 C2P1X1, 1 RSLATRX1, 16 kit logic cells, 14 buf_1 that the flow
       put on the ports)
   * - Cell area
     - 760.2 um2
   * - Core area
     - 9765.1 um2 (207 sites of 0.48 um by 26 rows of 3.78 um)
   * - Utilisation
     - 7.8%
   * - Signal wire length
     - 1178 um (1061 um with the first drawing of DRORX1), and the count from the DEF agrees
       within the spec's 1%
   * - Flow, synthesis to GDS
     - 209 s of wall time, 5.7 core-minutes (4.2 to 7.6 in the runs with the first drawing)
   * - Testbench, source and final netlist
     - pass, 66 handshakes and 8 alarms each

Most of the flow's time goes to pin access, which the global router (64 s) and the detailed router
(85 s) each run. ``signoff run signoff/sluice.toml`` (``make signoff``) on that block on 2026-12-20
found no violation in the kit's DRC deck, 480 matching devices in LVS, and every cell as now
drawn. or_left has the VSS via stacks on both outer rails and or_right the VDD stack on its middle
rail.

Double-height cells in the rows
-------------------------------

A block that uses DRORX1 reads ``lef/sluice_sites.lef`` with the other LEF files and creates its
rows with ``initialize_floorplan -additional_sites DoubleSite`` (ORFS variable
``ADDITIONAL_SITES``). OpenROAD then makes a DoubleSite row on every second CoreSite row, starting
on an even row, whose lower rail is VSS. The DoubleSite rows alternate R0 and MX like the CoreSite
rows, so every DRORX1 has VSS under its outer rails and VDD under its middle rail in either
orientation.

The platform's power grid (``pdn.tcl``) places a Metal1 followpin on every row edge and, where a
TopMetal1 strap crosses a followpin of its own net, a via stack from Metal1 to TopMetal1. The
stack's Metal2 is one piece of 1.84 um by 0.29 um centred on the rail. A DRORX1 under a strap
therefore meets that piece on its middle rail (VDD strap) or on both outer rails (VSS strap). The
cell's Metal2 keeps 0.43 um from every rail's centre line (``doc/spec.rst``), which leaves 0.285 um
to the 0.29 um piece, more than Mn.b.

Placement probe
---------------

``probes/placement/run.sh`` builds a small design of 36 kit cells and four DRORX1 with OpenROAD as
ORFS does for this platform: floorplan with the extra site, tracks, tap cells and the platform's
power grid, one DRORX1 fixed under the VDD strap and one under the VSS strap, then global and
detailed placement, ``improve_placement``, ``optimize_mirroring``, fillers and
``check_placement``. It then merges the DEF with the kit's GDS and DRORX1's GDS and runs the kit's
KLayout DRC deck on the whole design. ``probes/placement/README.rst`` describes the run and its
files.

The last run was ``probes/placement/run.sh`` on 2026-12-20 with ``lef/sluice_sites.lef``,
``lef/DRORX1.lef`` and ``build/gds/DRORX1.gds`` as committed and built with this page.

.. list-table:: DRORX1 in the probe
   :header-rows: 1

   * - Instance
     - Status
     - Row
     - Orientation
     - Grid via stacks inside the cell
   * - dror0
     - fixed under the VDD strap
     - DoubleSite R0
     - R0
     - VDD rail
   * - dror1
     - fixed under the VSS strap
     - DoubleSite MX
     - MX
     - both VSS rails
   * - dror2
     - placed
     - DoubleSite R0
     - MY
     - VDD rail
   * - dror3
     - placed
     - DoubleSite R0
     - R0
     - both VSS rails

.. list-table:: Probe results
   :header-rows: 1

   * - Check
     - Result
   * - Rails on a followpin of their own net
     - all 12 rails of the four cells, no mismatch
   * - ``check_placement -verbose``
     - no violation, before and after the 266 fillers
   * - OpenROAD warnings
     - ODB-0220 (NOWIREEXTENSIONATPIN in Magic's LEF is obsolete), ORD-2011 (DRORX1 has no
       Liberty cell yet)
   * - Kit DRC deck, whole design
     - 590 rules, 0 errors
   * - Kit DRC deck, 1 um around each DRORX1
     - 0 errors in each of the four windows
   * - DRORX1 Metal2 touching grid Metal2
     - none

The placer needed nothing special for the double-height cell. Note these points for the block:

- A core of 8 or 12 CoreSite rows is too low for the platform's TopMetal2 straps, and ``pdngen``
  stops with PDN-0185. The probe uses 16 rows.
- ORFS adds fillers only after routing. Before that, two empty sites between kit cells leave a
  0.48 um NWell gap that the kit's rule NW.b flags, so a DRC of a placed but unfilled design is not
  meaningful.
- This OpenROAD refuses the status name ``FIXED`` in ``place_inst``. The probe uses ``-status
  FIRM``, which the DEF writes as FIXED.
- Both movable cells went to the same R0 row, so the probe shows the MX case only for the fixed
  dror1.

The probe does not route. The first block routes a DRORX1 under a strap (see above).
