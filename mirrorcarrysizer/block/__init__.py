"""The routed block mi_incprio16: census of its netlist and readback of its DEF."""

from pathlib import Path

# Results folder of `make block`, relative to the project
RESULTS = Path("build/block/results/sky130hd/mi_incprio16/base")
