The mirrorcarry library
=======================

mirrorcarry adds carry-chain, incrementer and priority cells to the SKY130
high-density standard cells (sky130_fd_sc_hd). Every cell is drawn by a PCell
of mirrorcarrysizer from a table of device widths, placed in the kit's rows and
abutted to the kit's cells. We characterise the cells ourselves, with
ngspice on their extracted netlists, into Liberty files in the kit's
conventions, so that a block can be timed with our cells and the kit's side by
side.

Row template
------------

Our cells sit in the rows of sky130_fd_sc_hd. A row is 2.72 um high and a
cell is a whole number of unithd sites, each 0.46 um wide. Every LEF abstract
is of class CORE with the kit's symmetry (X Y R90), so the placer flips and
abuts our cells like the kit's.

.. list-table::
   :header-rows: 1

   * - Item
     - Layer
     - Where
   * - VPWR rail
     - met1
     - 0.48 um wide on the top edge, over a 0.17 um li1 rail
   * - VGND rail
     - met1
     - 0.48 um wide on the bottom edge, over a 0.17 um li1 rail
   * - Signal pins
     - li1
     - inside the cell; a pin whose li1 pieces are joined on met1 (B of
       mi_gp_1, for example) has that met1 in its LEF port as well
   * - VPB
     - nwell
     - from 1.305 um up to 0.19 um past the top and side edges, as in the
       kit's cells
   * - VNB
     - pwell
     - a 0.17 um square on the bottom edge, near the left end

The cells hold no well or substrate taps. The wells are exported as VPB and VNB
so that the kit's tap cells in the row (sky130_fd_sc_hd__tapvpwrvgnd_1, for
example) bias them, and a row of our cells needs taps at the kit's spacing like
any other row.

Every transistor is an nfet_01v8 or a pfet_01v8_hvt with L = 0.15 um. The
row leaves room for 0.65 um of nfet and 1.00 um of pfet in one finger, and a
wider device is drawn as two fingers of equal width. The central cells draw
at most two, so an nfet runs from 0.42 to 0.65 um and from 0.84 to 1.30 um
(the totals in between would need fingers under the 0.42 um model bins), and
a pfet from 0.42 to 2.00 um. A second finger gets a gate column of its own
beside the first. Where only one strip is fingered, that column stops at the
pad row and the other strip runs on under it. A fingered series stack splits
its inner node into pieces, and each cell joins them with a strap, on li1
where it can pass and on met1 where a column of another net is in the way,
so that LVS sees one stack. A cell grows by whole sites. mi_majb_1, for
example, is 7 sites at one finger and 14 with every group at two, and
mi_incb_1 is 11 and 23.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Inputs
     - Outputs
     - Function
     - Sites
     - Area (um2)
     - Nearest kit cell
   * - mi_majb_1
     - A, B, C
     - Y
     - Y = !((A&B) \| (B&C) \| (A&C))
     - 7
     - 8.7584
     - sky130_fd_sc_hd__maj3_1
   * - mi_incb_1
     - A, CI
     - CO, S
     - CO = A&CI, S = A^CI
     - 12
     - 15.0144
     - sky130_fd_sc_hd__ha_1
   * - mi_prio_1
     - REQ, HI
     - GRANT, HI_OUT
     - GRANT = REQ&!HI, HI_OUT = HI \| REQ
     - 7
     - 8.7584
     - sky130_fd_sc_hd__a21oi_1
   * - mi_gp_1
     - A, B
     - G, P
     - G = A&B, P = A^B
     - 10
     - 12.5120
     - sky130_fd_sc_hd__ha_1

