"""The routed block mi_incprio16 and its two kit blocks: census of their netlists and readback of its DEF."""

from pathlib import Path

# Results folder of `make block`, relative to the project
RESULTS = Path("build/block/results/sky130hd/mi_incprio16/base")

# Results folders of `make block-twin` and `make block-synth`
TWIN_RESULTS = Path("build/block_twin/results/sky130hd/mi_incprio16/base")
SYNTH_RESULTS = Path("build/block_synth/results/sky130hd/mi_incprio16_model/base")
