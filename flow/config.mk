export DESIGN_NAME = antova_logic_top
export DESIGN_NICKNAME = antova_logic_top
export PLATFORM = sky130hd

export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv \
                       $(PROJECT_ROOT)/rtl/decimator.sv \
                       $(PROJECT_ROOT)/rtl/antova_logic.sv \
                       $(PROJECT_ROOT)/flow/antova_logic_top.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# the stock Verilog reader takes no functions with a return statement
export SYNTH_HDL_FRONTEND = slang

# The fast view stops at 1.95 V, 30 mV short of the top supply, and the hold margin covers the gap.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

# utilization alone leaves no room for the met4 straps
export DIE_AREA = 0 0 150 150
export CORE_AREA = 10 10 140 140
export PLACE_DENSITY = 0.5
