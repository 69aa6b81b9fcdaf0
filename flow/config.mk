FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = subring_fcheck
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/subring_fcheck.sv
export SDC_FILE = $(FLOW_SOURCE)/subring_fcheck.sdc

# slow and fast corners, both timed and repaired
# The kit's nearest views bracket 1.62 to 1.98 V and 0 to 70 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The margin keeps the edge pins on met3 clear of the via stacks under the last met4 strap.
# At 40 % utilisation the router took up to 21 iterations over a few spacing errors.
export CORE_UTILIZATION = 30
export CORE_MARGIN = 5
export PLACE_DENSITY = 0.6
export OR_SEED = 1
