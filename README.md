# mirrorcarrysizer

mirrorcarrysizer draws carry-chain, incrementer and priority standard cells for
SKY130 and sizes their transistors itself. Each cell is a klayout.db PCell whose
parameters are device widths. The cells sit in the 2.72 um rows of
sky130_fd_sc_hd and abut its cells, with pins on li1, the rails on met1 and the
wells exported as VPB and VNB for the kit's tap cells.

The four central cells are drawn, with Liberty at tt and ss from our own
ngspice runs and Verilog models whose delays come from it. doc/library.rst is
the library guide.

| cell | function | sites | nearest kit cell |
| --- | --- | --- | --- |
| mi_majb_1 | Y = !(A&B \| B&C \| A&C), ten-transistor mirror carry gate | 7 | sky130_fd_sc_hd__maj3_1 (8 sites) |
| mi_incb_1 | CO = A & CI, S = A ^ CI | 11 | sky130_fd_sc_hd__ha_1 (10 sites) |
| mi_prio_1 | GRANT = REQ & !HI, HI_OUT = HI \| REQ | 7 | sky130_fd_sc_hd__a21oi_1 (4 sites) |
| mi_gp_1 | G = A & B, P = A ^ B | 10 | sky130_fd_sc_hd__ha_1 (10 sites) |

mi_incb_1 and mi_gp_1 compute the same two functions for different pin
timing. mi_incb_1 is a ripple bit in which CI comes last. It makes A's and
CI's complements inside and forms S in one complex gate with CI and its
complement on the devices next to S, and CO in a NOR of the two complements,
so CI reaches either output through two stages. mi_gp_1 is the half adder of
sky130_fd_sc_hd__ha_1 (a NAND shared by the G inverter and an OAI21 whose
inverter gives P), drawn anew and with A and B taking turns at the output end
of the two series stacks, where ha_1 puts B there in both.

Everything else that the specification asks for, and every figure not met yet,
is listed in signoff/pending with its reason.

## Set-up

The build needs GNU make, Python 3.11 or newer, the sky130A kit under
`$PDK_ROOT`, and these tools on PATH: magic, netgen, xschem, ngspice, klayout,
iverilog (for the unit tests) and `signoff`. `signoff` is the project's
sign-off command, installed on the machine and configured by
signoff/mirrorcarry.toml. Only a run whose last line is SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failing item is a row of signoff/pending.

On a fresh machine, two commands:

    make          # draws every cell, writes its views and runs signoff
    make test     # the same, then the unit tests, make lvs-kit and signoff

Both make a Python environment in .venv with the dependencies of
pyproject.toml (klayout from PyPI and pytest). The package itself always runs
from this folder.

## Flow

| target | writes |
| --- | --- |
| make gds | build/gds/CELL.gds, drawn by the PCell at the widths of cells/CELL/sizing.toml |
| make schematic | build/schematic/CELL.spice, netlisted from cells/CELL/CELL.sch by xschem with the kit's xschemrc |
| make lef | build/lef/CELL.lef from the GDS; `make lef-commit` copies them to lef/ |
| make extract | build/extracted/CELL.spice, the netlists with wiring capacitance that `signoff extract` writes and signoff simulates |
| make lib | build/lib/mirrorcarry__tt_025C_1v80.lib and mirrorcarry__ss_100C_1v60.lib from our own ngspice runs on those netlists; `make lib-commit` copies them to lib/ |
| make verilog | build/verilog/CELL.v from the function table spec/functions.toml and the tt Liberty in lib/; `make verilog-commit` copies them to verilog/ |
| make cells | all of these |
| make size CELL=... | cells/CELL/sizing.csv, the log of the sizing loop run on one cell from its starting widths, with run folders in build/sizing/CELL/ |
| make publish CELL=... | cells/CELL/sizing.toml and the W of cells/CELL/CELL.sch, from the last row of the log; no other target runs it |
| make compare | doc/kit_comparison.rst, the central cells beside their nearest kit cells at tt and ss, from lib/ and the kit's Liberty, with the kit cells' leakage simulated as ours on their netlists from `signoff extract` (build/extract-kit, build/extracted, build/compare/leakage/CELL/CORNER) |
| make lvs-kit | build/lvs/CELL/, Magic extraction with magic/extract.tcl and netgen with the kit's sky130A_setup.tcl |
| make block | build/block/, the block mi_incprio16 placed and routed by OpenROAD-flow-scripts on sky130hd from lef/, the tt Liberty of lib/ and build/gds/, and its worst path in build/block/worst_path.rpt |
| make block-twin, make block-synth | build/block_twin/ and build/block_synth/, the kit twin and the synthesised block routed by the same flow, each with its worst path in worst_path.rpt |
| make msb-carry | build/msb_carry/mi_incprio16_CORNER/, the MSB carry of the routed block by OpenSTA and by ngspice at tt and ss, as signoff's msb_carry bench runs it |
| make block-table | doc/block_table.rst, our block beside the two kit blocks, from build/block*/ and runs in build/block_table/ |
| make readback | no file. It reads the routed DEF of build/block/ back into KLayout through block/sky130hd_def.map and checks the die outline, the pins and the placed instances |
| make signoff | build/signoff/mirrorcarry/, the sign-off report |

