Design review
=============

The first plan was reviewed before work started, the changed order of work
was reviewed after stage 1, before work on it started (stage 2 split in two,
the block before the sizing loop, mi_incb_1 and mi_gp_1 as different circuits,
the svt pfet allowed in the search), and the characterisation as built in
stage 2b was reviewed from a written plan of it (a drive run that sets each
output's load index and max_capacitance, the stop rule, the step, and the
energy split). The plan gained the MSB carry comparison and the kit blocks
after stage 3a, and was reviewed again, as were the MSB carry bench, the
sizing loop and the acceptance report as built, and the change that put
fingers ahead of the svt switch.
Each finding was shown with a failing case, and the plan was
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
     - The loop keeps the candidate of least J and refuses none
       (mirrorcarrysizer/sizing/loop.py), and
       test_penalty_starts_past_the_bound in tests/test_sizing_loop.py holds
       the penalty at zero at the bound and above zero 1 ps past it. The
       flipped-sign fault (tests/faults/flipped_balance_sign.patch) is in
       signoff/mirrorcarry.toml, and its build re-sizes mi_majb_1 from the
       start for three iterations. In a hand run at 645386f the patched loop
       raised B from 220.37 to 585.86 ps, where the loop without the patch
       lowered it to 149.49 ps. test_loop_lowers_balance_at_every_corner in
       tests/test_sizing_runs.py requires the fall at both corners. In the
       CI run of 4a97d3d the fault was caught by
       balance_vs_start_mi_majb_1, at -219.46 ps at tt and -363.81 ps at ss.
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
     - tests/test_tech.py, and
       test_each_group_at_the_edges_is_drawn_or_refused_by_name in
       tests/test_cell_fingers.py, which sets every group of every central
       cell to 0.65, 0.66, 0.83, 0.84, 1.30 and 1.31 um (nfets) or 2.00,
       2.01 and 2.08 um (pfets). The search's step across the hole is
       covered under finding 37.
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
     - test_loop_session_equals_a_tt_deck in tests/test_sizing_runs.py holds
       B to Y of mi_majb_1 at tt from the loop's session to a deck that loads
       tt alone, within 0.5% on each edge, and
       test_deck_loads_ss_once_and_reaches_tt_by_corner_factor checks the
       order of the deck. The characteriser still loads one section a
       session.
   * - 7
     - Sizing at 0.01 um steps takes hours a cell
     - Moving a pfet from 0.42 to 1.0 um in 0.01 um steps takes 58 iterations,
       about 100 minutes on two cores, and CI would rerun it for every cell.
     - high
     - Steps start at 0.16 um and halve, one session serves both corners,
       sizing.toml is committed source, and CI reruns the loop only in the
       flipped-sign fault's copy.
     - cells/mi_majb_1/sizing.csv logs each iteration's wall time. The loop
       tuned mi_majb_1 in 11 iterations and 70 candidates, 7 min 28 s on two
       cores (run at 504031e, README). CI runs the loop only in
       tests/test_sizing_runs.py, two runs of three iterations, and in the
       flipped-sign fault's copy, also three iterations.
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
     - mi_majb_1 landed tuned with its GDS, LEF, both Liberty corners,
       Verilog and the kit comparison rebuilt, and the CI run of that landing
       signed off the cells and routed the block with it (README, Times). In
       stage 4b mi_incb_1 grew from 11 to 12 sites while its widths stayed at
       one finger, because a step in width inside its n strip needs a wider
       gate pitch, and its pins moved. It landed with the other two tuned
       cells and every view rebuilt, ``make block`` routed the block with
       them before the commit, and the CI run of 4a97d3d routed it again
       and passed signoff's routed and rebuilt checks on it (README,
       Times).
   * - 11
     - Per-arc weights have nowhere to go in the objective
     - A move that shortens A to S by 10 ps and lengthens CI to CO by 5 ps
       lowers a plain mean, so it is kept, and the 16-bit ripple gets slower.
     - medium
     - The delay term is a weighted mean with a weight and optionally a load
       for each arc in the spec. The balance term stays unweighted, because
       acceptance judges it.
     - test_arc_weight_changes_the_objective in tests/test_sizing_loop.py:
       with C to Y slower than the other arcs, a weight of 5 on it gives a
       larger J than a weight of 2.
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
     - J has the w_leakage term, and cells/mi_majb_1/sizing.csv records the
       leakage at tt and ss of every iteration. The svt switch itself is stage
       4e, with a leakage budget of its own, and not built yet.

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
   * - 39
     - Found in use: a DC start hides charge that another input left
     - mi_incb_1's CI to S was 11.8% off the Liberty at ss after A's edge.
     - high
     - A transmission-gate sum with no floating node.
     - make input-order and tests/test_input_order.py.
   * - 40
     - Found in use: GRANT pulses while REQ is low
     - HI's fall pulls GRANT up through MP3 before n1 turns MN4 on.
     - low
     - The library guide says GRANT feeds only clocked logic.
     - Not checked; no requirement limits it.

