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

# The block holds about fifty cells, so the core is set by utilisation and kept
# square; 40% leaves the router room around the li1 pins.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# The resizer can't buffer a port whose only load is dont_touch, so port
# buffers would land on the two kit inverters' inputs alone. The block keeps
# its ports as written instead.
export DONT_BUFFER_PORTS = 1

# The only seed of the flow, fixed so that two runs route alike
export OR_SEED = 1
