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
| mi_incb_1 | CO = A & CI, S = A ^ CI | 12 | sky130_fd_sc_hd__ha_1 (10 sites) |
| mi_prio_1 | GRANT = REQ & !HI, HI_OUT = HI \| REQ | 7 | sky130_fd_sc_hd__a21oi_1 (4 sites) |
| mi_gp_1 | G = A & B, P = A ^ B | 10 | sky130_fd_sc_hd__ha_1 (10 sites) |

mi_incb_1 and mi_gp_1 compute the same two functions for different pin
timing. mi_incb_1 is a ripple bit in which CI comes last. It makes an = !A,
cin = !CI and abuf = !an inside. CI and cin work two transmission gates that
pass an or abuf to S, and CO is a NOR of an and cin, so CI reaches CO through
two stages. No node of the cell floats in any input state, and its delays do
not depend on which input moved last (`make input-order`). mi_gp_1 is the half adder of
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
    make test     # the same, with the kit blocks, unit tests, readback, lvs-kit and accept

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
| make accept | build/accept/tt_ss/acceptance.txt, each central cell's balance against its start and its kit cell at tt and ss, with every miss; it fails on a miss |
| make input-order | build/order/input_order.txt, every arc of mi_incb_1 at tt and ss with its side state made by each input's own edge 3 ns before the pin moves, at the first two points of the table's diagonal and the reference point, against lib/ with the specification's 5% or 2 ps; it fails on a miss |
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
spec/sizing.toml by a pattern search on the totals the PCells draw, judged by
a weighted sum of delay, rise-fall balance, energy, leakage and area. The
balance B is the largest \|rise - fall\| of one arc in one side state at the
reference slew (0.0531 ns) with the reference load (8.87 fF) on every output.
doc/sizing.rst describes the spec, the figures and the search.

mi_majb_1, mi_prio_1 and mi_gp_1 have been tuned on one finger a device,
each from its starting widths (every nfet 0.65 um, every pfet 1.00 um). The
loop narrows the nfets wherever the rise is the slow edge, and the
one-finger limits of 0.42 um for an nfet and 1.00 um for a pfet stopped it
well above the spec's bound of 20 ps. The PCells now draw every group at one
or two fingers (nfets to 1.30 um, pfets to 2.00 um, with the nfet hole from
0.66 to 0.83 um). mi_incb_1, redrawn with a transmission-gate sum, was tuned
from its starting widths over those totals, and the loop put both groups of
the CI inverter and the p half of the A inverter at two fingers. The other
three cells are tuned again over the fingered totals in stage 4d, and the svt
switch of a p strip is stage 4e.

