# mirrorcarry cell library

CELLS := mi_majb_1 mi_incb_1 mi_prio_1 mi_gp_1
CONFIG := signoff/mirrorcarry.toml

VENV := .venv
PYTHON := $(VENV)/bin/python
RUN := $(PYTHON) -m mirrorcarrysizer

GDS := $(CELLS:%=build/gds/%.gds)
SCHEMATICS := $(CELLS:%=build/schematic/%.spice)
LEFS := $(CELLS:%=build/lef/%.lef)
VERILOGS := $(CELLS:%=build/verilog/%.v)

.PHONY: all cells gds schematic lef lef-commit verilog verilog-commit lvs-kit unit test signoff clean

all: cells signoff

# Python environment. It holds the dependencies only, so that every command
# runs the package from this folder, patched copies included.
$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet $$(python3 tools/requirements.py pyproject.toml)
	touch $@

# Views of every cell
cells: gds schematic lef verilog

gds: $(PYTHON)
	$(RUN) gds $(CELLS)

schematic: $(PYTHON)
	$(RUN) schematic $(CELLS)

lef: gds
	$(RUN) lef $(CELLS)

lef-commit: lef
	cp $(LEFS) lef/

# Verilog models from spec/functions.toml and the tt Liberty in lib/
verilog: $(PYTHON)
	$(RUN) verilog $(CELLS)

verilog-commit: verilog
	mkdir -p verilog
	cp $(VERILOGS) verilog/

# LVS with the kit's netgen setup and Magic's own ports
lvs-kit: gds schematic
	$(RUN) lvs-kit $(CELLS)

# Checks
unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run $(CONFIG)

test: cells unit lvs-kit signoff

clean:
	rm -rf build
