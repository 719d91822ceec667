# sluice-rail

sluice-rail is a library of dual-rail, speed-independent cells for the IHP SG13G2 process: Muller
C-elements, an asymmetric C-element, a reset-dominant RS latch, an alarm insert, a completion
detector, an alarm-propagating dual-rail OR and a dual-rail full adder. The cells sit in the rows of
the kit's own sg13g2_stdcell library, abut its cells and tie their wells the same way, and they
are proven in a block that OpenROAD-flow-scripts places and routes beside the kit's cells.

Every cell starts as an xschem schematic in `cells/NAME/`. The netlist that xschem writes drives a
klayout.db script, which draws the layout, so the layout is always checked against the schematic
and never the reverse. Magic writes the LEF from the drawn GDS, and each LEF pin carries all of its
net's Metal1, as the kit's pins do.

| Cell | Function | Status |
|---|---|---|
| C2X1 | Muller C-element, Z follows A and B when they agree | drawn to the pin access rule, signed off in DRC, abutment, LVS, extraction, LEF, originality, and logic, Liberty and arcs at the two 1.2 V corners and the two corners at the reduced supply VRED = 0.35 V, holds state down to 0.23 V at every process and temperature (`doc/hold.rst`), and routed in the dense first block |
| C2P1X1 | asymmetric C-element, Z' = A & (BP \| Z) | as C2X1, and its swapped-input fault is caught |
| RSLATRX1 | reset-dominant RS latch, Q' = !R & (S \| Q) | as C2X1, and its set-dominant fault is caught |
| DRORX1 | dual-rail OR with alarm propagation, double height on DoubleSite | composed of C2X1 and OR blocks, signed off as C2X1 and redrawn to the pin access rule only in its widened Z0 and Z1 bars (its misses are pending); its data codes within 3% in delay and 1.6% in energy (`doc/balance.rst`), six alarm figures pending |

Every other cell, corner, block, study and planted fault of the design is listed in
`signoff/pending` with the reason it is still open. `doc/cells.rst` describes the cells, their
functions and their area beside the kit's own, `doc/spec.rst` gives the limits they are held to,
`doc/template.rst` the row template read from the kit, `doc/lef.rst` the form of the LEF
views, `doc/liberty.rst` the Liberty and Verilog models and how they are characterised,
`doc/hold.rst` the hold study that sets the reduced supply VRED, and
`doc/block.rst` the first block, an eight-bit dual-rail stage, its flow and its figures beside a
kit-only control, and what a placement probe showed
about the double-height cells in OpenROAD's rows.

## Getting started

You need a machine with the tools below on the PATH and `PDK_ROOT` pointing at a folder that holds
`ihp-sg13g2`. Then two commands do everything, including the Python environment on first use:

```
make            # build the library and run sign-off
make test       # run the unit tests, build the library and run sign-off
```

Both create `.venv` with Python 3.12 (`.python-version` pins 3.12.1, because the pyenv shim for
python3.12 refuses to run without it), install the `sluice` package with klayout and klayout-pex,
and check `kpex --help` before they mark the environment complete. The Makefile exports
`PDK=ihp-sg13g2` for every step, because the machine's default PDK names another kit.
A step that you start alone (`make liberty`, `make block`, `make unit`) uses every core, and `make
test` shares them out among its stages (see CI below). You can set `SIM_CORES`, `NUM_CORES`,
`UNIT_CORES` and `SIGNOFF_CORES` on the command line to give a step fewer.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | sign-off of the library (`signoff run signoff/sluice.toml`) |
| xschem | netlists from the schematics, with the kit's xschemrc |
| KLayout (klayout.db) | template reading, drawing, pin checks, LEF pin check |
| Magic | LEF (`lef write -nomaster`) |
| Yosys | the kit equivalent of each cell, mapped onto sg13g2_stdcell for the area comparison, and the flow's read of each Liberty file in the tests |
| ngspice | the characteriser (`sluice.characterise`) and signoff's simulations |
| Icarus Verilog | signoff's logic check of the Verilog models, and the first block's testbench |
| OpenROAD-flow-scripts | the first block, synthesis to GDS on the ihp-sg13g2 platform (`$FLOW_HOME`) |
| Python 3.12 | the `sluice` package and klayout-pex |