MSB carry, kit blocks and the split of stage 4
----------------------------------------------

After stage 3a the plan gained the details of the MSB carry comparison, two
blocks of kit cells set beside ours, a definition of the balance figure for
acceptance, a test that holds the sizing loop's extraction to the
characteriser's, and stage 4 split into four parts. The reviewer read the
specification and the changed plan, and tried its cases on a built copy.

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 7 25 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The acceptance bench cannot extract the starting sizing
     - Once the tuned widths are published into mi_majb_1.sch, the start
       drawn from spec/sizing.toml no longer matches the schematic, and
       ``signoff extract`` refuses it, so no balance_vs_start row has a
       figure and the flipped-sign fault fails for the wrong reason.
     - high
     - The bench builds the start in a run folder of its own, with the
       starting widths in the sizing file and in a copy of the schematic,
       and extracts it there like the tuned cell. The fault's build
       publishes and rebuilds before signoff judges.
     - build_start in mirrorcarrysizer/accept.py draws the start in its own
       run folder and extracts it with ``signoff extract -D views=FOLDER``.
       test_start_is_drawn_and_extracted_at_its_starting_widths in
       tests/test_accept.py reads the start's widths back from its extracted
       netlist, and test_a_refused_start_names_the_cell_and_the_reason in
       tests/test_accept_review.py shows what a refused start reports. In
       the CI run of 4a97d3d the balance bench gave every balance_vs_start
       row a figure at tt and ss, and the flipped-sign fault failed
       balance_vs_start_mi_majb_1.
   * - 18
     - The loop measures the balance at other loads than acceptance
     - mi_incb_1's CI to CO arc carries its ripple load of about 6.1 fF in
       the loop, where CO's rise-fall difference is 75 ps, while acceptance
       puts 8.87 fF on every output and finds about 11 ps more for each fF.
       The loop would log a met bound that acceptance misses.
     - medium
     - The balance is measured at the reference slew with the reference load
       on every output in every sensitising side state. Loads of single arcs
       feed the delay term only.
     - test_balance_ignores_an_arcs_own_load in tests/test_sizing_loop.py:
       mi_incb_1's CI to CO names a load of its own, and edges 400 ps apart
       at that load raise the delay term while B stays at the 10 ps of the
       reference load. The test against the acceptance bench's B is stage 4b
       and not built yet.
   * - 19
     - The kit blocks run with our cells inside
     - With block/config.mk the kit twin stops at the dont_touch hook, and
       the synthesised block gets our Liberty through ADDITIONAL_LIBS, which
       the platform hands to ABC, so three mi_majb_1 land in its adder slice.
     - medium
     - Each kit block has a configuration of its own with no ADDITIONAL_*
       setting and none of our hooks. The twin keeps every instance by
       dont_touch.
     - block/twin/config.mk and block/synth/config.mk set no ADDITIONAL_*
       and use only the twin's own dont_touch hooks.
       tests/test_census.py fails a kit block whose routed netlist holds an
       mi\_ cell (test_kit_netlist_with_our_cell_fails) and checks both
       routed kit blocks of the run (test_routed_kit_twin_census,
       test_routed_synthesised_block_census). The twin's census must also
       equal its source cell for cell.
   * - 20
     - The block's SDC replaces the ramp in the MSB carry timing
     - Reading 6_final.sdc keeps buf_2 as the driving cell on inc and the
       1.6 ns input delay, so OpenSTA gives 5.66 ns at cout against
       ngspice's 4.09 ns, a 38% miss. With the ramp, case analysis and load
       alone it gives 4.04 ns at tt, and 6.31 ns against 6.34 ns at ss.
     - medium
     - The MSB carry script reads no SDC of the block and sets the case
       analysis, the ramp on inc and the load on cout itself.
     - block/msb_carry.tcl reads no SDC. The command refuses a report whose
       inc row is not at the reference slew and zero arrival, and
       tests/test_msb_carry.py (test_inc_starts_at_the_reference_slew_and_zero)
       shows it refusing buf_2's slew and a 1.6 ns input delay. signoff's
       msb_carry rows pass at tt and ss.

