# mi_incprio16 on the sky130hd platform of OpenROAD-flow-scripts
export DESIGN_NAME     = mi_incprio16
export DESIGN_NICKNAME = mi_incprio16
export PLATFORM        = sky130hd

BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LIBRARY   := $(abspath $(BLOCK_DIR)/..)

export VERILOG_FILES = $(BLOCK_DIR)mi_incprio16.v
export SDC_FILE      = $(BLOCK_DIR)constraint.sdc

# our cells: committed LEF and tt Liberty, GDS as now drawn
export ADDITIONAL_LEFS = $(wildcard $(LIBRARY)/lef/mi_*.lef)
export ADDITIONAL_LIBS = $(LIBRARY)/lib/mirrorcarry__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(wildcard $(LIBRARY)/build/gds/mi_*.gds)

# The flow's buffer removal and repair would take our cells out or swap them,
# so every mi_ instance is made dont_touch before the floorplan's remove_buffers.
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)dont_touch.tcl
export PRE_PDN_TCL       = $(BLOCK_DIR)pdn_connect.tcl
export POST_PDN_TCL      = $(BLOCK_DIR)dont_touch.tcl

# The core is sized from the cells at the flow's gcd example's 40%, with a
# 2 um ring between core and die for the I/O pins. The margin has no default
# and must be given with CORE_UTILIZATION.
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2

# The resizer can't buffer a port whose only load is dont_touch, so port
# buffers would land on the two kit inverters' inputs alone. The block keeps
# its ports as written instead.
export DONT_BUFFER_PORTS = 1

# The only seed of the flow, fixed so that two runs route alike
export OR_SEED = 1
