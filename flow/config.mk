# GUNSAR engine on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = gunsar_engine
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/gunsar_engine.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Repair at both timing corners, with the libraries nearest 1.62 V at -40 C and 1.98 V at 105 C
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.7

# Build every register that resets high from a reset flip-flop with inverters, because the set
# flip-flops are about 0.6 ns slower from clock to output at the slow corner
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
                        sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 \
                        sky130_fd_sc_hd__dfbbp_1 sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2

# Buffer the ports with buf_4, since the flow's own choice, a delay buffer, takes 0.7 ns of the
# 3 ns that a control has at the slow corner
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

export NUM_CORES = 2

# Pad the tie cell before each legalisation
export PRE_DETAIL_PLACE_TCL   = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL            = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(FLOW_DIR)/tie_padding.tcl

# Clock the control registers from their own buffer beside the clock root
export POST_CTS_TCL = $(FLOW_DIR)/early_clock.tcl
