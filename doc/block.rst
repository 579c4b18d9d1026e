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
and a zero arrival, or in which either edge lacks its path. read_spef says
nothing about nets that the file leaves out, so the script also lists the
drivers that the SPEF leaves unannotated, and the command refuses the report
if any of them drives a net of the path. On the routed block nine drivers
are unannotated (the tie cell's HI, and G of gp0 to gp3 and CO of sum0 to
sum3), none of them on the path and none with a load.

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

The wiring is a small part of the arrival. Each carry net holds 0.3 to
2.7 fF of wire against the 5.63 fF of the next CI pin, so leaving the SPEF
out moves OpenSTA's tt arrivals by about 6% (rise) and 3% (fall), and a
factor of 2 on all the wiring of either side still passes the 10% rows.
The unit test therefore also compares the wiring's share of the arrival on
both sides at tt: OpenSTA with and without the SPEF (``WIRING=none``), and
ngspice with and without the capacitors of the top cell. The two shares must
lie within a factor of 2 of each other. Magic's share is the larger, because
its top-level capacitors also couple the carry nets to the sum nets, which
switch the other way, and to nodes inside the cells.

tests/test_msb_carry.py covers the report and log readers with the real
tt outputs and with each of them garbled, a SPEF cut down to one net, a deck
on a two-buffer chain and on an output that never crosses, the node naming
of the spliced cells, and a copy whose OpenSTA edges are swapped, which
misses by more than 40% on both. It checks that the msb_carry bench names
every cell of ours in the block, since the splice stops on a cell that
signoff's netlist lacks. It also simulates the routed block at tt three
times: with our cells as Magic extracts them inside the block, spliced, and
spliced without the top cell's capacitors. The first two must agree within
2%.

Kit blocks
----------

Two blocks of the same function, built from the kit's cells alone, are
placed and routed beside ours by the same flow, with the same SDC,
utilisation (40%), core margin and seed. Neither configuration has an
ADDITIONAL_* setting or any hook of ours, because the platform hands every
Liberty file it is given to Yosys and ABC, which would then map part of the
adder slice onto mi_majb_1.

The kit twin, block/twin/mi_incprio16.v, is our structural netlist with every
mi\_ cell replaced by its nearest kit cells, function for function:

===========  ==========================================
Our cell     Kit cells in the twin
===========  ==========================================
mi_incb_1    sky130_fd_sc_hd__ha_1
mi_gp_1      sky130_fd_sc_hd__ha_1
mi_majb_1    sky130_fd_sc_hd__maj3_1 and an inv_1
mi_prio_1    sky130_fd_sc_hd__and2b_1 and an or2_1
===========  ==========================================

For GRANT a nor2b_1 would be closer than the and2b_1, with HI one stage from
the output instead of three. The twin's own hooks set every instance but the
taps dont_touch before the floorplan, so that the flow keeps it cell for
cell, and lift the mark around the power grid step as ours do. It compares
the cells on one topology.

The synthesised block is block/mi_incprio16_model.v mapped onto the kit by
the flow's Yosys and ABC, which is what a designer without our cells would
build. The SDC names its period clk_period, which is where the flow looks for
ABC's delay target.

tests/test_census.py fails either kit block if its routed netlist holds an
mi\_ cell, and holds the twin's routed census to its source.
tests/test_block_logic.py holds the twin to the behavioural model with the
same Icarus bench as ours, and a copy of the twin without the inverter after
maj1 must fail it. tests/test_block_figures.py works out each kit block's
design area and utilisation again from its DEF and the kit's LEF.

The table below is written by ``make block-table`` after all three blocks are
routed. It runs the same MSB carry command on each block at tt and ss, reads
a[0] to grant[15] at tt from each block's worst-path report with the block's
SDC (arrival less the 1.6 ns input delay), and takes the design area and the
die area from the flow's final report. The logic cells leave out taps and
fills. The synthesised block is not simulated in ngspice. The table's
ngspice figures come from the command run by hand, with a header that it
writes from the corner, while signoff runs it with signoff's header and
start-up settings. At tt the two give the same arrivals, and at ss they
differ by 0.4% on the rise (6.345 against 6.368 ns in the runs of 115f437). The ratio of our
MSB carry to the twin's, slower edge against slower edge, is the figure on
which the sizing loop will be judged in the block.

.. include:: block_table.rst
