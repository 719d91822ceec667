# Kit-only control flow settings

# The first block's nets with every library cell replaced by kit cells of the same pins. It is a
# physical control for routing only, so it reads no library view and has no testbench.
SLUICE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
SLUICE_KIT_ONLY = 1

export DESIGN_NAME = control
export DESIGN_NICKNAME = control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SLUICE_ROOT)/block/control/control.v
export SDC_FILE = $(SLUICE_ROOT)/block/control/constraint.sdc

# As in the first block
export CORE_UTILIZATION = 65
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.75
export DETAILED_ROUTE_END_ITERATION = 20
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
