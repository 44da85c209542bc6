# VELDO controller on the stock OpenROAD flow, sky130hd
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = veldo_ctrl
export DESIGN_NICKNAME = veldo_ctrl
export PLATFORM = sky130hd

# sources: the kit's clock-gating cell stands in for the RTL clock gate
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/veldo_ctrl.sv $(FLOW_DIR)/veldo_clock_gate_sky130.v
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export PRE_SYNTH_TCL = $(FLOW_DIR)/keep_clock_gates.tcl
export POST_FLOORPLAN_TCL = $(FLOW_DIR)/release_clock_gates.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/size_clock_gates.tcl
# In one run each, the area script left 14.6 ns of setup slack where the speed script left 5.2 ns,
# with a third less power in the logic. The period is given here because the SDC sets it through a
# variable.
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 250000

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Clock tree of small buffers. The ungated loop clock reaches only the three clock gates and a few
# registers, and the stock list's clkbuf_16 cells there drew about 5 uW at 4 MHz.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# per-corner slack in the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
