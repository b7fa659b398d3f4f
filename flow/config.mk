# dll_ctrl on the stock sky130hd flow
export DESIGN_NAME = dll_ctrl
export DESIGN_NICKNAME = dll_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(DLL_BUILD_DIR)/dll_ctrl.v
export SDC_FILE = $(DLL_FLOW_DIR)/dll_ctrl.sdc

# Repair at both ends, not only the stock typical library
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.55

# Pins stay off the right edge. A met4 supply stripe runs along it, and pins on
# met3 there ran into its via pads at the rails, which detailed routing could
# not clear.
export PLACE_PINS_ARGS = -exclude right:*

# The kit's full adders take about 1 ns each at the slow corner, so adders are
# left to ABC
export ADDER_MAP_FILE :=

# Repair margins
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
