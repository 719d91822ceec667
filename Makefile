# sluice-rail build

SHELL := /bin/bash
.DELETE_ON_ERROR:

# The machine's default PDK names another kit, whose .spiceinit loads no SG13G2 model
export PDK := ihp-sg13g2

CELLS := C2X1 C2P1X1 RSLATRX1 DRORX1
VENV := .venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/installed
CONFIG := signoff/sluice.toml

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
SOURCES := $(filter-out sluice/block.py,$(wildcard sluice/*.py sluice/layout/*.py))
SITES := build/lef/sluice_sites.lef

# Library files of the four corners; the VRED pair carries the supply that make hold found
CORNERS := tt_1p20V_25C ss_1p08V_125C tt_0p35V_25C ss_0p35V_m40C
LIBS := $(CORNERS:%=build/lib/sluice_%.lib)
TYPICAL := lib/sluice_tt_1p20V_25C.lib
MODELS := $(CELLS:%=build/verilog/%.v)
CHARACTERISER := $(wildcard sluice/characterise/*.py)
STUDIES := $(wildcard sluice/study/*.py)

BLOCK_RESULTS := build/block/results/ihp-sg13g2/first/base
BLOCK_PASSED := build/block/first.passed

# Cores of each step, by count; a step alone takes the machine, and make test splits it
NPROC := $(shell nproc)
NUM_CORES ?= $(NPROC)
SIM_CORES ?= $(NPROC)
UNIT_CORES ?= $(NPROC)
SIGNOFF_CORES ?= $(NPROC)
HALF := $(shell echo $$(( $(NPROC) > 1 ? $(NPROC) / 2 : 1 )))
REST := $(shell echo $$(( $(NPROC) > 1 ? $(NPROC) - $(NPROC) / 2 : 1 )))

# Each step runs as a stage of its own share, which it takes from make's job slots
STAGE := .ci/stage

.PHONY: all venv views signoff test unit pending template lef-commit search kit-area sites clean mkdir-home pinrule \
	extracted liberty verilog sidestates lib-commit block block-test block-control balance balance-schematic hold \
	slowest
.SECONDEXPANSION:

all: signoff

# Python 3.12 environment, marked complete only after kpex answers
$(STAMP): pyproject.toml .python-version
	rm -rf $(VENV)
	python3.12 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	$(VENV)/bin/kpex --help > /dev/null
	touch $@

venv: $(STAMP)

mkdir-home:
	@mkdir -p $(HOME)/.xschem

# Netlists one cell at a time, because parallel xschem runs can drop their output
# A composed cell also netlists the schematics of its blocks
build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym $(wildcard cells/*/*.sch cells/*/*.sym) $(STAMP) | mkdir-home
	$(STAGE) views 1 $(PYTHON) -m sluice.netlist $*

# A composed cell also reads the floorplans of the cells it holds
build/gds/%.gds: build/netlist/%.spice $$(wildcard cells/*/floorplan.py) $(SOURCES) $(STAMP)
	$(STAGE) views 1 $(PYTHON) -m sluice.layout $*
	$(STAGE) views 1 $(PYTHON) -m sluice.pins $*

build/lef/%.lef: build/gds/%.gds build/netlist/%.spice cells/$$*/floorplan.py $(SITES) $(STAMP)
	$(STAGE) views 1 $(PYTHON) -m sluice.lef $*

$(SITES): sluice/sites.py sluice/layout/template_values.py $(STAMP)
	$(STAGE) views 1 $(PYTHON) -m sluice.sites --out $@

sites: $(SITES)

views: $(NETLISTS) $(LAYOUTS) $(SITES) $(LEFS)

# The flat netlist with parasitics that signoff simulates, and the characteriser with it
build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice $(CONFIG)
	$(STAGE) extraction 1 signoff extract $(CONFIG) $*

extracted: $(EXTRACTED)

# Every corner from one pool of ngspice runs
$(LIBS) &: $(EXTRACTED) $(CELLS:%=cells/%/function.py) $(CELLS:%=cells/%/sidestates.json) \
		$(CELLS:%=lef/%.lef) $(CHARACTERISER) $(CONFIG) $(STAMP)
	$(STAGE) characterisation $(SIM_CORES) $(PYTHON) -m sluice.characterise --out build/lib --jobs $(SIM_CORES)

liberty: $(LIBS)

# Verilog delays come from the committed typical Liberty
build/verilog/%.v: $(TYPICAL) cells/$$*/function.py sluice/verilog.py $(CHARACTERISER) $(STAMP)
	$(STAGE) "verilog models" 1 $(PYTHON) -m sluice.verilog $* --liberty $(TYPICAL) --out build/verilog

verilog: $(MODELS)

# Slowest side state of each arc at one table point, committed (outside CI)
sidestates: $(EXTRACTED) $(STAMP)
	$(PYTHON) -m sluice.characterise --sidestates

# Copy rebuilt Liberty over the committed files, then the models made from them
lib-commit: $(LIBS)
	cp $(LIBS) lib/
	$(MAKE) --no-print-directory verilog
	cp $(MODELS) verilog/

# Delay and energy of every code of each dual-rail cell, from its extracted netlist
balance: $(EXTRACTED) $(CELLS:%=cells/%/function.py) $(STUDIES) $(CHARACTERISER) $(STAMP)
	$(STAGE) "rail balance" $(SIM_CORES) $(PYTHON) -m sluice.study.balance --jobs $(SIM_CORES)

# Supply sweeps of every hold case, which give VRED and must agree with the VRED corners
hold: $(EXTRACTED) $(CELLS:%=cells/%/function.py) $(STUDIES) $(CHARACTERISER) $(CONFIG) $(STAMP)
	$(STAGE) "hold study" $(SIM_CORES) $(PYTHON) -m sluice.study.hold --jobs $(SIM_CORES)

# Every side state at the corner points of each committed table, which must not lie below the slowest
slowest: $(EXTRACTED) $(CELLS:%=cells/%/function.py) $(CORNERS:%=lib/sluice_%.lib) $(STUDIES) $(CHARACTERISER) \
		$(CONFIG) $(STAMP)
	$(STAGE) "side-state check" $(SIM_CORES) $(PYTHON) -m sluice.study.slowest --jobs $(SIM_CORES)

# The same on the schematic netlists with the design margin, while a cell is designed (outside CI)
balance-schematic: $(NETLISTS) $(CELLS:%=cells/%/function.py) $(STUDIES) $(CHARACTERISER) $(STAMP)
	$(PYTHON) -m sluice.study.balance --schematic

# First block, synthesis to GDS in OpenROAD-flow-scripts, from the committed LEF and Liberty
# The flow's views stay after a failed route report for inspection, so the target is a mark that the
# block step writes only when every check has passed.
$(BLOCK_PASSED): block/first/first.v block/first/config.mk block/first/constraint.sdc \
		block/first/straps.tcl $(LAYOUTS) $(CELLS:%=lef/%.lef) lef/sluice_sites.lef $(TYPICAL) \
		sluice/block.py $(STAMP)
	$(STAGE) block $(NUM_CORES) $(PYTHON) -m sluice.block first --cores $(NUM_CORES)

block: $(BLOCK_PASSED)

# Loop cuts and testbench on the source netlist and on the flow's final netlist
block-test: $(BLOCK_PASSED) $(STAMP)
	$(STAGE) block 1 $(PYTHON) -m sluice.block first --loops block/first/first.v block/first/constraint.sdc
	$(STAGE) block 1 $(PYTHON) -m sluice.block first --loops $(BLOCK_RESULTS)/6_final.v $(BLOCK_RESULTS)/6_final.sdc
	$(STAGE) block 1 $(PYTHON) -m sluice.block first --testbench block/first/first.v
	$(STAGE) block 1 $(PYTHON) -m sluice.block first --testbench $(BLOCK_RESULTS)/6_final.v

# The first block's nets on kit cells alone, a routing control for the block's figures (outside CI)
block-control: block/control/control.v block/control/config.mk block/control/constraint.sdc sluice/block.py $(STAMP)
	$(PYTHON) -m sluice.block control --work build/block-control --cores $(NUM_CORES)

# Copy rebuilt LEF over the committed views after a deliberate change
lef-commit: $(LEFS) $(SITES)
	cp $(LEFS) $(SITES) lef/

# Area beside the kit cells that Yosys maps each cell's function onto
kit-area: $(STAMP)
	$(STAGE) "kit area" 1 $(PYTHON) -m sluice.kitarea $(CELLS)

# Pin access rule on the committed LEF views; a miss passes only while signoff/pending lists it
pinrule: $(CELLS:%=lef/%.lef) signoff/pending $(STAMP)
	$(PYTHON) -m sluice.pinrule --pending signoff/pending $(CELLS)

template: $(STAMP)
	$(PYTHON) -m sluice.template

search: $(NETLISTS)
	$(PYTHON) -m sluice.layout --search $(CELLS)

signoff: views liberty verilog block
	$(STAGE) "signoff run" $(SIGNOFF_CORES) signoff run -j $(SIGNOFF_CORES) $(CONFIG)

unit: $(STAMP) | mkdir-home
	$(STAGE) "unit tests" $(UNIT_CORES) $(PYTHON) -m pytest -q -n $(UNIT_CORES) --dist worksteal -p no:cacheprovider tests

# The whole graph in one make, so that a view or extraction that several stages read is built once.
# The unit tests take half the cores beside the views, the block flow half beside the simulation
# stages, which queue for the other half, and sign-off waits until every core is free.
CI_GOALS := unit kit-area views extracted liberty verilog balance hold slowest block block-test signoff
test: $(STAMP)
	$(MAKE) --no-print-directory -j$(NPROC) UNIT_CORES=$(HALF) NUM_CORES=$(HALF) SIM_CORES=$(REST) QUEUED=1 $(CI_GOALS)

# The studies and the side-state check queue behind the characterisation. Started first, it ends
# before the block does, and the rest then take the cores that the block leaves at its end instead
# of making the characterisation wait for them.
ifdef QUEUED
balance hold slowest: | $(LIBS)
endif

pending:
	@cat signoff/pending

clean:
	rm -rf build
