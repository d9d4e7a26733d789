# cal_fsm on sky130hd

export DESIGN_NAME     = cal_fsm
export DESIGN_NICKNAME = cal_fsm
export PLATFORM        = sky130hd

FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES      = $(abspath $(FLOW_SOURCE)/../rtl/cal_fsm.sv)
export SDC_FILE           = $(FLOW_SOURCE)/cal_fsm.sdc
export SYNTH_HDL_FRONTEND = slang

# Time the slow and fast corners in one session
# The slow view is ss at -40 C because gates in this kit are slower cold at
# low supply; the fast view is ff cold at the top supply. Neither library
# lists exactly 1.62 or 1.98 V, so the nearest outer supplies are taken.
KIT_LIBRARIES := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIBRARIES)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBRARIES)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and repair
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Report slack corner by corner after extraction
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/corner_slack.tcl
