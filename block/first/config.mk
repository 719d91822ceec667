# First block flow settings

SLUICE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
SLUICE_CELLS := C2X1 C2P1X1 RSLATRX1 DRORX1

export DESIGN_NAME = first
export DESIGN_NICKNAME = first
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SLUICE_ROOT)/block/first/first.v
export SDC_FILE = $(SLUICE_ROOT)/block/first/constraint.sdc

# Library views
export ADDITIONAL_LEFS = $(SLUICE_ROOT)/lef/sluice_sites.lef $(SLUICE_CELLS:%=$(SLUICE_ROOT)/lef/%.lef)
export ADDITIONAL_TYP_LIBS = $(SLUICE_ROOT)/lib/sluice_tt_1p20V_25C.lib
export ADDITIONAL_LIBS = $(ADDITIONAL_TYP_LIBS)
export ADDITIONAL_GDS = $(SLUICE_CELLS:%=$(SLUICE_ROOT)/build/gds/%.gds)
export ADDITIONAL_SITES = DoubleSite

# Square core from the cell area, inside the platform's CORE_MARGIN for the power ring
export CORE_UTILIZATION = 65
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.75

# Detailed routing stops here, and its route report must then hold no violation
export DETAILED_ROUTE_END_ITERATION = 20

# Decap cells break the kit's rule M1.b beside other cells, so the rows are filled with fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Two DRORX1 fixed under the power grid's straps
export POST_PDN_TCL = $(SLUICE_ROOT)/block/first/straps.tcl

export OR_SEED = 1
