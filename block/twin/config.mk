# Kit twin of mi_incprio16 on the sky130hd platform, from kit cells alone
export DESIGN_NAME     = mi_incprio16
export DESIGN_NICKNAME = mi_incprio16
export PLATFORM        = sky130hd

TWIN_DIR  := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
BLOCK_DIR := $(abspath $(TWIN_DIR)/..)/

export VERILOG_FILES = $(TWIN_DIR)mi_incprio16.v
export SDC_FILE      = $(BLOCK_DIR)constraint.sdc

# No ADDITIONAL_LEFS, LIBS or GDS, so that the flow knows the kit's cells alone

# Every instance is made dont_touch before the floorplan's remove_buffers, so
# that the flow keeps the twin as written, cell for cell.
export PRE_FLOORPLAN_TCL = $(TWIN_DIR)dont_touch.tcl
export PRE_PDN_TCL       = $(TWIN_DIR)pdn_connect.tcl
export POST_PDN_TCL      = $(TWIN_DIR)dont_touch.tcl

# as for our block
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2
export DONT_BUFFER_PORTS = 1
export OR_SEED = 1
