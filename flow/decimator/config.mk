# Thimod decimator, OpenROAD-flow-scripts on sky130hd

THIMOD_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = thimod_decimator
export DESIGN_NICKNAME = thimod_decimator
export PLATFORM = sky130hd

export VERILOG_FILES = $(THIMOD_ROOT)/rtl/thimod_decimator.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(THIMOD_ROOT)/flow/decimator/constraint.sdc

# Leave adders to ABC
# The kit's full adder ripples at about 0.9 ns a bit at the slow corner, so a 14-bit
# integrator built from it misses the 10 ns clock.
export ADDER_MAP_FILE :=

# Slow and fast corners of the specification
# ss at 1.60 V and -40 C, ff at 1.95 V and 100 C are the kit's nearest views to the
# specification's slow (1.62 V, -40 C) and fast (1.98 V, 105 C) corners.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65

# Margins for repair
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export NUM_CORES = 2
