The sizing loop
===============

The loop moves a cell's device widths until its rise and fall delays are as
close as the objective allows, with delay, energy, leakage and area held in
check. Each candidate is drawn by the cell's PCell, written as GDS, extracted
by Magic with magic/extract.tcl in its pex mode (``ext2spice cthresh 0``, so
every wiring capacitance is kept) and simulated in one ngspice session at
every corner of the limits. The loop is run from the command line, and its
result lands as source. CI reruns it only in its own tests, on copies.

The spec
--------

spec/sizing.toml holds a table for each cell. The reference slew and load are
not repeated there, because they come from spec/characterise.toml (0.0531 ns
and 8.87 fF, one of the kit's Liberty index points).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Key
     - Meaning
   * - ``iterations``
     - the most iterations the search may take
   * - ``reason``, ``[CELL.width]``
     - the starting widths in um, one a device, with the reason for them
   * - ``[CELL.group.NAME]``
     - ``devices`` that move together and the ``reason`` they do. Every
       device is in exactly one group, and a group holds one device type.
   * - ``[[CELL.arc]]``
     - ``pin``, ``output`` and ``weight`` of every arc for the delay term, and
       optionally ``load_pf``, the arc's own load for that term
   * - ``[CELL.objective]``
     - ``w_delay``, ``w_balance``, ``w_energy``, ``w_leakage``, ``w_area``,
       the bound on the balance ``bound_ps`` and the ``penalty`` factor

An unknown device or pin, an arc listed twice or missing, an empty group, a
negative weight and a missing bound are refused with an error that names the
cell and the key.

Figures of a candidate
----------------------

Every input is driven with the reference slew in every side state that moves
an output, with the reference load on every output. Each transient gives one
output rise and one output fall. The figures are the following.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Figure
     - Definition
   * - B
     - the largest \|rise - fall\| of one arc in one side state, over every
       arc, state and corner. It never sees an arc's own load.
   * - D
     - the weighted mean over the arcs of (rise + fall) / 2, each edge taken
       in its slowest side state and at the arc's own load where it names
       one, then the mean over the corners
   * - E
     - the switching energy inside the cell (supply energy less leakage and
       the load's CV\ :sup:`2`), the mean over every transient's two pin
       edges, then over the corners
   * - L
     - the leakage, the mean over every input state, then over the corners.
       The operating points run at a gmin of 1e-18 S, because ngspice's
       default of 1e-12 S across every junction carries about four fifths
       of the leakage at tt and does not move with width. The Liberty keeps
       the default, so the log's leakage is below the Liberty's.
   * - A
     - the cell's width in whole sites

The objective is

    J = w_delay D/D0 + w_balance (B + k max(0, B - bound))/B0 + w_energy E/E0
    + w_leakage L/L0 + w_area A/A0

where the 0 marks the starting sizing's figure and k is the penalty factor.
The bound only raises the balance term. No candidate is refused for missing
it, because a loop that keeps the smallest B until the bound is met would
walk the same path whatever the sign of that term.

One session for both corners
----------------------------

ngspice keeps the first definition of each subcircuit and the last value of
each ``.param``, so a deck with the tt and ss sections of the combined models
gives ss twice. The deck therefore loads the ss section once, runs every ss
transient and then reaches tt with ``alterparam corner_factor=0``, ``reset``,
the tt temperature and the tt supply. Every process parameter of the ss
section is its tt value plus corner_factor times a step, so this gives the tt
models. tests/test_sizing_runs.py holds one arc of this session to a deck that
loads tt alone, within 0.5%, and holds the loop's arcs at the committed widths
to lib/ at the reference point, within 1%. A netlist without wiring
capacitance is 3% to 6% faster, so a lost capacitance fails that test.

No deck of ours holds a ``.lib`` line, because for ``.lib FILE ss`` ngspice
reads every section of sky130.lib.spice and all that they include, about 8 s
a deck. mirrorcarrysizer/spice_models.py reads the corner's section from the
library named in spec/characterise.toml whenever a deck is written, and gives
its ``.param`` lines as they stand and its ``.include`` lines with whole
paths, in the section's order. Any other line in the section, or a missing
library, section or ``.endl``, stops the run. One loop candidate of mi_majb_1
(``Loop.evaluate`` on two cores) took 7.5 to 10.0 s at 2631fd0 and 1.5 to
2.0 s at c8c619a, with the same figures.

At ss we still differ from signoff by about 2 ps of balance and 22 ps of MSB
carry rise (make accept and make msb-carry against ``signoff run --only
spec`` at c8c619a). signoff starts ngspice with the kit's ``set
ngbehavior=hsa``, and in that mode ngspice puts our 1 um pfet_01v8_hvt in bin
32 instead of bin 40, on whose common edge it lies. The two bins agree at tt
but not at ss.

The search
----------

The search is a pattern search on the totals the PCells draw. A total up to
0.65 um (nfet) or 1.00 um (pfet) is one finger, and a wider one is split into
the fewest fingers that fit the row, differing by 5 nm at most. Two nfet
fingers start at 0.84 um, so nfet totals from 0.66 to 0.83 um do not exist.
Each group's ``max`` in spec/sizing.toml is the largest total the search may
give it (1.30 um for every nfet group and 2.00 um for every pfet group, two
fingers, which is as many as the central cells draw). In each iteration every
group tries one step up and one step down, held at the ends of its range. A
step that lands in the nfet hole goes on to the next legal total in its own
direction, so 0.65 um steps up to 0.84 um and 0.84 um steps down to 0.65 um. The candidates run in parallel, each in its own folder
(build/sizing/CELL/candidate_NNNN) with one ngspice thread, and the best one
is kept if it lowers J. On equal J the first candidate in the spec's group
order wins, so the path never depends on which run ends first. The step
starts at 0.16 um and halves after every iteration that gains nothing. The
search stops after such an iteration at 0.01 um, or at the iteration count.
A point already measured is not run again.

A candidate that cannot be drawn, extracted or simulated stops the loop with
an error that names its widths, because a candidate dropped in silence would
bias the search. A refused total names its group (``mi_majb_1 group n_carry
at 0.7 um: ...``). cells/CELL/ is then left as it was. The area that J scores
is the candidate's prBoundary in whole sites, as the PCell drew it, straps
for split stack nodes included.

The log and the publish step
----------------------------

``mirrorcarrysizer size CELL -j N`` (``make size CELL=...``) writes the log
to build/sizing/CELL/sizing.csv as it goes and copies it to
cells/CELL/sizing.csv when the search ends. Row 0 is the start, and each later
row is the point kept after that iteration, with the step, the number of
candidates and the move taken. A row holds every group's width, each arc's
rise and fall at each corner (slowest side state, reference load), B at each
corner with the arc and state that set it, D, E and L at each corner, the area
in sites and um\ :sup:`2`, J and the iteration's wall time.

``--iterations N`` stops the search after at most N iterations, so a short
run can be made without editing the spec. N must lie between 1 and the spec's
``iterations``, and any other value is refused with an error that names the
cell. The flipped-sign fault in signoff/mirrorcarry.toml re-sizes mi_majb_1
from its starting widths with ``--iterations 3``.

``mirrorcarrysizer publish CELL`` (``make publish CELL=...``) writes the
widths of the log's last row into cells/CELL/sizing.toml and into the ``W``
(the total) and ``nf`` (the finger count) of the named devices in
cells/CELL/CELL.sch. Nothing else in the schematic changes, so LVS still
compares the drawn topology with the PCell's. Both files are written only
after both new texts have been checked. The build never runs publish, so a
damaged schematic still reaches LVS.

``mirrorcarrysizer publish CELL --set GROUP=WIDTH ...`` publishes a sizing
that the designer chose, without a log. The named groups take the given
totals and every other group keeps the cell's sizing file. An unknown group,
a total in the nfet hole or past the group's ``max``, and a width that is not
a number are refused, and both files are left as they were. The source line
of sizing.toml then reads ``set by the designer: p_carry 1.16 um``.

A tuned cell lands with every view rebuilt from it (``make gds lef-commit
lib-commit verilog-commit compare``), and CI routes the block with it.

Acceptance
----------

``mirrorcarrysizer accept`` (``make accept``) judges each central cell's
tuned balance at tt and ss against two others, measured by one bench. The
start is the cell drawn at the starting widths of spec/sizing.toml, and the
kit cell is the nearest cell of sky130_fd_sc_hd that spec/kit.toml names.
B is taken as the loop takes it: every arc in every side state that
sensitises it, at the reference slew, with the reference load on every
output. The kit cell's B covers its own arcs, with the functions that
spec/kit.toml copies from the kit's Liberty, and spec/kit.toml also says
which kit pin stands for which of ours so that the report can name the kit's
worst arc in our terms.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Cell
     - Kit cell
     - Pins, ours to the kit's
   * - mi_majb_1
     - sky130_fd_sc_hd__maj3_1
     - A, B, C to A, B, C; Y to X
   * - mi_incb_1
     - sky130_fd_sc_hd__ha_1
     - A to A, CI to B; CO to COUT, S to SUM
   * - mi_prio_1
     - sky130_fd_sc_hd__a21oi_1
     - REQ to A1, HI to B1; GRANT to Y (HI_OUT has none)
   * - mi_gp_1
     - sky130_fd_sc_hd__ha_1
     - A, B to A, B; G to COUT, P to SUM

Every netlist comes from ``signoff extract``, as signoff simulates them.
``signoff extract`` refuses a layout that does not match its schematic, and
the committed schematics hold the tuned widths, so the start is built in a
run folder of its own (build/accept/tt_ss/start). There each cell's schematic and
sizing file are copied and published at the starting widths, the GDS and
the schematic netlist are written, and ``signoff extract -D views=FOLDER``
extracts them, because signoff/mirrorcarry.toml takes its layout and
schematic paths from that variable. The comparison therefore never leans on
a logged figure.

The report gives B for the start, the tuned cell and the kit cell, the
differences vs start and vs kit (the other B less the tuned B, in ps to
three decimals) and the worst arc of each. A negative difference is a miss.
Every miss is listed, and the command exits with status 1 when there is
one. The same measurement is signoff's ``balance`` bench, which runs
``accept --figures`` once for each corner with signoff's header and
netlists and prints the eight differences for the rows balance_vs_kit and
balance_vs_start of each cell. Misses are then left to signoff.

At tt the bench's figures equal the command's to the last digit. At ss they
differ by up to 2 ps, for example 284.89 against 286.91 ps for mi_majb_1
against maj3_1 (``signoff run --only spec`` and ``make accept`` at c8c619a).
Both now load the same model lines, and the difference is the bin choice
under ``ngbehavior=hsa`` described above. No row lies within 2 ps of zero.

The flipped-sign fault patches the sign of the balance term in J, re-sizes
mi_majb_1 from its start for three iterations, publishes and rebuilds the
GDS and schematic netlist, and must fail balance_vs_start_mi_majb_1.
