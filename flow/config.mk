export SICTOCK_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export SICTOCK_ROOT := $(abspath $(SICTOCK_FLOW)/..)

export DESIGN_NAME = sictock_seq
export DESIGN_NICKNAME = sictock_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SICTOCK_ROOT)/rtl/sictock_seq.sv
export SDC_FILE = $(SICTOCK_FLOW)/constraint.sdc

# LIBERTY CORNERS
# The flow repairs setup at the slow corner and hold at the fast one.
SICTOCK_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SICTOCK_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SICTOCK_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# A few cells only, so the die is set by the power grid, which needs one met4 and one met5
# stripe inside the core.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.16 43.52
export PLACE_DENSITY = 0.4

# conb_1 beside some cells breaks npc.2
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
