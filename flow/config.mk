export DESIGN_NAME = lomrin_ctrl
export DESIGN_NICKNAME = lomrin_ctrl
export PLATFORM = sky130hd

LOMRIN_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(LOMRIN_FLOW)/../rtl/lomrin_ctrl.sv
export SDC_FILE = $(LOMRIN_FLOW)/lomrin_ctrl.sdc

# slow and fast kit Liberty that enclose 1.62 to 1.98 V and 0 to 70 C
LOMRIN_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LOMRIN_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LOMRIN_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# The kit's ss model of the 0.42/0.5 um hvt pmos in dlygate4sd3_1 leaks
# 316 nA at 70 C when off, five decades above every other size in the
# library, and 19 such hold buffers took the power-down current over its
# limit. Hold repair uses the other delay cells instead.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.6

export OR_SEED = 1