MSB carry as built
------------------

The MSB carry bench as built takes our cells from signoff's extraction and
splices them into Magic's extraction of the routed block, where the plan
had Magic's extraction alone. A reviewer who had no part in it read the
specification, the plan's section on the routed block and the written
description of the bench, and tried cases on a built copy. Node matching,
the ramp and its thresholds, the load, the held inputs and the measure
windows held under every case tried, among them every swap of two
transistors of equal size in the block's mi_incb_1 and mi_prio_1.

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 7 25 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The comparison can't see the block's wiring
     - Each carry net holds 0.3 to 2.7 fF of wire against a 5.63 fF CI pin.
       With the SPEF's capacitances set to zero the errors at tt are 7.5%
       and 2.8%, and doubled 4.8% and 4.0%. Without Magic's top-level
       capacitors they are 8.5% and 7.0%. All pass the 10% rows.
     - medium
     - The wiring's share of the arrival, with and without parasitics on
       each side, is compared as well. The rows' 10% is the
       specification's and stays.
     - tests/test_msb_carry.py (test_wiring_share_within_a_factor_of_two)
       holds the two shares at tt within a factor of 2 of each other. The
       rise passes (0.236 ns by OpenSTA, 0.372 ns by ngspice). The fall
       misses (0.066 against 0.134 ns), and stays in as a listed miss on
       signoff/pending. Magic's top-level capacitors couple the carries to
       the sum nets, which switch the other way, and into the cells, and
       OpenSTA grounds the SPEF's coupling. The gap is not studied further.
   * - 22
     - A SPEF that annotates nothing on the path is accepted
     - A SPEF cut down to its first net, the tie cell's, is read without a
       warning. OpenSTA then gives 3.80 and 2.16 ns, 7.1% and 2.4% from
       ngspice, and both rows pass.
     - medium
     - The script reports the unannotated drivers after read_spef, and the
       command fails if any of them drives a net of the path.
     - block/msb_carry.tcl and tests/test_msb_carry.py
       (test_spef_of_one_net on the real block, test_annotation_of_the_path,
       test_garbled_annotation).
   * - 23
     - The bench stops once the block holds more of our cells
     - The splice stops on an mi\_ cell that signoff's netlist lacks, and
       the bench names the four central cells only. When stage 5 puts
       mi_buf_2 or the _2 cells into the block, the bench gives no figure.
     - low
     - The bench's cell list names every mi\_ cell of the block.
     - tests/test_msb_carry.py
       (test_bench_names_every_cell_of_ours_in_the_block) fails when the
       block and the list part.

Sizing loop as built
--------------------

