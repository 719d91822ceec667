Specification
=============

sluice-rail cells are static CMOS cells on the row template of sg13g2_stdcell. This page gives
every limit that the build and the project's own checks hold them to. The bars that ``signoff``
applies itself (DRC, LVS, LEF, Liberty against ngspice within 5% or 2 ps, and so on) are its own
and are not repeated here. A limit is written on this page before the run that measures it, and a
limit that is not yet met stands in ``signoff/pending``.

Devices
-------

You draw every cell with sg13_lv_nmos and sg13_lv_pmos only, at a gate length of 0.13 um. Widths
sit on a 10 nm grid and no finger is narrower than 0.30 um. Every state-holding node is held by a
non-ratioed static loop, so no write path fights a keeper.

An X1 output stage has the strength of sg13g2_inv_1, an NMOS of 0.74 um and a PMOS of 1.12 um.
Devices that only drive nodes inside the cell may be smaller.

Layout
------

The template (rails, wells, implants, taps, boundary and pin layers) is read from the kit by
``make template`` and is described in ``doc/template.rst``. A single-height cell routes inside
itself on GatPoly and Metal1 only. Its width is a whole number of 0.48 um sites.

A double-height cell is two rows of the template, the upper one mirrored, on the site DoubleSite
(0.48 um by 7.56 um, ``lef/sluice_sites.lef``). It crosses its middle VDD rail in GatPoly only,
through a gap in the well tap, and may use Metal2 under these rules:

- Metal2 keeps at least 0.43 um from the centre line of every rail, half the 0.44 um rail plus
  Mn.b (0.21 um) from the kit's rule table. The platform's power grid can put Metal2 on any rail
  under a TopMetal1 strap.
- Metal2 that comes within 0.46 um of a rail's centre line (half the rail plus Mn.e, 0.24 um) runs
  along it for at most Mn_e_cr (1.0 um), so that a grid piece wider than 0.39 um would need no more
  than the Mn.b spacing.
- Every signal pin keeps at least two Via1 positions on the router's Metal2 tracks free. A
  position is free when the Metal2 pad of the platform's Via1 there (0.20 um by 0.29 um, long in y,
  as Metal2 runs vertically on this platform) keeps Mn.b from all cell Metal2.
- The LEF covers all cell Metal2 with OBS, and every PIN holds Metal1 only.

The drawing library checks the first three rules on every cell it draws, single-height cells
included, and stops the build with the cell and the floorplan named.

No cell may take more area than the kit cells that Yosys maps its next-state function onto
(``make kit-area``, see ``doc/cells.rst``), and each has a limit in sites:

.. list-table:: Area targets
   :header-rows: 1

   * - Cell
     - Limit
   * - C2X1
     - at most 8 sites (3.84 um by 3.78 um, 14.5 um2)
   * - C2P1X1
     - at most 7 sites (3.36 um by 3.78 um, 12.7 um2)
   * - RSLATRX1
     - at most 8 sites (3.84 um by 3.78 um, 14.5 um2)
   * - DRORX1
     - at most 42 sites, two rows (20.16 um by 7.56 um, 152.4 um2)

The DRORX1 limit was written after its floorplan search had found the width (see
``doc/cells.rst``), not before. The unit tests hold each placement to its limit. A drawn cell whose boundary is not a whole number
of sites and rows stops the build in the pin check (``python -m sluice.pins``).

Pins
----

Every port is labelled on Metal1.text (8/25) over its Metal1 and Metal1.pin (8/2) shapes in the
top cell. Each signal pin must hold at least two Via1 positions whose centres lie on the router's
Metal2 tracks, x = 0.42 k um from the cell's left edge. A position needs the Via1 square (V1.a)
with the Metal1 enclosure V1.c on every side and the end cap V1.c1 on both ends of one axis. Two
positions on one track count as two only when their centres are at least V1.a + V1.b (0.41 um)
apart. ``python -m sluice.pins`` checks this on every build.

Pin access
~~~~~~~~~~

