export DESIGN_NAME     = birch_sieve_logic
export DESIGN_NICKNAME = birch_sieve
export PLATFORM        = sky130hd

# SOURCES
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/birch_sieve_logic.sv \
                       $(PROJECT_DIR)/rtl/sequencer.sv \
                       $(PROJECT_DIR)/rtl/select_decoder.sv
export SDC_FILE      = $(FLOW_DIR)constraint.sdc

# The CTS step erases SDC_FILE before its hooks run, so the hook finds the
# constraints under this name instead.
export BIRCH_SIEVE_SDC = $(FLOW_DIR)constraint.sdc

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc
export ABC_AREA           = 1

# The stock rule reads the SDC's period as picoseconds, which would ask ABC for
# a 1 ns clock.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# CORNERS
PDK_ROOT ?= /opt/pdk
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# Left to itself buffer_ports picks the delay cell clkdlybuf4s15_1 for every
# port. A plain buffer is used instead, like the gate drivers outside.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# TIMING REPAIR
# The stock CTS step repairs against port delays taken before the tree. The
# hook sources the SDC again once the tree exists and repairs from there.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# ROUTING
export OR_SEED = 7
