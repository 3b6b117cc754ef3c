DTR_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
DTR_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = dtr_trim
export PLATFORM = sky130hd
export VERILOG_FILES = $(DTR_FLOW_DIR)/../rtl/dtr_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DTR_FLOW_DIR)/dtr_trim.sdc

# The stock period parser reads "-period 250" as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 250000

# CORNERS
# slow is the project's slow corner (ss, -40 C, 1.6 V rail), which times slower than ss at 100 C.
# fast is taken at -40 C, faster than the project's 85 C, so that hold is judged on the safe side.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(DTR_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(DTR_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The core holds at least one met4 and one met5 strap of the stock grid (pitch 27.2 um).
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 65.28
export PLACE_DENSITY = 0.45

# TIMING REPAIR
# The tree moves the port budgets, so the SDC is read again once the tree is built and
# repair runs from flow/post_cts.tcl. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DTR_FLOW_DIR)/post_cts.tcl
export DTR_SDC_FILE = $(DTR_FLOW_DIR)/dtr_trim.sdc
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