mi_majb_1 is the inverting majority gate of a mirror adder's carry, in ten
transistors. mi_incb_1 is an incrementer bit in which the carry in (CI)
arrives last. CI works the two transmission gates that drive S, which pass
an (A's complement) while CI is high and abuf (an inverted again) while CI is
low, and it reaches CO through the inverter that forms cin and a NOR. S is
always driven through a gate that is fully on, so no node inside the cell
floats and a delay does not depend on which input moved last. mi_prio_1 is one
stage of a priority chain, in which HI marks a request of higher priority
further up. GRANT is REQ without HI, and HI_OUT passes HI or REQ on to the
next stage. When HI falls while REQ is low, GRANT can pulse high before it
settles low, because HI reaches GRANT's pull-up directly and its pull-down
only through the NOR of HI and REQ, so GRANT should feed only logic that a
clock samples. mi_gp_1 gives the generate and propagate of a bit pair, the same
functions as mi_incb_1, with A and B taking turns at the output end of its
series stacks. The functions are kept in spec/functions.toml, in Liberty's
syntax, and the Verilog models and the timing arcs are both made from there.

Liberty
-------

The Liberty files are lib/mirrorcarry__tt_025C_1v80.lib and
lib/mirrorcarry__ss_100C_1v60.lib, one a corner of the limits file.

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - Supply
     - Temperature
   * - tt
     - the files of sky130.lib.spice's section tt, included one by one
     - 1.80 V
     - 25 C
   * - ss
     - the files of sky130.lib.spice's section ss, included one by one
     - 1.60 V
     - 100 C

How a cell is measured
~~~~~~~~~~~~~~~~~~~~~~

The characteriser runs one ngspice session for each cell, corner and input
pin. In a session, every transient has one input slew and one load. The pin
rises and then falls with the other inputs held at one side state, and every
output is observed on both edges. Loads are placed on all outputs at once,
each taken from the same column of that output's load index. A transient stops when
every output is back on its rail and the supply current has died away.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Convention
   * - Input slews (index_1)
     - 0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743 and 1.5 ns,
       as in the kit's tables
   * - Loads (index_2)
     - the kit's four lightest loads, 0.0005, 0.00130421, 0.00340191 and
       0.00887357 pF, then three loads in equal ratios up to the output's
       max_capacitance at tt. The ss tables use the tt index.
   * - Input waveform
     - a straight ramp whose 20% to 80% time is the table's slew
   * - Delay
     - 50% of the input to 50% of the output
   * - Output slew
     - 20% to 80% of the swing
   * - Timing groups
     - one for each output, input and sense, without ``when``. At each grid
       point a group holds the side state with the largest delay. An XOR output
       has a positive_unate and a negative_unate group for each input, as the
       SUM output of sky130_fd_sc_hd__ha_1
   * - Reference point
     - 0.0531329 ns input slew and 0.00887357 pF load
   * - max_transition
     - 1.5 ns on every pin, and as default_max_transition, the kit's default

The last load of each output's index comes from a drive run at tt. Every
input, in every side state that switches an output, is driven with the
largest slew (1.5 ns) into each load of a ladder from 0.01 to 1.28 pF, in
steps of about the square root of two. For each output, the slowest of its
edges is taken at each load, and the load at which that slew reaches
max_transition (1.5 ns) is found by straight lines between the ladder's loads.
An output that stays under 1.5 ns up to 1.28 pF stops the run.

max_capacitance is the same rule read from the finished tables. At each
corner, for each load of the index, we take the largest rise_transition or
fall_transition at 1.5 ns input slew over every timing group of the output,
and max_capacitance is the load where that value reaches 1.5 ns, by straight
lines between the loads. Where it stays under 1.5 ns, max_capacitance is the
last load. At tt that load is the drive run's result, so the tt figure is
the last load or a little under it. At ss the outputs are slower, and the
figure falls inside the table.

The other figures of the Liberty are defined as follows.

internal_power
    The energy drawn from VPWR and VPB over one edge of the pin, less the
    leakage of the state reached over the same time and less C\ :sub:`load`
    V\ :sup:`2` for each output that rises. The rest is shared equally
    between the outputs that the edge switches. Each output has one
    internal_power group for each related pin and side state, with that
    state as its ``when``, so the groups of one event add up to its energy
    (pJ). mi_gp_1 shows why. At the first grid point of lib/ at commit
    c3af888, A rising with B high moves G up and P down and draws about
    18 fJ, while A falling with B low moves P alone and draws about 23 fJ.

Input pin internal_power
    An input edge that moves no output still moves charge through the
    supply. A of mi_majb_1 with B and C equal gives back about 7 fJ when it
    rises and draws as much when it falls. This energy is given on the input pin,
    one group for each such side state with its ``when``, as a table over the
    input slew at the lightest loads (pJ).

Leakage
    The supply current of VPWR and VPB times the supply voltage, at an
    operating point of every input state. Each state has a leakage_power
    group with its ``when``, and cell_leakage_power is their mean (nW).
    The operating points keep ngspice's default gmin of 1e-12 S across every
    junction, and its current is part of the figure.

Pin capacitance
    The charge drawn through the input over its edge, divided by the swing,
    at the reference point. rise_capacitance is taken on the rising edge and
    fall_capacitance on the falling one, each the largest over the side
    states, and capacitance is their mean (pF).

Inputs and run folders
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - File
     - Read for
   * - build/extracted/CELL.spice
     - the netlist that is simulated, written by ``signoff extract`` with
       wiring capacitance
   * - spec/characterise.toml
     - the kit and model file, slews, light loads, max_transition, the
       reference point and the drive ladder
   * - signoff/mirrorcarry.limits.toml
     - the corners (process, supply and temperature)
   * - spec/functions.toml
     - the function of each output, and from it the arcs, side states and
       senses
   * - lef/CELL.lef
     - the area
   * - $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
     - the device models, as the files of each corner's section

Each session runs in its own folder, build/char/CELL/CORNER/PIN, and the
drive run in build/char/CELL/tt/drive. A folder keeps the deck (session.sp)
and the ngspice log, and keeps the waveform files only where the session
failed, so a failing transient can be plotted from there.

Commands
~~~~~~~~

``make lib`` extracts the four cells with ``signoff extract`` and
characterises them at tt and ss into build/lib/. ``make lib-commit`` does the
same and copies both files to lib/, where the Verilog models and the kit
comparison read them.

The command behind ``make lib`` can be run by hand for some of the cells,
as ``.venv/bin/python -m mirrorcarrysizer`` from the top folder::

    mirrorcarrysizer characterise CELL... --corner tt --corner ss -j N

``-j`` sets the number of ngspice sessions at once (the default is one a
core). For example, ``mirrorcarrysizer characterise mi_prio_1 --corner ss -j
2`` redoes mi_prio_1 at ss on two cores. Such a run writes a Liberty file that
holds only the cells it was given, so lib/ is only refreshed from a run of all
four cells.

Comparison with the kit
-----------------------

The tables below were written by ``make compare`` from lib/ and the kit's
Liberty files. lib/ was characterised by make lib in the landing of stage 4b,
with all four central cells at the widths of their sizing runs. The same command
extracts maj3_1, ha_1 and a21oi_1 with ``signoff extract`` into
build/extracted and runs our characteriser's leakage runs on them at tt and
ss, one ngspice session a cell and corner in build/compare/leakage. On two
cores it takes about 40 s, most of it in loading the combined models.

.. include:: kit_comparison.rst

At tt, the tuned mi_incb_1 and mi_gp_1 are faster than ha_1 on both edges
(worst rise 278.4 and 269.0 ps against 312.4 ps, worst fall 207.1 and
234.2 ps against 325.8 ps). mi_majb_1 falls much faster than maj3_1 (153.5
against 391.5 ps) but rises more slowly (235.7 against 198.9 ps), and at ss
it is the faster of the two on both edges. mi_prio_1 is slower than a21oi_1
on both edges at both corners, by 5% to 14% on the rise and 2.0 to 2.8
times on the fall.
On this per-timing-group measure the worst \|rise - fall\| of every one of
our cells is below its kit cell's at both corners, from 57.7 ps (mi_gp_1)
to 109.2 ps (mi_prio_1) at tt against 139.1 to 193.9 ps for the kit cells.
The acceptance report takes the balance over every side state instead
(doc/sizing.rst), and agrees. Every one of our cells has the larger input
capacitance (3.58 to 6.18 fF at tt against 2.35 to 3.05 fF). mi_majb_1 is
smaller than maj3_1 and mi_gp_1 is the size of ha_1, while mi_incb_1, now
12 sites, and mi_prio_1 are larger than their kit cells.

Leakage can only be compared where both sides rest on one simulation, which
is our Liberty against the kit's simulated figure. On that basis, at tt,
mi_majb_1 leaks about half as much as maj3_1 (11.59 against 22.67 pW),
mi_gp_1 about as much as ha_1 (26.74 against 28.31 pW), mi_incb_1 1.5 times
as much (43.69 pW), and mi_prio_1 2.3 times as much as a21oi_1 (17.28
against 7.47 pW). At ss, mi_majb_1 stays below maj3_1 and the other three are 1.2 to
1.8 times their kit cells. The kit's own Liberty figures come from a bench
that our simulation does not reproduce. At tt they are 3.6 to 10.8 times
below the kit's simulated figures, and at ss 157 to 303 times above them.
