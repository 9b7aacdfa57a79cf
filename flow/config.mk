PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = piert_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT)/rtl/piert_clock_gate.sv $(PROJECT)/rtl/piert_sar.sv \
                       $(PROJECT)/rtl/piert_selftest.sv $(PROJECT)/rtl/piert_logic.sv
export SDC_FILE = $(PROJECT)/flow/piert_logic.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# SLOW AND FAST CORNERS
# The kit's hd Liberty goes no higher than 1.95 V, against the 1.98 V supply.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
