# OpenROAD-flow-scripts design configuration of aurel_ctrl, run by scripts/ctrl_flow.py
export DESIGN_NAME = aurel_ctrl
export DESIGN_NICKNAME = aurel_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(AUREL_ROOT)/rtl/aurel_ctrl.sv
export SDC_FILE = $(AUREL_ROOT)/flow/aurel_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# timing and repair at both library corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# About 40 cells. The core is sized so that one met4 and one met5 strap of the
# platform's grid cross it.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.5
