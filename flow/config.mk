# VCO ADC logic on sky130hd

LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = vco_adc_logic
export DESIGN_NICKNAME = vco_adc_logic
export PLATFORM = sky130hd

# Every RTL file, so that new modules come in by themselves
export VERILOG_FILES = $(sort $(wildcard $(LOGIC_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang

# Map the corrector's multiplier as a Booth multiplier with the default adders
# The stock Kogge-Stone adders cost ABC 7 minutes on the multiplier and add a
# seventh of the cell area, while the 50 ns clock leaves ample slack.
export SYNTH_OPERATIONS_ARGS = -booth
export SDC_FILE = $(LOGIC_ROOT)/flow/constraint.sdc
export LOGIC_SDC = $(SDC_FILE)

# Repair at both library corners
# The hold margin is 0.2 ns, because routing took 0.02 to 0.04 ns of the fast
# corner's hold slack in the runs of this design.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1

# Repair after the tree with the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_ROOT)/flow/post_cts.tcl

# Pad the tie cell before each legalization
export PRE_DETAIL_PLACE_TCL = $(LOGIC_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(LOGIC_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(LOGIC_ROOT)/flow/padding.tcl

# Report each corner's worst slack after the final extraction
export POST_FINAL_REPORT_TCL = $(LOGIC_ROOT)/flow/corner_slack.tcl

# Size the core from the cell area, so that added logic finds room
# The corrector's multiplier is dense wiring, so its cells are spread thin.
# At 40% and the stock density the detailed router started from about 1,700
# violations and took 12 CPU-minutes, against 1,300 and 7.5 at 25% and 0.35.
export CORE_UTILIZATION = 25
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.35