`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its
reason. `SIGNOFF PASS` covers the cells, corners and block that `signoff/sluice.toml` lists now.
The library is complete, and a release can be cut, only when `signoff/pending` is empty too,
because it also lists every cell, corner, block, study and figure that is not built or met yet. Every package the customer named is served on this
machine, so none was replaced.

## Build steps

| Step | Command | Output |
|---|---|---|
| Template | `make template` | `sluice/layout/template_values.py`, `doc/template.rst` (committed) |
| Netlist | `python -m sluice.netlist NAME` | `build/netlist/NAME.spice` |
| Layout | `python -m sluice.layout NAME` | `build/gds/NAME.gds`, stops when Metal2 comes near a rail or a pin's Via1 positions, or on a miss of the pin access rule that `signoff/pending` does not list |
| Sites | `make sites` | `build/lef/sluice_sites.lef` with DoubleSite |
| Pin check | `python -m sluice.pins NAME` | report, fails when a pin holds under two Via1 positions or the boundary is not whole sites |
| LEF | `python -m sluice.lef NAME` | `build/lef/NAME.lef`, each pin checked against its net in the GDS |
| LEF check | `python -m sluice.lefcheck NAME` | report on `lef/NAME.lef`, fails when a pin differs from its net |
| Pin access rule (outside CI) | `make pinrule` | report on the committed LEF, fails on a miss of the pin rule of `doc/spec.rst` that `signoff/pending` does not list, or a row without a miss; the drawing step checks the same rule |
| Extraction | `make extracted` | `build/extracted/NAME.spice` from `signoff extract` |
| Side states (outside CI) | `make sidestates` | `cells/NAME/sidestates.json` (committed), every side state at the four corner points of each corner and the states that the characterisation sweeps |
| Liberty | `make liberty` | `build/lib/sluice_CORNER.lib` for the two 1.2 V corners and the two VRED corners |
| Verilog | `make verilog` | `build/verilog/NAME.v` from the committed typical Liberty |
| Rail balance | `make balance` | `doc/balance.rst`, delay and energy of every code of each dual-rail cell from its extracted netlist, fails on a miss without its row in `signoff/pending` or a row without a miss |
| Rail balance of a schematic (outside CI) | `make balance-schematic` | `build/balance/schematic.rst`, fails on a spread past the design margin of `doc/spec.rst` |
| Hold study | `make hold` | `doc/hold.rst` and `doc/hold_worst.png`, supply sweeps of every hold case at five processes and three temperatures, fails when VRED from the sweeps differs from the VRED corners of `signoff/sluice.toml` or the transient check disagrees with the sweeps |
| Side-state check | `make slowest` | report, every side state at the four corner points of each corner against the committed Liberty, fails on an entry more than 5% and 2 ps below the slowest that `signoff/pending` does not list, or a row without a miss |
| Kit area | `make kit-area` | report, fails when a cell is larger than the kit cells Yosys maps its function onto |
| Block netlist | `python block/first/stage.py` | `block/first/first.v`, `block/first/constraint.sdc` and the control's netlist and SDC in `block/control/` (committed) |
| Block | `make block` | `build/block/results/ihp-sg13g2/first/base/6_final.{odb,gds,v}` and `build/block/first.figures.json`, stops before the flow when a cell's LEF, Liberty or GDS is missing, fails on any violation in the route report |
| Block loop cuts and testbench | `make block-test` | report, fails on a loop that the SDC leaves uncut or on any wrong output, for the source and the final netlist |
| Pin access by cell (outside CI) | `KEEP=DRORX1 openroad -no_init -exit block/first/pin_access_by_cell.tcl` | report of the router's pin access on the last block's placed database, with only the instances of the masters in `KEEP` left, see `doc/block.rst` |
| ACK margin of the block (outside CI) | `sta -no_init -exit block/first/ack_margin.tcl` | report of the least time by which the alarm latches lower `clean` before `out_done` can rise, on the source netlist, or on the final one with `NETLIST` and `SPEF` set, see `doc/block.rst` |
| Kit-only control of the block (outside CI) | `make block-control` | `build/block-control/` and `build/block-control/control.figures.json`, see `doc/block.rst` |
| Sign-off | `signoff run signoff/sluice.toml` | `build/signoff/sluice/report.json` |
| Stage | `.ci/stage NAME CORES COMMAND...` | runs one step on a share of make's job slots, fails when the share is missing or larger than the machine; `.ci/stage --summary LOG` prints the stage table |
| Placement probe (outside CI) | `probes/placement/run.sh` | `build/probe/placement/`, see `doc/block.rst` |
| Half-step study (outside CI) | `.venv/bin/python probes/halfstep/run.py NAME` | report, see `doc/liberty.rst` |
| All-point side-state study (outside CI) | `.venv/bin/python probes/allpoints/run.py NAME` | report, every side state over the whole table of one corner against the committed Liberty, see `doc/liberty.rst` |

The committed LEF in `lef/`, the site file included, the Liberty in `lib/` and the Verilog in
`verilog/` must equal the rebuilt ones, which signoff's `rebuilt` check holds. After a deliberate
change to a cell, run `make lef-commit`, `make sidestates` and `make lib-commit`, and commit the new
views with it.

To draw a new cell, write its schematic and symbol, a `floorplan.py` that lists the transistor
columns of the PMOS and NMOS rows (see `cells/C2X1/floorplan.py`), a `function.py` with its
statetable rows and output functions (see `doc/liberty.rst`), and a `kit_equivalent.v` with its
next-state function for the area comparison. Sizes and connections always come from the
netlist. If the cell leaves spare width, `make search` tells you which `spare_after` column lets
it route. Keep a setting only when the netlists of the cell's planned faults route there too.
A dual-rail cell also names its pairs (`rails`) and its mirror groups (`mirrors`) in
`function.py`, and must pass `make balance-schematic` before it is drawn.

A large cell is composed of blocks on the double-height template: its schematic instantiates the
blocks' symbols, and its `floorplan.py` sets `rows = 2` and gives the width in sites, the blocks of
each row from left to right, the sites where nets cross the middle rail, the block that carries
each pin and the blocks drawn flipped (see `cells/DRORX1/floorplan.py` and `doc/cells.rst`).

## CI

`.ci/run` installs what it uses, builds the Python environment and runs `make test`. `make test`
runs the whole build as one `make -j` on every core, so that a view or an extraction that several
stages read is built once. Each step runs under `.ci/stage`, which takes a fixed share of make's job
slots before it starts and gives them back when it ends: the unit tests take half the cores beside
the views, the block flow half beside the characterisation, the rail-balance study, the hold study
and the side-state check, which queue for the other half, and `signoff run` takes every core once
the rest has ended.
A stage that can't have its whole share waits, so on a small machine the stages queue. `.ci/run`
prints each stage's wall time (from its first start to its last end), its core-minutes (the
processor time of all its processes) and its share, the machine's core count, the costs of the
characterisation by corner and by cell, of the rail-balance and hold studies and the side-state
check, the first block's figures and `signoff/pending`.

The last measured runs were two `.ci/run` on clean clones of commit 9132d48 with empty HOMEs,
started together on 2026-12-21 at 22:03 UTC, one under `taskset -c 0-5` on 6 cores and one under
`taskset -c 6,7` on the other 2. The 6-core run took 2378 s (39.6 minutes) and 174 core-minutes, and
it ended with `SIGNOFF PASS` for the four cells at their four corners and the dense first block,
with the rest of the library in `signoff/pending`. The block flow started 164 s in and ran 1008 s
on 3 cores, of which pin access took 317 s in the global router and 409 s in the detailed router,
and it routed with no violation in 8 iterations at 74.3% final utilisation. The characterisation
ran beside it from 166 s to 1091 s, the hold and rail-balance studies after it on the same cores,
and the side-state check on the block's cores from 1178 s to 2075 s, the longest path.

| Stage | Share (cores) | Wall time (s) | Core-minutes |
|---|---|---|---|
| system packages (all present, nothing installed) | 1 | 0.0 | 0.0 |
| python environment (venv, klayout-pex, pytest-xdist, `kpex --help`) | 1 | 52.4 | 0.8 |
| unit tests (590, `pytest -n 3 --dist worksteal`) | 3 | 86.5 | 3.3 |
| views (netlist, layout with the pin access rule, pin check, site file, LEF and LEF pin check of the four cells) | 1 a job | 111.7 | 3.0 |
| extraction (`signoff extract` of each cell as its layout is drawn) | 1 a job | 2.2 to 2.5 a cell | 0.2 |
| Verilog models (from the committed typical Liberty) | 1 a job | 6.7 | 0.1 |
| kit area (Yosys maps of the four cells) | 1 | 2.3 | 0.0 |
| characterisation (104 sweeps and 16 leakage runs at the two 1.2 V and the two VRED corners) | 3 | 925.3 | 44.9 |
| rail balance (every code of DRORX1 from its extracted netlist, `doc/balance.rst`) | 3 | 58.9 | 2.8 |
| hold study (540 supply sweeps of 52 hold cases at 15 corners and the transient check, `doc/hold.rst`) | 3 | 206.4 | 9.3 |
| side-state check (440 sweeps of every side state at the four corner points of each corner) | 3 | 896.6 | 43.8 |
| block (eight-bit first block from synthesis to GDS, route report, loop cuts, testbench on the source and final netlist) | 3 | 1014.6 | 40.1 |
| signoff run (every check, logic and arcs at four corners, routed on the first block, planted faults) | 6 | 303.4 | 25.8 |
| whole run | 6 | 2378.3 | 174.2 |

The two runs shared the machine's memory and caches, so each stage took more processor time than it
does alone: `make liberty` on 8 idle cores took 32.1 core-minutes (`doc/liberty.rst`, Cost) against
44.9 here. The 2-core run ended with `SIGNOFF PASS` after 5957 s (99.3 minutes) and 161
core-minutes, over the 60 minutes of `doc/spec.rst`, which `signoff/pending` lists as
`budget:ci_two_cores`. There every stage had one core and `signoff run` two: the block flow and the
characterisation ran side by side for 36 and 41 minutes, then the side-state check for 40 minutes
beside the hold and rail-balance studies, and `signoff run` for 13 minutes.
