# mirrorcarry cell library

CELLS := mi_majb_1 mi_incb_1 mi_prio_1 mi_gp_1
KIT_CELLS := sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__ha_1 sky130_fd_sc_hd__a21oi_1
CONFIG := signoff/mirrorcarry.toml

VENV := .venv
PYTHON := $(VENV)/bin/python
PYTHON_READY := $(VENV)/installed
RUN := $(PYTHON) -m mirrorcarrysizer

GDS := $(CELLS:%=build/gds/%.gds)
SCHEMATICS := $(CELLS:%=build/schematic/%.spice)
LEFS := $(CELLS:%=build/lef/%.lef)
VERILOGS := $(CELLS:%=build/verilog/%.v)

.PHONY: all cells gds schematic lef lef-commit extract lib lib-commit verilog verilog-commit size publish accept input-order compare lvs-kit block block-twin block-synth readback msb-carry block-table unit test signoff clean

all: cells block signoff

# Python environment. It holds the dependencies only, so that every command
# runs the package from this folder, patched copies included. The stamp is a
# file of its own because bin/python is a link to the system's interpreter,
# and touching the link would touch that.
$(PYTHON_READY): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet $$(python3 tools/requirements.py pyproject.toml)
	touch $@

# Views of every cell
cells: gds schematic lef lib verilog

gds: $(PYTHON_READY)
	$(RUN) gds $(CELLS)

schematic: $(PYTHON_READY)
	$(RUN) schematic $(CELLS)

lef: gds
	$(RUN) lef $(CELLS)

lef-commit: lef
	cp $(LEFS) lef/

# Netlists with wiring capacitance, the ones that signoff simulates
extract: gds schematic
	signoff extract $(CONFIG) $(CELLS) --out build/extract

# Liberty at tt and ss from our own ngspice runs; `make lib-commit` copies them to lib/
lib: extract
	$(RUN) characterise $(CELLS) --corner tt --corner ss

lib-commit: lib
	mkdir -p lib
	cp build/lib/*.lib lib/

# Verilog models from spec/functions.toml and the tt Liberty in lib/
verilog: $(PYTHON_READY)
	$(RUN) verilog $(CELLS)

verilog-commit: verilog
	mkdir -p verilog
	cp $(VERILOGS) verilog/

# The sizing loop on one cell, for example `make size CELL=mi_majb_1`. It writes
# cells/CELL/sizing.csv only; `make publish CELL=...` then writes the widths it
# kept into cells/CELL/sizing.toml and the .sch. No other target runs either.
size: $(PYTHON_READY)
	$(RUN) size $(CELL)

publish: $(PYTHON_READY)
	$(RUN) publish $(CELL)

# Acceptance: each central cell's balance, tuned, at its starting widths and in its kit cell, at tt
# and ss, with both of ours drawn in build/accept/tt_ss. It prints every miss and fails on any;
# signoff's balance bench runs the same measurement.
accept: $(PYTHON_READY)
	$(RUN) accept

# Each arc of mi_incb_1 with its side state made by each input's own edge 3 ns
# before the pin moves, at tt and ss, against the Liberty in lib/
input-order: $(PYTHON_READY)
	$(RUN) input-order mi_incb_1

# The central cells beside their nearest kit cells, from the Liberty in lib/ and the kit's,
# with the kit cells' leakage simulated as ours on their extracted netlists
compare: $(PYTHON_READY)
	signoff extract $(CONFIG) $(KIT_CELLS) -j 1 --out build/extract-kit
	$(RUN) compare

# LVS with the kit's netgen setup and Magic's own ports
lvs-kit: gds schematic
	$(RUN) lvs-kit $(CELLS)

# The routed block, placed and routed by OpenROAD-flow-scripts in build/block/,
# and two blocks of kit cells alone beside it, routed alike: the kit twin of
# block/mi_incprio16.v in build/block_twin/, and block/mi_incprio16_model.v as
# Yosys maps it onto the kit in build/block_synth/. The kit blocks read none of
# our views.
FLOW_HOME ?= /opt/orfs/flow
KIT_LIBERTY := $(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# The flow runs from the start each time, because it does not track our views.
# Arguments: work folder, flow config, top module, Liberty for the worst path.
define route
	rm -rf $(1)
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/$(2) WORK_HOME=$(1)
	WORST_PATH_RESULTS=$(1)/results/sky130hd/$(3)/base WORST_PATH_DESIGN=$(3) WORST_PATH_LIBS="$(4)" \
	  sta -exit block/worst_path.tcl > $(1)/worst_path.rpt
endef

block: gds
	$(call route,$(CURDIR)/build/block,block/config.mk,mi_incprio16,$(KIT_LIBERTY) lib/mirrorcarry__tt_025C_1v80.lib)

block-twin:
	$(call route,$(CURDIR)/build/block_twin,block/twin/config.mk,mi_incprio16,$(KIT_LIBERTY))

block-synth:
	$(call route,$(CURDIR)/build/block_synth,block/synth/config.mk,mi_incprio16_model,$(KIT_LIBERTY))

# The routed DEF read back into KLayout through block/sky130hd_def.map. It does
# not depend on the block, so that a patched copy checks the DEF already routed.
readback: $(PYTHON_READY)
	$(RUN) readback

# inc to cout of the routed block by OpenSTA and by ngspice, as signoff's
# msb_carry bench runs it, with our cells from make extract
msb-carry: $(PYTHON_READY)
	$(RUN) msb-carry --corner tt
	$(RUN) msb-carry --corner ss

# Our block beside the two kit blocks in doc/block_table.rst, after all three are routed
block-table: $(PYTHON_READY)
	$(RUN) block-table

# Checks
unit: $(PYTHON_READY)
	$(PYTHON) -m pytest -q tests

signoff: cells block
	signoff run $(CONFIG)

test: cells block block-twin block-synth unit readback lvs-kit accept input-order signoff

clean:
	rm -rf build