`make lvs-kit` stands in for two points of our LVS setup that signoff's lvs
does not serve. signoff takes a top-level text label as a port, and it runs
netgen with a setup of its own. Our check extracts with `ext2spice lvs`, makes
ports only from pin shapes, and gives netgen explicit file-and-cell pairs with
the kit's setup file.

`make readback` reads build/block/results/sky130hd/mi_incprio16/base/6_final.def
with the platform's tech and merged LEF and lef/mi_*.lef. It passes when one
polygon covers the whole die and lies on 235/4, when every pin of the DEF and
every pin of each placed macro lies on datatype 16 of its own layer and on no
via layer, when every placed instance is in the layout, and when the reader
prints nothing. The body pins VPB and VNB go to the kit's well pin layers
64/16 and 122/16. The klayout module writes its warnings straight to the
process's stdout, so the reading runs in a child process and every line it
prints fails the check. The LEF pins are checked once in the cell of each
macro, since every instance places that same cell.

The Verilog models list the ports in the schematic's order and, like the kit's
own models, have the supply ports only where USE_POWER_PINS is defined, so
that a block's netlist can instantiate the cells without them. signoff's logic
check simulates each extracted cell against its model at tt and ss.

Each model has a specify block in the kit's style, with one state-dependent
path for every side state in which an input moves an output. The sense comes
from the function table, and the delays are the cell_rise and cell_fall
entries of the matching timing group in lib/mirrorcarry__tt_025C_1v80.lib at
the reference point of spec/characterise.toml, copied digit for digit. For
mi_incb_1 the XOR output gives two paths from A:

    if (!CI) (A +=> S) = (rise, fall);
    if (CI) (A -=> S) = (rise, fall);

The generator refuses a cell, and leaves no file, when the Liberty or the
cell is missing, when an arc of the function has no timing group or a timing
group has a sense that no side state gives, or when the reference point is
not on the table grid. It reads the committed Liberty, not the rebuilt one,
so a rebuild on another machine that moves a delay within the rebuilt check's
tolerance leaves the models unchanged.

## Sizing

The sizing loop draws a candidate with the PCell, extracts it with
magic/extract.tcl keeping every wiring capacitance, and measures every arc at
tt and ss in one ngspice session. It then moves the width groups of
spec/sizing.toml by a pattern search on the widths the PCells draw, judged by
a weighted sum of delay, rise-fall balance, energy, leakage and area. The
balance B is the largest \|rise - fall\| of one arc in one side state at the
reference slew (0.0531 ns) with the reference load (8.87 fF) on every output.
doc/sizing.rst describes the spec, the figures and the search.

mi_majb_1 has been tuned. The loop shrank all five nfets from 0.65 to 0.42 um,
the smallest width we draw, and kept the pfets at 1.00 um. The figures below
are rows 0 and 11 of cells/mi_majb_1/sizing.csv, from the run at 504031e.

| figure | start, tt | tuned, tt | start, ss | tuned, ss |
| --- | --- | --- | --- | --- |
| B (ps), worst arc B to Y with A = 0, C = 1 | 161.74 | 100.86 | 220.37 | 101.69 |
| mean delay D (ps) | 169.28 | 183.18 | 249.43 | 283.50 |
| switching energy (fJ a pin edge) | 7.749 | 6.688 | 6.372 | 5.437 |
| leakage at a gmin of 1e-18 S (pW) | 2.213 | 2.109 | 8.129 | 4.269 |
| area | 7 sites, 8.7584 um2 | 7 sites, 8.7584 um2 | | |

