FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = dwa
export DESIGN_NICKNAME = dwa
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/dwa.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Map the popcount to gates. The kit's full adder alone took 1.15 ns of the
# c to sel path at the slow corner.
export ADDER_MAP_FILE :=

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 10 10 50 50
export PLACE_DENSITY = 0.40

# Name the port buffer. buffer_ports otherwise puts the delay cell
# clkdlybuf4s15_1 on every port.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