A reviewer who had no part in the loop read the specification, the plan's
section on the sizing loop and doc/sizing.rst, and then tried cases on the
code at f8c931b, where mi_majb_1 had been published and its views were still
being rebuilt. The two-corner deck gave the same B, D, E, L and arcs as a
tt-only and an ss-only deck to the last digit, J recomputed from the logged
figures of the last row equalled the logged J, and stubbed runs of up to 200
iterations kept the step rule, the range ends, the tie rule and the stop
rule.

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 7 25 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - A published sizing sits beside views of the start
     - At f8c931b lib/ still held row 0 of the log (B to Y at tt, 256.89
       and 103.50 ps) while the published widths give 235.41 and
       153.18 ps, and the rebuilt LEF's antenna areas differ from lef/.
     - high
     - The landing commits every view rebuilt from the published sizing.
     - signoff's rebuilt check compares lef/, lib/ and verilog/ with the
       views rebuilt from the committed sizing in every CI run, and
       test_loop_agrees_with_the_tt_liberty in tests/test_sizing_runs.py
       fails on a Liberty of other widths (0.2535 against 0.2354 ns on A
       to Y).
   * - 25
     - The search has no switch to pfet_01v8
     - Every p group starts at the one-finger top of 1.00 um, so the search
       can only offer narrower pull-ups, and B ends at 101.65 ps against a
       bound of 20 ps.
     - high
     - Fingered devices came in stage 4c, so every p group can now grow to
       2.00 um. The switch of a whole p strip is stage 4e.
     - test_search_offers_a_strip_switch_to_pfet_01v8 in
       tests/test_sizing_review.py, a strict xfail listed on
       signoff/pending (spec:sizing:svt_switch).
   * - 26
     - The nfets stop at 0.42 um, where the kit draws 0.36 um
     - All three n groups of mi_majb_1 end at 0.42 um while the pull-down
       is still the faster side.
     - medium
     - None. The combined models bin nfet_01v8 from 0.42 um, and an nfet of
       0.36 um stops ngspice with "could not find a valid modelname" (run
       again for this review).
     - test_nfet_below_the_model_bins_is_refused in
       tests/test_sizing_review.py.
   * - 27
     - The leakage term is mostly gmin
     - On one netlist the mean leakage at tt is 11.59 pW with ngspice's
       default gmin and 2.12 pW at 1e-15 S. The gmin part does not move
       with width, so the term barely sees a change.
     - medium
     - The loop's operating points run at a gmin of 1e-18 S. The Liberty
       keeps the default, as signoff re-simulates it.
     - test_leakage_is_the_devices_and_not_gmin in
       tests/test_sizing_review.py: the loop's figure is within 10% of
       the one at 1e-15 S and under 1/1.4 of the default one, and the
       default one equals lib/ within 1%.
   * - 28
     - An arc without both edges at its own load ends in a bare KeyError
     - Made-up edges for mi_incb_1 whose CI to CO at 6.1 fF rises twice
       stop the loop with ``KeyError: 'fall'`` and no candidate named.
     - low
     - Both edges are required in every side state, and any failure of a
       candidate is raised with its widths.
     - test_own_load_edge_missing_is_named in tests/test_sizing_review.py.
   * - 29
     - A run folder under cells/ removes the cell
     - ``size mi_majb_1 --out cells`` deleted cells/mi_majb_1/ before the
       first candidate.
     - low
     - A run folder in or around cells/ is refused, and a run removes only
       the candidate folders and the log of an earlier run.
     - test_run_folder_under_cells_leaves_the_cell_alone in
       tests/test_sizing_review.py.
   * - 30
     - A log test fails once the log is committed
     - test_missing_or_garbled_log_is_refused expected no
       cells/mi_majb_1/sizing.csv in the copy.
     - low
     - The test removes the copied log first.
     - The test itself, in tests/test_sizing_loop.py.

Acceptance as built
-------------------

