# mi_incprio16's behavioural model mapped onto the kit by the flow's Yosys
export DESIGN_NAME     = mi_incprio16_model
export DESIGN_NICKNAME = mi_incprio16_model
export PLATFORM        = sky130hd

SYNTH_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
BLOCK_DIR := $(abspath $(SYNTH_DIR)/..)/

export VERILOG_FILES = $(BLOCK_DIR)mi_incprio16_model.v
export SDC_FILE      = $(BLOCK_DIR)constraint.sdc

# No ADDITIONAL_LEFS, LIBS or GDS, so that Yosys and ABC see the kit alone,
# and no hooks, so that the flow may buffer, resize and remove as it likes.

# ABC's delay target is the SDC's clk_period, which the flow reads from the file.

# as for our block
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2
export DONT_BUFFER_PORTS = 1
export OR_SEED = 1