The fall slows down as the nfets shrink (A to Y 101 to 145 ps at tt) and the
rise speeds up a little (253 to 236 ps), because Y carries less drain
capacitance. The mean delay rises by 8% at tt and 14% at ss. Once every nfet
sits at 0.42 um, only a stronger pull-up could balance further, and the pfets
are at the one-finger limit of 1.00 um, so fingers and the svt switch of
stage 4c are the next levers. The log's leakage is taken at a gmin of
1e-18 S, and the Liberty's with ngspice's default, which is why the two
differ (doc/sizing.rst).

The loop took 11 iterations and 70 candidates, 7 min 28 s on two cores
(`taskset -c 0,1`, `-j 2`) and 2 min 45 s on all eight cores of this machine
(`-j 8`), with logs equal but for the wall-time column. A candidate costs
about 10 s, most of it in loading the combined models once.

The other three central cells are at their starting widths until stage 4b.

## Block

The block mi_incprio16 shows the central cells placed and routed on the
kit's platform. block/mi_incprio16.v instantiates them by name: a 16-bit
incrementer rippling through mi_incb_1 feeds a 16-request chain of mi_prio_1
in which bit 0 wins, and a 4-bit mirror-carry adder slice takes its carries
from mi_majb_1, its propagates from mi_gp_1 and its sums from mi_incb_1. The
kit's inv_1 gives the slice's odd bits their inverted operands, and its buf_2
drives ci, which has two loads. block/mi_incprio16_model.v is a behavioural
model of the same function, and tests/test_block_logic.py holds the netlist
to it in Icarus Verilog, over all 512 vectors of the slice and 26 fixed words
of the incrementer at both values of inc.

| port | direction | meaning |
| --- | --- | --- |
| a[15:0], inc | in | word to be incremented, carry into bit 0 |
| grant[15:0] | out | one-hot grant to the lowest set bit of a + inc |
| any, cout | out | some bit of a + inc is set, carry out of bit 15 |
| x[3:0], y[3:0], ci | in | operands of the adder slice |
| s[3:0], co | out | sum and carry of the adder slice |

`make block` runs $FLOW_HOME/Makefile with block/config.mk, whose settings
that differ from the platform's are commented there. The SDC,
block/constraint.sdc, times every path against a virtual clock of 8 ns with a
fifth of the period at each end. block/dont_touch.tcl marks every mi_
instance dont_touch before the floorplan, so that remove_buffers and the
repair steps keep our cells. OpenROAD's global_connect skips a dont_touch
instance, which would leave the rails of our cells open, so
block/pdn_connect.tcl lifts the mark for the power grid step and
dont_touch.tcl sets it again after it.

signoff's routed check reads the final ODB and GDS: every row cell is used as
now drawn, Magic's and KLayout's DRC find nothing, and LVS matches 608
devices. tests/test_census.py counts each mi_ cell of the routed netlist
against block/mi_incprio16.v. `make readback` then reads the routed DEF back
into KLayout, as described under Flow.

The first route of the block failed in pin access (DRT-0085) on every
mi_majb_1. Its B strap on met1 ran at 1.53 um across the Y column, and the
band left for vias on Y and C, which stand one met1 pitch apart, was too short
to stagger them. The strap now runs one met1 space above the X run, below the
poly pads, and C's li1 reaches up to the 1.53 um track.

Figures of the block, from `make block` in the CI run on a clean clone of
8db78e7 (two cores):