| cell | groups moved, start to tuned (um) | iterations, candidates | loop time |
| --- | --- | --- | --- |
| mi_majb_1 | n_generate, n_propagate, n_carry 0.65 to 0.42 | 11, 70 | 7 min 27 s |
| mi_incb_1 | n_an_inverter, n_sum, n_carry 0.65 to 0.42; n_ci_inverter 0.65 to 0.92, p_ci_inverter 1.00 to 1.12, p_a_inverter 1.00 to 1.57 | 20 (the spec's limit, with the last step at 0.01 um kept nothing), 335 | 2 min 1 s |
| mi_prio_1 | n_nor 0.65 to 0.49, n_hi_out 0.65 to 0.48, n_grant 0.65 to 0.42 | 11, 73 | 7 min 46 s |
| mi_gp_1 | n_nand 0.65 to 0.49, n_g 0.65 to 0.45, p_g 1.00 to 0.96, n_p 0.65 to 0.63, p_p 1.00 to 0.81 | 20 (the spec's limit), 189 | 20 min 45 s |

The loop time is the sum of the log's wall-time column, and the candidates
are the points measured, a point met again being taken from the cache.
mi_majb_1 ran alone at 504031e and the next two side by side at c3d01e7, each
on two cores of its own (`taskset`, `-j 2`). A candidate then cost about 13 s
of a core, most of it in loading the combined models through a `.lib` line.
Every deck now includes the model files of its corner one by one, and a
candidate costs about 2 s (see Times). mi_incb_1 ran at 60b6a43 on six
cores (`taskset -c 0-5`, `-j 6`).

The balance figures come from `make accept` on the tuned cells, the run
recorded under Acceptance below. B is in ps, the largest \|rise - fall\| over
every arc and sensitising side state at 0.0531 ns with 8.87 fF on every
output. The other figures are rows 0 and the last of cells/CELL/sizing.csv:
the mean delay D over the weighted arcs, the switching energy a pin edge and
the leakage at a gmin of 1e-18 S.

| cell | corner | B start / tuned / kit (ps) | D start / tuned (ps) | energy start / tuned (fJ) | leakage start / tuned (pW) | area start / tuned |
| --- | --- | --- | --- | --- | --- | --- |
| mi_majb_1 | tt | 161.744 / 100.863 / 218.701 | 169.28 / 183.18 | 7.749 / 6.688 | 2.213 / 2.109 | 7 / 7 sites |
| | ss | 220.373 / 101.692 / 388.606 | 249.43 / 283.50 | 6.372 / 5.437 | 8.129 / 4.269 | |
| mi_incb_1 | tt | 120.339 / 79.396 / 152.926 | 185.64 / 180.07 | 22.728 / 20.737 | 8.768 / 10.926 | 11 / 12 sites |
| | ss | 163.120 / 99.458 / 269.996 | 270.72 / 272.76 | 18.493 / 16.948 | 32.694 / 21.235 | |
| mi_prio_1 | tt | 135.797 / 109.166 / 157.599 | 175.59 / 182.57 | 14.849 / 13.473 | 3.803 / 3.594 | 7 / 7 sites |
| | ss | 195.097 / 144.327 / 227.246 | 255.37 / 270.87 | 12.030 / 10.876 | 16.962 / 9.737 | |
| mi_gp_1 | tt | 67.042 / 57.644 / 152.926 | 201.56 / 211.27 | 21.999 / 20.731 | 7.177 / 7.044 | 10 / 10 sites |
| | ss | 86.858 / 58.817 / 269.996 | 296.50 / 315.10 | 17.806 / 16.766 | 23.110 / 19.684 | |

The kit cells are maj3_1 for mi_majb_1, ha_1 for mi_incb_1 and mi_gp_1, and
a21oi_1 for mi_prio_1. Every tuned cell beats its start and its kit cell at
both corners. In the three cells tuned on one finger, balance costs delay: D
rises by 4% to 14%, since the slow rise is balanced mostly by slowing the
fall. mi_incb_1 balanced its rise by widening the A and CI inverters instead,
and its D falls by 3% at tt and rises by 1% at ss. Energy falls by 6% to 15%
with the narrower nfets.

mi_incb_1 grew by a site, from 11 to 12. The loop put the CI inverter and the
p half of the A inverter at two fingers, and each second finger takes a gate
column of its own. The area term of J counted the site (0.25 times 12/11), and
the fall in B outweighed it.

mi_majb_1's fall slows down as the nfets shrink (A to Y 101 to 145 ps at tt)
and its rise speeds up a little (253 to 236 ps), because Y carries less
drain capacitance. The log's leakage is taken at a gmin of 1e-18 S, and the
Liberty's with ngspice's default, which is why the two differ
(doc/sizing.rst).

### Acceptance

`make accept` measures, for each central cell at tt and ss, B of the tuned
cell, of the cell drawn again at its starting widths in build/accept/tt_ss/start,
and of its nearest kit cell, all on netlists from `signoff extract`. It
prints every miss and exits with status 1 when there is one. signoff's
balance bench runs the same measurement for the eight rows balance_vs_kit
and balance_vs_start. doc/sizing.rst describes both. The figures above are
from `make accept` on the landing commit, with no miss.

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

Figures of the block with the four tuned cells, from `make block` at 60b6a43
with the redrawn mi_incb_1 in the working copy:

| figure | value |
| --- | --- |
| instances | 20 mi_incb_1, 16 mi_prio_1, 4 mi_majb_1, 4 mi_gp_1, 4 inv_1, 1 buf_2, 1 conb_1 (tie-low for the chain's bit 0), 15 tapvpwrvgnd_1, and 125 fill cells |
| die, core | 41.06 um by 41.06 um, core 36.34 um by 35.36 um (1285.0 um2), sized by the flow for 40% utilisation |
| utilisation | 568 um2 of standard cells, 44% of the core |
| worst path at tt | a[0] to grant[15], 3.86 ns from input port to output port, slack 0.94 ns at 8 ns. The carry ripples through the CO of inc0 to inc14 (0.21 to 0.26 ns each), then come the S of inc15 (0.12 ns) and the GRANT of prio15 (0.30 ns) |
| make block time | 1 min 14 s on four cores (`taskset -c 4-7`), GDS of the cells included |

The worst path is the one that OpenSTA reports in build/block/worst_path.rpt,
which block/worst_path.tcl writes at the end of `make block` from the routed
netlist, the SPEF that OpenROAD extracts, our tt Liberty for our cells and the
kit's for the others. OpenROAD's final report gives the same path and slack.
tests/test_block_figures.py looks up every stage of that path in our Liberty
tables at its reported slew and load. In the CI run of 8db78e7 the 17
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
comparison uses the same SPEF as tt. By `make msb-carry` at 60b6a43 with the
redrawn mi_incb_1 in the working copy:

| corner | OpenSTA rise / fall (ns) | ngspice rise / fall (ns) | error rise / fall |
| --- | --- | --- | --- |
| tt | 3.645 / 2.638 | 3.542 / 2.469 | 2.90% / 6.84% |
| ss | 5.828 / 4.312 | 5.571 / 4.077 | 4.62% / 5.77% |

signoff starts ngspice with `set ngbehavior=hsa`, and in that mode ngspice
puts a 1.00 um pfet_01v8_hvt in the next model bin up, on whose edge it lies.
The two bins agree at tt and not at ss, so signoff's ss figures can differ
from `make msb-carry`'s by a few tens of ps, and the balance bench by up to
2 ps (doc/sizing.rst).

A bit of the ripple takes 0.21 to 0.26 ns to rise at tt by OpenSTA, and the
rise is the slower edge, because CO is a NOR whose two pull-ups stand in
series.

The adder slice's carry runs from ci through the C pins of the four
mi_majb_1 to co. build/block/worst_path.rpt gives its slower edge at tt by
OpenSTA:

| mi_majb_1 | ci to co (ns) | maj0 to maj3, C to Y (ns) |
| --- | --- | --- |
| start, block routed at 4f7b2fa | 0.998 | 0.256 rise, 0.179 fall, 0.262 rise, 0.167 fall |
| tuned, block routed with the sizing run at 504031e | 1.063 | 0.235 rise, 0.226 fall, 0.257 rise, 0.212 fall |
| tuned, block routed in the landing of stage 4b | 1.029 | 0.201 rise, 0.209 fall, 0.260 rise, 0.229 fall |
| tuned, block routed at 60b6a43 with the redrawn mi_incb_1 | 1.136 | 0.233 rise, 0.229 fall, 0.300 rise, 0.236 fall |

The stages come closer to one another, and the carry gets 3% to 7% slower,
as the loop's mean delay D of mi_majb_1 rose by 8% at tt. The objective
weighs D and B alike. mi_majb_1 is the same in the last three rows, which
differ by the placement and wiring of each route.

The wiring is a small part of these arrivals, so the unit tests also hold
the wiring's share of the arrival at tt on both sides within a factor of 2.
On the block routed at 60b6a43 with the redrawn mi_incb_1 both edges pass,
the rise at 0.318 ns by OpenSTA against 0.422 ns by ngspice (a ratio of
0.755) and the fall at 0.183 against 0.239 ns (0.766).

The block is also set beside two blocks of kit cells alone, routed by the
same flow with the same SDC, utilisation and seed: the kit twin, our
netlist with each of our cells replaced by its nearest kit cells, and the
behavioural model synthesised onto the kit. doc/block_table.rst, written by
`make block-table` at 60b6a43 with the redrawn mi_incb_1 in the working
copy, gives the full table at tt and ss. At tt:

| block | MSB carry rise / fall, OpenSTA (ns) | a[0] to grant[15] (ns) | design area (um2) | logic cells | die (um2) |
| --- | --- | --- | --- | --- | --- |
| ours | 3.645 / 2.638 | 3.860 | 568.0 | 50 | 1685.5 |
| kit twin | 2.245 / 2.868 | 3.976 | 618.1 | 70 | 1824.1 |
| synthesised | 2.240 / 2.862 | 3.398 | 480.5 | 46 | 1445.5 |

Our MSB carry is still slower than the twin's: its slower edge is 1.27
times the twin's at tt by OpenSTA and 1.16 times by ngspice, and 0.95 and
1.10 times at ss. Our CI to CO rise is the slow edge, because CO is a NOR
whose two pull-ups stand in series, and the loop kept them at one finger of
1.00 um. The synthesised
block maps the incrementer onto the same ha_1 ripple as the twin, and its
priority chain onto wider kit gates, so it has the shortest a[0] to
grant[15] path and the smallest area of the three. On the kit cells, OpenSTA with the kit's
Liberty and ngspice with the combined models part by more than 10%: 12% on
the twin's rise at tt and 21% on its fall at ss.

## Times

Measured on two cores (`taskset -c 0,1`) in fresh clones with an empty HOME:

| command | commit | time | result |
| --- | --- | --- | --- |
| .ci/run (make test, with .venv made anew) | f7f20c8 | 13 min 31 s | 4199 tests passed and 1 listed miss, readback passes, all four cells match in make lvs-kit, make accept and make input-order find no miss, no file left that git does not ignore, SIGNOFF OPEN with the eight balance rows met at tt and ss, the flipped-sign fault caught at -363.81 ps, and msb_carry_rise and msb_carry_fall passing (4.249% and 6.839% at worst); 22 min 28 s at 5e3328b |
| make block | 8db78e7 | 1 min 6 s | routed with no DRC violation left by the router, worst slack 0.50 ns |
| make block-twin | 115f437 | 1 min 25 s | routed with no DRC violation left by the router |
| make block-synth | 115f437 | 1 min 49 s | routed with no DRC violation left by the router |
| make msb-carry (tt, then ss) | 115f437 | 2 min 34 s | errors 1.35% / 0.55% at tt and 0.56% / 0.95% at ss; each corner is about 13 s of Magic extraction, 2 s of OpenSTA and 60 s of ngspice |
| mirrorcarrysizer characterise -j 2 (the four cells at tt and ss, after make extract) | 0984ccd | 2 min 4 s | both Liberty files byte-equal to lib/; 2 min 24 s at 950d0d7 with a `.lib` line in every deck |
| mirrorcarrysizer size mi_majb_1 -j 2 --iterations 1 | 0984ccd | 14 s | the start and twelve candidates, 23 core-seconds in all, so about 1.8 s of a core a candidate (13 s at 504031e) |
| mirrorcarrysizer size mi_majb_1 -j 2 | 504031e | 7 min 28 s | 11 iterations, 70 candidates, B from 220.37 to 101.69 ps; 2 min 45 s with -j 8 on all eight cores |
| mirrorcarrysizer size mi_incb_1 -j 6, six cores (`taskset -c 0-5`) in the working copy | 60b6a43 | 2 min 3 s | 20 iterations (the spec's limit), 335 candidates, B from 163.12 to 99.46 ps |
| mirrorcarrysizer size mi_prio_1 -j 2 | c3d01e7 | 7 min 46 s | 11 iterations, 73 candidates, B from 195.10 to 144.33 ps; run beside mi_gp_1's loop and the earlier mi_incb_1's, each on two cores of its own |
| mirrorcarrysizer size mi_gp_1 -j 2 | c3d01e7 | 20 min 45 s | 20 iterations (the spec's limit), 189 candidates, B from 86.86 to 58.82 ps |
| make input-order, in the working copy | 60b6a43 | 9 s | no miss in 144 rows; worst -2.7% (ss, A rise to CO rise, 167.37 against 171.93 ps) |
| make accept | 0984ccd | 18 s | no miss; 22 ngspice sessions and three runs of `signoff extract`; 47 s on six cores at 7aae345 |
| signoff run, six cores (`taskset -c 2-7`) | 7aae345 | 4 min 45 s | SIGNOFF OPEN, 13 checks passed, all eight balance rows met at tt and ss, the flipped-sign fault caught at -363.81 ps |
| make compare | 1aece08 | 39 s | doc/kit_comparison.rst byte-equal to the committed one; six leakage sessions (maj3_1, ha_1 and a21oi_1 at tt and ss) |

The characterisation is 22 ngspice sessions (a drive run a cell and a
session a cell, corner and input) with 2019 transients in all. A session
loads the models in about 0.4 s, so nearly all of its 224 core-seconds go to
the transients. Eleven cells should take about three times as long.

## Layout

| path | holds |
| --- | --- |
| mirrorcarrysizer/ | the package, by floor: tech.py and pcells/; cell/ (the sizing file's reader, functions, arcs and side states, the nearest kit cell, and the record that resolves a cell into all of them); extract.py, liberty.py (the Liberty reader) and lvs_kit.py; the two producers, characterise/ and sizing/ (the spec, the loop's session, the search and publish); views/ (GDS, LEF, Liberty, Verilog, schematic netlist); accept.py, compare.py, block/ (census, readback, MSB carry and the block table) and cli.py on top. tests/test_floors.py holds every import to its floor |
| cells/CELL/ | xschem schematic and symbol, sizing.toml, and sizing.csv for a tuned cell |
| spec/sizing.toml | the sizing spec of each cell: starting widths with their reason, width groups, arc weights, objective and iteration limit |
| spec/functions.toml | the logic function of every output, in Liberty's syntax |
| spec/kit.toml | the nearest kit cell of each central cell, which kit pin stands for which of ours, and the kit cells' functions |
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
