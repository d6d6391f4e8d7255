export DESIGN_NAME = bruma_digital
export DESIGN_NICKNAME = bruma_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/bruma_digital.sv $(DESIGN_DIR)/../rtl/bruma_seq.sv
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
# The slot at the right end of the macro's upper row, as tall as the tallest leaf there. The
# core leaves 2.3 um on each side for the ring and holds the cells at about 80%, which the
# router closes with no violation.
export DIE_AREA = 0 0 29.44 70.72
export CORE_AREA = 2.3 2.72 27.14 68.0
export PLACE_DENSITY = 0.75
export IO_CONSTRAINTS = $(DESIGN_DIR)/pins.tcl
export PDN_TCL = $(DESIGN_DIR)/pdn.tcl
# No buffer on the ports: an input buffer on CLK would toggle in power-down, and the outputs
# have their own buffers
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# 24 flip-flops need no 16x buffers, which the tool takes by default
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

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
