Design review
=============

The first plan was reviewed before work started, the changed order of work
was reviewed after stage 1, before work on it started (stage 2 split in two,
the block before the sizing loop, mi_incb_1 and mi_gp_1 as different circuits,
the svt pfet allowed in the search), and the characterisation as built in
stage 2b was reviewed from a written plan of it (a drive run that sets each
output's load index and max_capacitance, the stop rule, the step, and the
energy split). Each finding was shown with a failing case, and the plan was
fixed. The last column names the test or run that
covers the fix, or the stage of the order of work that will add it. A stage
that has not landed yet is also listed in signoff/pending.

First plan
----------

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 7 25 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The flow deletes mi_buf_2 from the block
     - Global placement runs remove_buffers by default on sky130hd, and
       mi_buf_2 is a buffer to OpenSTA, so every mi_buf_2 on a fan-out net is
       removed and the routed check cannot see every cell.
     - high
     - Every mi\_ instance is set dont_touch by a flow hook before placement.
     - block/dont_touch.tcl runs before the floorplan, whose remove_buffers
       comes before global placement's. The routed check passes with every
       row cell used, and tests/test_census.py holds the count of each mi\_
       cell in the routed netlist to block/mi_incprio16.v. The block has no
       mi_buf_2 until stage 5, so the buffer case itself is not run yet.
   * - 2
     - A hard balance bound hides the flipped-sign fault
     - With a start of 40 ps and a bound of 10 ps, the true and the flipped
       loop both keep the smallest balance term and walk the same path until
       the bound is met, so acceptance passes with the sign flipped.
     - high
     - The bound enters only as a penalty inside the balance term and no
       candidate is rejected. The fault re-sizes mi_majb_1 from its starting
       widths for three iterations in its copy.
     - Stage 4: the flipped-sign fault, with balance_vs_start failing. Not
       built yet.
   * - 3
     - Characterisation with seven loaded copies a transient overruns CI
     - 658 transients that each wait for the slowest load take 50 to 105
       minutes on two cores before routing and sign-off.
     - high
     - One transient for each input, side state, slew and load, with its
       length and step from the expected edge and ``stop when`` after the last
       crossing. Sessions are split by cell, corner and input.
     - The characterisation time in the README: 2 min 24 s for the four
       cells at tt and ss on two cores, commit 950d0d7.
   * - 4
     - nfet totals from 0.66 to 0.83 um cannot be drawn
     - A group at 0.65 um tries 0.66 um, which becomes two 0.33 um fingers
       that break difftap.2 and have no model bin.
     - high
     - A width is a finger count by a finger width. tech.py lists the legal
       totals, the PCells refuse any other, and the search steps from 0.65 to
       0.84 um.
     - tests/test_tech.py, and tests/test_pcells.py at 0.65, 0.66, 0.83 and
       0.84 um on every cell of the library. The search itself is stage 4.
   * - 5
     - The DEF map as planned drops the die and every cell pin
     - KLayout 0.30 reads ``OUTLINE ALL 235 4`` with "No mapping for purpose
       'OUTLINE'", and a map with only PIN puts no LEF pin on datatype 16, so
       the clean map fails like the faulty one.
     - medium
     - The map uses ``DIEAREA ALL 235 4``, maps PIN and LEFPIN, keeps labels
       with NAME entries, and the check fails on any "No mapping for" warning.
     - tests/test_readback.py, with a clean map and with the DIEAREA line
       removed, on a small DEF of tests/cases/readback/. The outline fault
       (tests/faults/def_map_no_diearea.patch) in signoff's faults, and
       ``make readback`` on the routed block, which counts every DEF pin and
       the LEF pins of every placed macro, the kit's included.
   * - 6
     - Two .lib sections in one deck give ss twice
     - ngspice keeps the first subcircuit and the last .param, so the "tt"
       figures are the ss process at tt's supply and temperature.
     - high
     - One session loads ss and reaches tt with ``alterparam corner_factor=0``
       and ``reset``.
     - The characteriser of stage 2b loads one section a session, so the
       hazard is the sizing loop's. Stage 4: a test that compares one arc with
       a tt-only deck. Not built yet.
   * - 7
     - Sizing at 0.01 um steps takes hours a cell
     - Moving a pfet from 0.42 to 1.0 um in 0.01 um steps takes 58 iterations,
       about 100 minutes on two cores, and CI would rerun it for every cell.
     - high
     - Steps start at 0.16 um and halve, one session serves both corners,
       sizing.toml is committed source, and CI reruns the loop only in the
       flipped-sign fault's copy.
     - Stage 4: the loop's log and the CI stage times. Not built yet.
   * - 8
     - The first block needs cells that may not be drawn yet
     - The planned block uses mi_buf_2, mi_inv_4 and mi_xor2g_1, which the
       order of work draws after the central cells must already route.
     - medium
     - The block grows with the library, starting from the central cells with
       the kit's inv_1 and buf_2.
     - Stage 3a: the routed check passes on the block of the four central
       cells with the kit's inv_1 and buf_2. Stage 5 swaps the kit cells for
       ours and runs it again.
   * - 9
     - signoff's lvs takes a text label as a port
     - The kit's inv_1 with its 67/16 shape under A removed passes
       ``signoff run --only lvs`` with "2 devices and 6 ports match", so a pin
       left as a text label is not caught.
     - high
     - ``make lvs-kit`` stands in: magic/extract.tcl with ``ext2spice lvs``,
       then netgen with file-and-cell pairs and the kit's sky130A_setup.tcl.
       The miss in signoff's lvs is a 'tool:' row in signoff/pending.
     - The text-label fault of mi_prio_1, caught by ``make lvs-kit`` and
       listed as missed by lvs. ``make lvs-kit`` runs on all four central
       cells in CI.

