The routed block
================

The block mi_incprio16 and the way it is placed and routed are described in
the README. This page covers how its timing is checked against the
transistors, and how it compares with the same function built from the kit's
cells alone.

MSB carry
---------

The MSB carry is the arrival at cout after a change on inc with every a bit
held at 1, so that the carry ripples through the CI to CO arc of all sixteen
mi_incb_1. It is the block's longest chain of our own cells, and it is the
path on which the Liberty's timing model is held against ngspice.
``mirrorcarrysizer msb-carry --corner tt`` (or ``ss``) measures it both ways
on the routed block in build/block/, and signoff runs the same command at
both corners through its msb_carry bench.

OpenSTA reads 6_final.v, our Liberty of the corner, the kit's
sky130_fd_sc_hd Liberty of the same corner and 6_final.spef, and runs
block/msb_carry.tcl. The script does not read the block's SDC, because the
SDC's driving cell and input delay on inc would replace the bare ramp that
ngspice applies. It sets every a bit to 1 by case analysis, puts the
reference slew (53.1 ps, 20% to 80%) on inc and the reference load (8.87 fF)
on cout, and reports the rise and the fall path from inc to cout. The
command refuses a report in which inc does not start at the reference slew
and a zero arrival, or in which either edge lacks its path.

ngspice simulates Magic's extraction of 6_final.gds, with the kit's cells
and the wiring capacitance of the block. Our four cells are put in from
signoff's own extraction of them ($SIGNOFF_NETLIST, or build/extracted/ when
the command is run by hand), so that the chain is made of the cells that
signoff checks. Magic lists each internal node of a cell that the block's
wiring couples to as an extra port of the cell. Both netlists come from
Magic on the same layout and list the transistors in the same order, so
that order gives each of those nodes its name in signoff's netlist, and the
command stops if any transistor differs in model or size. The deck holds
every a bit at vdd and every other input at 0, leaves the other outputs
open, loads cout with the reference load, and drives inc with a straight
ramp of the reference slew, up at 1 ns and down at 13 ns. It measures from
the 50% point of inc to the 50% point of cout for each edge, with KLU and a
10 ps step, in one thread in a run folder of its own.

The command prints both arrivals of both edges and rise_error_pct and
fall_error_pct, each \|OpenSTA - ngspice\| / ngspice. Any step that can't
give a figure stops it with an error: a missing netlist, SPEF or GDS, an
OpenSTA report without the expected path, an ngspice error, or a measure
that finds no crossing. OpenROAD extracts the SPEF with one set of rules,
so the ss comparison uses the same SPEF as tt.

tests/test_msb_carry.py covers the report and log readers with the real
tt outputs and with each of them garbled, a deck on a two-buffer chain and
on an output that never crosses, the node naming of the spliced cells, and a
copy whose OpenSTA edges are swapped, which misses by more than 40% on both.
It also simulates the routed block at tt twice, once with our cells as
Magic extracts them inside the block and once spliced, and the two must
agree within 2%.
