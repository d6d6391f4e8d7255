export DESIGN_NAME = bruma_seq
export DESIGN_NICKNAME = bruma_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/bruma_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/bruma_seq.sdc
export BRUMA_SDC = $(SDC_FILE)

# CORNERS
# The kit's slowest Liberty (1.60 V, -40 C) and its fastest (1.95 V, -40 C),
# the nearest to VIN's range of 1.65 to 1.98 V
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# TIMING REPAIR
# Timing is repaired only after the tree is built and the SDC is read again
# with propagated clocks, so the repair sees the real clock latency
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# FINAL REPORT
# Slack at each corner, antennas and logic size, for flow/report.py
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/final_checks.tcl