In a block the router reaches a pin from the platform's vertical Metal2 tracks (0.42 um pitch)
through a Via1. The cells sit on the 0.48 um site, so a track can cross a placed cell at any x, and
the cell cannot choose where a via lands. The platform's single-cut Via1 definitions give the via a
Metal1 pad of 0.29 um by 0.21 um, either way round, and a Metal2 pad of 0.20 um by 0.29 um, long
in y. Where the Metal2 pad stands alone under a Via2, the router adds a patch to reach Mn.d
(0.144 um2), a 0.20 um by 0.72 um piece along the track that covers the pad.

A *place* is a point where the router can centre such a via on a pin. It is any point where the
Metal1 pad, either way round, lies wholly inside the pin, and any point of a part of the pin where
no whole pad fits, because the router still drops a via there and lets the pad stick out. The
pin is all Metal1 of its net, as the LEF gives it. Every cell must meet these three rules:

.. list-table:: Pin rule
   :header-rows: 1

   * - Rule
     - Limit
     - Reason
   * - Side clearance: every Metal1 pad centred on a place, either way round
     - at least 0.09 um (half of M1.b) from the cell's left and right sides
     - A neighbour's pad can come as close on its own side, and the two must keep M1.b. In the
       dense probe a pad on C2X1's Z came 0.14 um from an abutting sg13g2_and2_1's X pin.
   * - Play: the largest p for which a pad grown by p in x and in y fits wholly inside the pin,
       either way round
     - at least 0.02 um on every signal pin
     - A pin that only just holds a pad leaves the router one line of places. 0.02 um is the
       least that a kit cell of the first block offers (sg13g2_inv_1's Y), so the kit's own cells
       pass. Eight of the first four cells' pins offered none, and their pin access took 16 times
       longer than the kit's in the dense probe.
   * - Metal2: at every place where the Metal2 pad keeps Mn.b from the cell's Metal2, every patch
       that covers the pad
     - at least Mn.b (0.21 um) from the cell's Metal2
     - The router accepts a place against the cell's obstructions and adds the patch later. In
       the dense probe a patch on DRORX1's A0 ended 0.09 um from the cell's Metal2.

The drawing library checks the rule on every cell it draws, after the Metal2 keep-out, and stops
the build with the cell, the pin and the position named. A miss that is not met yet stands in
``signoff/pending`` as a row ``pinrule:CELL:PIN:PART`` (PART is side, play or metal2) that quotes
the figure, and the check fails on a miss without its row, on a row that quotes another figure and
on a row without a miss. ``python -m sluice.pinrule`` applies the same rule to the macros of a LEF
file. The rule counts the single-cut vias only. The platform's square and double-cut Via1
definitions have larger Metal1 pads, which the router can place only where they fit.

LEF pins
--------

Each PIN of a cell's LEF holds exactly the Metal1 of its net in the GDS, as the kit's LEF does:

- A PIN holds Metal1 only, never GatPoly or another layer.
- The merged Metal1 of a PIN and the merged Metal1 of its labelled net in the GDS differ by at most
  0 um2 (their exclusive or is empty). Both files hold whole 1 nm coordinates and the drawing
  keeps a 5 nm grid, so merging is exact and any area left over is a real difference. The
  smallest real one, a 0.16 um wire short by one 5 nm step, is 0.0008 um2.
- VDD and VSS each hold a band of Metal1 from x = 0 to the cell's width, at least M1.a (0.16 um)
  tall, and carry ``SHAPE ABUTMENT``.
- The OBS Metal1 equals the Metal1 of all unlabelled nets, to the same 0 um2.
- The OBS Metal2 equals all Metal2 of the GDS, to the same 0 um2.

The LEF step (``python -m sluice.lef``) checks this on every LEF it writes, and
``python -m sluice.lefcheck NAME`` checks a committed one.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
   * - tt_1p20V_25C
     - tt
     - 1.20
     - 25
   * - ss_1p08V_125C
     - ss
     - 1.08
     - 125
   * - tt_VRED_25C
     - tt
     - VRED = 0.35
     - 25
   * - ss_VRED_m40C
     - ss
     - VRED = 0.35
     - -40

VRED is set by the hold study and written here before any Liberty file is made at it. The study
(``python -m sluice.study.hold``, the body of ``make hold``, 2026-12-21 03:39 UTC, on the cells as
drawn at 58aa7d7, and ``make hold`` again at 05:46 UTC for ``doc/hold.rst``) lost its first case at
0.22 V, C2X1 at A = 0, B = 1 with 1 written, at sf and 125 C; every C-element of the library, those
inside DRORX1 included, and RSLATRX1 held to 0.23 V there. 0.22 V plus the guard of 50 mV plus the
provisional mismatch allowance of 50 mV is 0.32 V, rounded up to 0.35 V (see Reduced supply below).
The Liberty files of the two VRED corners carry the supply in their names, sluice_tt_0p35V_25C and
sluice_ss_0p35V_m40C. Every simulation, in signoff and in the project's own characterisation, uses
the ngspice options ``reltol=1e-4 trtol=1`` from ``signoff/sluice.toml``.

Reduced supply
--------------

VRED is the lowest supply at which the library is specified. The hold study (``make hold``,
``doc/hold.rst``) finds it from DC sweeps of the supply on the netlist that ``signoff extract``
writes, and it is held to these rules:

.. list-table::
   :header-rows: 1

   * - Item
     - Rule
     - Reason
   * - Hold case
     - an input vector and a node of the cell's statetable at which the next state equals the
       stored value for both stored values, each reached through the ports; a vector that forces
       the node is no case
     - A forced node holds nothing. RSLATRX1 is swept at S = R = 0 and C2P1X1 at A = 1, BP = 0
       only; the inner C-elements of DRORX1 are reached through its ports and probed on their nets.
   * - Sweep
     - from 1.20 V down to 0.05 V in 10 mV steps, once with 1 written and once with 0 written,
       every input on a rail
     - The sweep follows the written branch down, as a supply that sags does.
   * - Held
     - both sweeps keep the node within 10% of its own rail
     - A loop's gain is far below 1 at a held state, so no gain rule can qualify a supply.
   * - Corners
     - tt, ss, ff, sf and fs, each at -40, 25 and 125 C
     - Hold is worst at a skewed corner and hot, while switching is slowest cold.
   * - Hold limit
     - the highest supply, over all cases and corners, at which some case is lost
     -
   * - Guard
     - 50 mV
     - The 1.2 V corners let the supply sit 10% below nominal (ss_1p08V_125C). The same 10% of a
       rail near 0.4 V is 40 mV, rounded up to 50 mV.
   * - Mismatch allowance
     - 50 mV, provisional
     - Three sigma of the hold limit under mismatch. Until the mismatch study measures it, a
       30-sample probe of C2X1's hold case at sf and 125 C on the kit's mismatch models stands in
       (sigma 14 mV, three sigma 42 mV, rounded up; run on 2026-12-21, not kept). The allowance
       stands in ``signoff/pending`` while it is provisional.
   * - VRED
     - the hold limit plus the guard plus the mismatch allowance, rounded up to 50 mV
     - The study fails when the VRED corners of ``signoff/sluice.toml`` sit at another supply.
   * - Second simulation
     - a transient that writes the worst case at 1.20 V and ramps the supply to 20 mV below the
       hold limit loses the node, and one to 20 mV above keeps it, by the same 10% rule
     - It checks the sweep's direction, the written value and the reading of the limit.
   * - Hold study
     - at most 10 core-minutes
     - Its share of the 20 core-minutes that the studies may take together (CI, below), beside at
       most 5 for rail balance and about 5 for code agreement.

The slow corner at VRED is ss at -40 C, because below about 1 V switching is slowest cold.

Characterisation
----------------

The characteriser and its tests are held to these limits:

.. list-table::
   :header-rows: 1

   * - Item
     - Limit
   * - Delay change when the time step is halved, at the table point where it moves most
     - under 0.5 ps times the corner's pace
   * - Output level at the start and the end of each measure window
     - within 2% of its rail
   * - Delay per pF of load of an X1 output against the hand calculation from its output device
     - within 10%
   * - Supply energy of an output rise into 0.3 pF against C times V squared
     - within 5%, and a fall under 5% of C times V squared
   * - Each delay entry against the slowest side state that its arc allows at the same point,
       at the four corner points of every table of every corner
     - within 5% or 2 ps of it, or above it, the bar that the Liberty is held to
   * - Characterisation of C2X1, C2P1X1, RSLATRX1 and DRORX1, with the side-state check
     - at most 15 core-minutes for four corners

The side-state check (``make slowest``) runs every side state of every arc from its own walk at the
four corner points of each corner's table, the fastest and slowest input with the lightest and the
heaviest load, and compares each table entry with the slowest of them. A table may lie above the
slowest state, but an entry more than 5% and more than 2 ps below it fails the check, unless
``signoff/pending`` lists it as a row ``slowest:CELL:CORNER:ARC`` that quotes the shortfall.

The sweep timing was set at the pace of ss_1p08V_125C. A corner's *pace* is the mean delay of
sg13g2_inv_1 into 0.0648 pF at that corner over the same at ss_1p08V_125C, rounded up to a power of
two, and 1 up to a ratio of 1.5, so both 1.2 V corners run at pace 1. The lead, settling and walk
times, the largest time step and the input slews of the tables all scale by the pace, and above
pace 1 the base of the largest time step is a quarter of its base at 1.2 V, because signoff's 2 ps
floor no longer covers the step's error on a light load's edge there. At VRED a
cell switches about five orders of magnitude slower than at 1.08 V, and an input slew of 2.5 ns
would be no slew a block could give it there. The load axis stays as it is.

First block
-----------

The first block (``block/first``) is an eight-bit dual-rail stage that fills its core, so that it
tests pin access at the density at which the cells are used. It is held to these limits:

.. list-table::
   :header-rows: 1

   * - Item
     - Limit
   * - Core utilisation set for placement (``CORE_UTILIZATION``)
     - at least 65%
   * - Detailed routing, with ``DETAILED_ROUTE_END_ITERATION = 20``
     - no violation in the flow's route report
   * - Routed block, kit DRC deck and LVS against the cells' schematics
     - no violation and no mismatch (signoff's routed check)
   * - Testbench on the source netlist and on the flow's final netlist, with the cells' Verilog
       models
     - no wrong output, and every awaited output within 20 ns
   * - The flow's instance count, cell area, core area, utilisation and signal wire length
       against the same figures counted from its final DEF
     - the same count, areas within 0.1%, utilisation within 0.2%, wire length within 1%
   * - Place and route, synthesis to GDS
     - at most 15 core-minutes

The sparse first block of 37 instances was held to 10 core-minutes. The dense stage has about seven
times as many instances, and the architecture's budget gives the block 15 core-minutes.

Rail balance
------------

A dual-rail cell must take the same time and draw the same energy whatever data it carries. The
rail-balance study (``make balance``, ``doc/balance.rst``) holds every dual-rail cell to these limits
at tt_1p20V_25C. Each input rail is driven by sg13g2_inv_1 then sg13g2_inv_2, and each output rail
drives four sg13g2_inv_1. One four-phase cycle runs from clear for every code, once with each input
pair arriving last: the first pair rises, then the last pair, then the first pair returns, then the
last. The input events are 1 ns apart, so every output settles between them. A delay runs from the
50% crossing of the input rail that moved last before an output crossed 50% to that crossing. The
energy of a code is the charge drawn over the cycle from the cell's supply plus that from the input
drivers' supply, times the supply voltage. Both parts are tabled, and the sum is bound.

.. list-table::
   :header-rows: 1

   * - Item
     - Limit
   * - Rise delay and return delay of the output rail that moves, for each data code and each pair
       arriving last
     - within 5% of their mean over the data codes
   * - Energy of the cell and the input drivers, for each data code and each pair arriving last
     - within 5% of its mean over the data codes
   * - For each alarm position and each pair arriving last, the two codes that differ only in the
       other pair's data: each output edge's delay and the energy
     - within 5% of each other (the difference over their mean)
   * - The same figures on the schematic netlist, while a cell is designed and before it is drawn
     - within 3%, which leaves 2 points of the 5% for wiring

The extracted netlist is the one that ``signoff extract`` writes, and it must meet the 5% limits
outright. A miss on it stands in ``signoff/pending`` as a row ``balance:CELL:ITEM`` that quotes the
figure, and the study fails on a miss without a row and on a row without a miss. Alarm codes are
bound only against each other, because an alarm propagates as soon as its pair arrives. The code
with both pairs at alarm is run and tabled, and has no partner to be bound against.

The study's own energy is checked once against a hand calculation, C times V squared of the nets
that switch in one code with the loads included, within 30%. One delay is checked against a deck of
its own in ``tests/cases/balance`` within 2%. Both bounds are tight enough to catch a factor of 2 or
a swapped edge. The study of DRORX1 takes at most 5 core-minutes.

Reset
-----

A block with alarm latches (the first and the adder4 block) must hold RST high, with every external
input pair at clear, until every output pair, the alarm-detect result and done are low. An
environment that sends data as soon as RST falls would otherwise read a stale done as an
acknowledgement. Power-up follows the same rule. A shorter pulse can release
the latches while a carry or alarm insert still holds 11, and the loop then sets them again. The
minimum RST width is the release time simulated at ss_VRED_m40C, the slowest corner, and it is
stated here once the adder4 block exists.

Mismatch coverage
-----------------

A mismatch bench measures the rail delay difference of a cell for every data code it can carry
(all eight codes for DRFAX1), and it sweeps hold on every internal state node, probed directly, in
every sample. The report gives the worst value per cell. Two handshakes per bench are not enough,
because most minterm C-elements of DRFAX1 would never store a 1.

CI
--

``.ci/run`` must end within 60 minutes on the machine that runs it. That machine has 8 cores today
and may have as few as 2, so each stage is held to a count of core-minutes, the processor time of
all its processes, rather than to a wall time. ``.ci/run`` prints both for every stage, with the
machine's core count.

.. list-table::
   :header-rows: 1

   * - Stage
     - Limit
     - Measured
   * - Whole run, from the system packages to the last line of ``signoff run``
     - at most 60 minutes of wall time
     - 39.6 minutes on 6 cores, 99.3 on 2
   * - Characterisation of C2X1, C2P1X1, RSLATRX1 and DRORX1 at four corners, with the side-state
       check
     - at most 15 core-minutes
     - 88.7 (44.9 and 43.8)
   * - Place and route of the first block, synthesis to GDS
     - at most 15 core-minutes
     - 40.1
   * - The studies together (hold, rail balance and code agreement)
     - at most 20 core-minutes
     - 12.1
   * - Hold study
     - at most 10 core-minutes of the studies' 20
     - 9.3
   * - Rail balance of DRORX1
     - at most 5 core-minutes of the studies' 20
     - 2.8
   * - Code agreement
     - about 5 core-minutes of the studies' 20, once it is built
     - not built

The measured column is from two runs of ``.ci/run`` on clean clones of commit 9132d48 with empty
HOMEs, started together on 2026-12-21 at 22:03 UTC, one on 6 cores and one on the other 2 of the
same machine (README, CI). The characterisation with the side-state check and the block stand over
their limits in ``signoff/pending``, and so does the whole run on 2 cores.

The stages share the cores by count. ``make test`` runs the whole build as one ``make -j`` on every
core, so that a view or an extraction that several stages read is built once, and each stage takes
a fixed share of make's job slots: the unit tests half the cores beside the views, the block flow
half beside the characterisation, the two studies and the side-state check, which take turns on
the other half, and
``signoff run`` every core once the rest has ended. A stage takes its whole share at once or waits,
so on a machine too small to give each stage its share the stages queue. xschem runs one at a time
on the whole machine, tests included, because parallel starts can lose a netlist.
