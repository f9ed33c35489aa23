# hzw_seq in ORFS's stock flow on sky130hd
HZW_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HZW_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hzw_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(HZW_FLOW)/../../rtl/hzw_seq.sv)
export SDC_FILE = $(HZW_FLOW)/constraint.sdc

# floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.5

# The flow repairs timing at both ends of the kit, the same Liberty that flow/run.sh times
# against. The fast file is 1.95 V, a little below the 1.98 V of the ff_hot corner.
# The hold margin covers the 5% derate, which the flow itself does not apply.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HZW_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HZW_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