Changed order of work
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 7 25 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - A tuned footprint is first routed only after it is committed
     - The loop widens mi_majb_1's pfets past 1.00 um, a second finger adds a
       site and moves the li1 pins, and the loop runs no DRC and no routing,
       so the rebuilt check and the block's pin access are first tried on a
       committed result.
     - high
     - A tuned sizing lands with every view rebuilt from it, and the same CI
       run signs off the cells and routes the block with them.
     - Stage 4: the routed and rebuilt checks in its landing. Not built yet.
   * - 11
     - Per-arc weights have nowhere to go in the objective
     - A move that shortens A to S by 10 ps and lengthens CI to CO by 5 ps
       lowers a plain mean, so it is kept, and the 16-bit ripple gets slower.
     - medium
     - The delay term is a weighted mean with a weight and optionally a load
       for each arc in the spec. The balance term stays unweighted, because
       acceptance judges it.
     - Stage 4: a test that a changed weight changes the objective. Not
       built yet.
   * - 12
     - The svt switch breaks LVS
     - The loop switches a pull-up group to pfet_01v8, Magic extracts that
       model, and the .sch still holds pfet_01v8_hvt, so the model names
       differ.
     - high
     - sizing.toml holds each group's model beside its width, and the publish
       step writes W and the model into the .sch. The build never reruns
       publish, so the misspelled-model fault still reaches LVS.
     - Stage 4: lvs on a switched cell. Not built yet.
   * - 13
     - A switched group leaves an hvtp edge between close gates
     - Two gates of one strip sit about 0.28 um apart at a shared contact,
       less than the 0.36 um that hvtp enclosure of one and spacing to the
       other need, so drc fails in CI.
     - high
     - The switch covers a whole p strip, and the PCell draws hvtp to the
       rules with a fixed pull-back at the cell edges.
     - Stage 4: drc and abutment on a switched cell. Not built yet.
   * - 14
     - The svt switch raises leakage unseen
     - The pull-up switches to pfet_01v8 for a few ps of balance, and the
       objective improves because leakage costs nothing in it, although the
       cell's leakage rises by about ten times at ss.
     - medium
     - The objective has a leakage term, normalised like the others, and the
       switch is one more candidate judged by it.
     - Stage 4: the loop's log, which records the leakage of every
       iteration. Not built yet.

Characterisation
----------------

The review worked the plan through with ngspice on a ten-transistor
majority gate drawn up for it and on kit cells, because it saw only the
specification and the plan. It found the stop rule, the settling windows at
ss, the solver settings against a finer trap run (0.1 ps at the fastest grid
points), the slowest-state rule and the energy split sound.

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 7 25 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The drive ladder stops short of the stronger cells
     - The kit's inv_4 driven with a 1.5 ns ramp into 0.32 pF, the ladder's
       last load, gives only 0.92 ns of output slew, so the drive run of
       mi_inv_4 would stop with "not reached". buf_2, maj3_2 and ha_2 cross
       1.5 ns near 0.28 pF, inside the ladder by 12%.
     - medium
     - The ladder goes on in the same steps to 1.28 pF (15 loads).
     - spec/characterise.toml, and the drive runs of make lib. Stage 5 runs
       it on mi_inv_4 and the x2 cells.
   * - 16
     - The plan's transient count is wrong
     - mi_prio_1 moves an output from REQ only with HI low, so its REQ
       sessions hold 49 transients, not 66 to 98.
     - low
     - The count reads 49 to 98. The time budget only shrinks.
     - The characterisation time in the README.