| figure | value |
| --- | --- |
| instances | 20 mi_incb_1, 16 mi_prio_1, 4 mi_majb_1, 4 mi_gp_1, 4 inv_1, 1 buf_2, 1 conb_1 (tie-low for the chain's bit 0), 15 tapvpwrvgnd_1, and 131 fill cells |
| die, core | 40.2 um by 40.2 um, core 35.88 um by 35.36 um (1268.7 um2) |
| utilisation | 543 um2 of standard cells, 43% of the core |
| worst path at tt | a[0] to grant[15], 4.30 ns from input port to output port, slack 0.50 ns at 8 ns. The carry ripples through the CO of inc0 to inc14 (0.22 to 0.28 ns each), then come the S of inc15 (0.22 ns) and the GRANT of prio15 (0.30 ns) |
| make block time | 1 min 6 s with `taskset -c 0,1`, GDS of the cells included, run again in the same clone after CI |

The worst path is the one that OpenSTA reports in build/block/worst_path.rpt,
which block/worst_path.tcl writes at the end of `make block` from the routed
netlist, the SPEF that OpenROAD extracts, our tt Liberty for our cells and the
kit's for the others. OpenROAD's final report gives the same path and slack.
tests/test_block_figures.py looks up every stage of that path in our Liberty
tables at its reported slew and load. In the timed run of the table the 17
stages agreed within 0.33%, and the test allows 3%. It also adds up the LEF
areas of the placed cells, taps included and fill left out, which gives the
flow's design area, and divides by the rows' area for the utilisation. The
flow's own antenna checks after global and detailed routing found no
violation in that run. signoff notes that it checks neither the block's
timing nor its antennas nor its density.

The MSB carry, inc to cout with every a bit at 1, holds OpenSTA's timing of
the routed block against ngspice at tt and ss. `make msb-carry` runs it by
hand, and signoff runs the same command as its msb_carry bench, which feeds
the rows msb_carry_rise and msb_carry_fall. doc/block.rst describes the
method. OpenROAD extracts the SPEF with one set of rules, so the ss
comparison uses the same SPEF as tt. In signoff's run within the CI run of
115f437:

| corner | OpenSTA rise / fall (ns) | ngspice rise / fall (ns) | error rise / fall |
| --- | --- | --- | --- |
| tt | 4.040 / 2.228 | 4.095 / 2.216 | 1.35% / 0.55% |
| ss | 6.309 / 3.355 | 6.368 / 3.394 | 0.93% / 1.17% |

The MSB carry runs through mi_incb_1 alone, so tuning mi_majb_1 leaves it
where it was. `make msb-carry` by hand, with our own header, gave the same
figures to the last digit on the block routed at 4f7b2fa and on the block
routed with the tuned cell: 4.040 / 2.228 ns by OpenSTA
and 4.095 / 2.216 ns by ngspice at tt, 6.309 / 3.355 and 6.345 / 3.387 ns
at ss. The tuning shows in the adder slice, whose carry runs from ci
through the C pins of the four mi_majb_1 to co. build/block/worst_path.rpt
gives its slower edge at tt by OpenSTA:

| mi_majb_1 | ci to co (ns) | maj0 to maj3, C to Y (ns) |
| --- | --- | --- |
| start, block routed at 4f7b2fa | 0.998 | 0.256 rise, 0.179 fall, 0.262 rise, 0.167 fall |
| tuned, block routed with the sizing run at 504031e | 1.063 | 0.235 rise, 0.226 fall, 0.257 rise, 0.212 fall |

The stages come closer to one another, and the carry gets 7% slower, as the
loop's mean delay D rose by 8% at tt. The objective weighs D and B alike.

The wiring is a small part of these arrivals, so the unit tests also hold
the wiring's share of the arrival at tt on both sides within a factor of 2.
The rise passes and the fall misses (0.066 ns by OpenSTA against 0.134 ns
by ngspice), and the miss is listed on signoff/pending.

The block is also set beside two blocks of kit cells alone, routed by the
same flow with the same SDC, utilisation and seed: the kit twin, our
netlist with each of our cells replaced by its nearest kit cells, and the
behavioural model synthesised onto the kit. doc/block_table.rst, written by
`make block-table` at 115f437, gives the full table at tt and ss. At tt:

| block | MSB carry rise / fall, OpenSTA (ns) | a[0] to grant[15] (ns) | design area (um2) | logic cells | die (um2) |
| --- | --- | --- | --- | --- | --- |
| ours | 4.040 / 2.228 | 4.298 | 543.0 | 50 | 1616.0 |
| kit twin | 2.245 / 2.868 | 3.976 | 618.1 | 70 | 1824.1 |
| synthesised | 2.240 / 2.862 | 3.398 | 480.5 | 46 | 1445.5 |

Our MSB carry is slower than the twin's: its slower edge is 1.41 times the
twin's at tt by OpenSTA and 1.34 times by ngspice, 1.03 and 1.25 times at
ss. This ratio is what the sizing loop will be judged on in the block. Our
CI to CO rise takes about 0.25 ns a bit against 0.14 ns for the fall,
because CO is a NOR whose two pull-ups stand in series. The synthesised
block maps the incrementer onto the same ha_1 ripple as the twin, and its
priority chain onto wider kit gates, so it has the shortest a[0] to
grant[15] path and the smallest area of the three. On the kit cells, OpenSTA with the kit's
Liberty and ngspice with the combined models part by more than 10%: 12% on
the twin's rise at tt and 21% on its fall at ss.

## Times

Measured on two cores (`taskset -c 0,1`) in fresh clones with an empty HOME:

| command | commit | time | result |
| --- | --- | --- | --- |
| .ci/run (make test, with .venv made anew) | eacc969 | 20 min 28 s | 568 tests passed and 2 listed misses, readback passes, all four cells match in make lvs-kit, SIGNOFF OPEN with msb_carry_rise and msb_carry_fall passing at tt and ss (1.347% and 1.168% at worst) |
| make block | 8db78e7 | 1 min 6 s | routed with no DRC violation left by the router, worst slack 0.50 ns |
| make block-twin | 115f437 | 1 min 25 s | routed with no DRC violation left by the router |
| make block-synth | 115f437 | 1 min 49 s | routed with no DRC violation left by the router |
| make msb-carry (tt, then ss) | 115f437 | 2 min 34 s | errors 1.35% / 0.55% at tt and 0.56% / 0.95% at ss; each corner is about 13 s of Magic extraction, 2 s of OpenSTA and 60 s of ngspice |
| mirrorcarrysizer characterise (the four cells at tt and ss, after make extract) | 950d0d7 | 2 min 24 s | both Liberty files byte-equal to lib/ |
| mirrorcarrysizer size mi_majb_1 -j 2 | 504031e | 7 min 28 s | 11 iterations, 70 candidates, B from 220.37 to 101.69 ps; 2 min 45 s with -j 8 on all eight cores |
| make compare | 1aece08 | 39 s | doc/kit_comparison.rst byte-equal to the committed one; six leakage sessions (maj3_1, ha_1 and a21oi_1 at tt and ss) |

The characterisation is 22 ngspice sessions (a drive run a cell and a
session a cell, corner and input) with 2019 transients in all. Loading the
combined models costs about 7 s a session, so about 150 of its 267
core-seconds go to model loads and the rest to the transients. Eleven cells
should take about three times as long.

## Layout

| path | holds |
| --- | --- |
| mirrorcarrysizer/ | the package: tech.py, pcells/, views/, sizing/ (the spec, the loop's session, the search and publish), record.py (one record of a cell's ports, arcs and kit cell), functions.py, liberty.py, characterise/, compare.py, extract.py, lvs_kit.py, block/ (census, readback, MSB carry and the block table), cli.py |
| cells/CELL/ | xschem schematic and symbol, sizing.toml, and sizing.csv for a tuned cell |
| spec/sizing.toml | the sizing spec of each cell: starting widths with their reason, width groups, arc weights, objective and iteration limit |
| spec/functions.toml | the logic function of every output, in Liberty's syntax |
| magic/extract.tcl | Magic extraction for make lvs-kit and the sizing loop |
| spec/characterise.toml | the kit, model file, table grid, reference point and drive ladder of the characterisation |
| lef/, lib/, verilog/ | committed LEF abstracts, Liberty and Verilog models, equal to the rebuilt ones |
| block/ | the block's structural Verilog and behavioural model, flow config, SDC, flow hooks, OpenSTA scripts and the DEF layer map; twin/ and synth/ hold the kit blocks' netlist, configurations and hooks |
| signoff/ | mirrorcarry.toml, the locked mirrorcarry.limits.toml and pending |
| doc/library.rst, doc/kit_comparison.rst | the library guide, and the kit comparison that it includes, written by make compare |
| doc/block.rst, doc/block_table.rst | the MSB carry check and the kit blocks, and their table, written by make block-table |
| doc/design_review.rst | the design review table |
| tests/ | unit tests; cases/ for inputs we write, faults/ for the planted faults |

The locked limits file is a copy of ../shared/lock, taken with
`rsync -rl --exclude pending ../shared/lock/ .`; `signoff run` compares it with
the lock itself.