A reviewer who had no part in the acceptance report read the specification,
the plan's sections on the sizing loop, acceptance and sign-off, and the
code at 002abae, and then tried cases on it. A whole run at tt and ss gave
the start's and the tuned cell's B of the sizing logs to the last digit,
``signoff sim`` of the balance bench gave the same figures as the command,
the start was built at its starting widths, and the kit cells' functions
matched the kit's Liberty. Five findings had a failing case, each written
as a test in tests/test_accept_review.py. None of them moved a figure that
signoff judges.

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 7 25 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The bench's figures of two corners overwrite each other
     - ``accept --figures`` with no corner printed eight figures, the ss
       row over the tt row, so a miss at tt alone exited 0.
     - medium
     - ``--figures`` needs exactly one ``--corner``, and the figures refuse
       rows of more than one corner or a name given twice.
     - test_figures_of_both_corners_do_not_hide_a_tt_miss.
   * - 32
     - A sized cell left out of spec/kit.toml is passed in silence
     - With mi_gp_1's entry removed, the report judged three cells and
       exited 0.
     - medium
     - Every cell of spec/sizing.toml must have a kit cell, or the command
       stops and names it.
     - test_a_central_cell_left_out_of_the_kit_spec_is_not_passed_silently.
   * - 33
     - The tuned cell was whatever build/gds held
     - With the starting widths published and no rebuild, the report
       judged the old 0.42 um netlist as the tuned cell.
     - medium
     - The command draws and netlists the tuned cells from their sizing
       files in its own run folder, as it does the start. signoff's bench
       takes signoff's own extraction of the build.
     - test_tuned_netlist_is_drawn_at_the_published_widths.
   * - 34
     - Two runs of other corners shared build/accept
     - ``accept --corner tt`` and ``--corner ss`` run side by side: the
       second ``signoff extract`` stopped on the first one's folder.
     - low
     - The default run folder is one for each set of corners
       (build/accept/tt, build/accept/tt_ss).
     - test_two_runs_with_the_default_folder_both_finish.
   * - 35
     - A refused start named neither the cell nor the reason
     - A start whose layout did not match its schematic gave "mi_prio_1,
       mi_majb_1: signoff extract failed with exit status 1".
     - low
     - The error gives signoff's FAIL line, its cell and whether the start
       or the tuned cell was refused.
     - test_a_refused_start_names_the_cell_and_the_reason.

Fingers, the model header and the deferred svt switch
-----------------------------------------------------

Before stage 4c the plan moved fingers ahead of the svt switch, included the
model files one by one in every deck and deferred the switch to stage 4e.
One fresh reviewer read the specification, the whole plan and that change.
The three findings below were fixed in the plan before work started, and
stage 4c built them.

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 7 25 24

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - A fingered device in a series stack is not a parallel pair
     - mi_majb_1's A and B pull-up stack at 1.16 um, drawn on one strip as
       VPWR, A, u1, B, Y, B, u2, A, VPWR, holds four 0.58 um devices and an
       extra net against two 1.16 um devices in the schematic. Neither
       netgen setup merges them, so lvs, ``make lvs-kit`` and
       ``signoff extract`` all refuse the cell.
     - high
     - The PCell joins every inner node that fingering splits with an li1
       strap, and the loop draws that same layout.
     - In tests/test_cell_fingers.py, the stacked sizing (every nfet group
       at 0.84 um, every pfet group at 1.16 um) passes signoff's lvs, and
       test_stacked_fingers_match_with_one_net_a_node runs ``make
       lvs-kit``'s check on each central cell and counts as many nets in
       Magic's extraction as in the schematic.
   * - 37
     - The change dropped the search rules
     - Without the pattern-search paragraph a loop steps by 0.01 um, needs
       100 iterations from 1.00 to 2.00 um, and has no rule for a total
       such as 0.74 um that the PCell refuses.
     - medium
     - The paragraph is back and applies to legal totals. A step into the
       nfet hole goes on to the next legal total in its own direction, and
       a refused or failed candidate stops the loop with an error.
     - test_steps_stay_on_the_legal_totals (0.65 and 0.84 um both ways,
       1.00 and 1.01 um, both ends held), test_no_step_lands_in_the_hole,
       test_refused_candidate_names_its_group and
       test_refused_candidate_stops_the_loop in tests/test_sizing_loop.py.
       The logs of the re-tuned cells are stage 4d.
   * - 38
     - Above two fingers most totals cannot be drawn
     - With equal fingers on the 5 nm grid, 2.08 and 2.24 um split into
       thirds of 0.6933 and 0.7467 um, which are either refused and stop
       the loop or drawn off the grid.
     - medium
     - A total is split into fingers that differ by at most 5 nm, each on
       the grid (2.08 um is 0.695, 0.695 and 0.690 um), so only the nfet
       hole from 0.66 to 0.83 um is left.
     - test_every_total_splits_on_the_grid in tests/test_tech.py.
       tests/test_device_fingers.py draws every total from 0.42 to 3.00 um
       of nfet_01v8 and pfet_01v8_hvt as its fingers, runs signoff's drc on
       each end of every finger count (and 2.08 um), and sums the fingers
       of Magic's extraction.
