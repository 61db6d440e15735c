Design review table
===================

This table answers "Design review of the plan (architecture)" and the reviews after it, one row a
finding: DR from its round 1, SR from the second review, RR from the revised plan's review, NU from
new users' runs on fresh clones, RP from the rule proof's review and mutation runs of adsel/, CH
from the characteriser's runs. A
state is done, with its run, or names the step of the plan of record (section 16) that does it and
its signoff/pending row. A **high** finding, left in, gives a wrong chip or sign-off verdict, a
**medium** one a wrong or missing figure, comparison or budget. tt is tt_025C_1v80, ss
ss_100C_1v60, loads lie outside the cell. The template notes are in doc/template.rst.

Runs cited
----------

Runs B to L are ``bash .ci/run`` on a clean clone with ``env -i``, an empty HOME and 8 cores (J on 2),
each ending SIGNOFF OPEN with every failing item on signoff/pending.

.. csv-table::
   :header: run, command, commit, result
   :widths: 9 25 9 57

   B, ``bash .ci/run``, b97e69e, "172 passed, 1 expected failure. rebuilt, drc and abutment pass."
   C, ``bash .ci/run``, c097685, "82 s. 220 passed, 1 expected failure. ``make proof`` 11 s."
   D, ``bash .ci/run``, 219ae97, "99 s. 281 passed, 2 expected failures. Imbalance of einvp_4
   53.8 %, einvn_4 46.3 %, hd's 63.1 and 63.3 % (tt, 122.474 ps, 15.7621 fF)."
   E, ``bash .ci/run``, 391c7fa, "126 s. 339 passed, 2 expected failures. The tree left clean."
   F, ``bash .ci/run``, b8ca8d9, "108 s. 480 passed, 2 expected failures. ``make proof`` 9 s."
   G, ``bash .ci/run``, b8864b3, "160 s. 697 passed, 2 expected failures. Faults 5 of 5. Bench
   figures in the clone's build/signoff/adsel_sc_dh/spec/disturbance/CORNER/post.log."
   H, ``bash .ci/run``, 6860480, "439 s. 777 passed, 2 expected failures. ``make test`` alone."
   I, ``bash .ci/run``, ed444e5, "723 s. 994 passed, 2 expected failures. Characterisation 284 s on 8
   workers. logic, liberty, arcs and rebuilt pass. Faults 7 of 8, the eighth on pending."
   J, "``taskset -c 0,1 bash .ci/run``", ed444e5, "1718 s against 3000. Characterisation 1148 s against
   900, on pending (adsel:budget:characterise). Every other stage within its 2-core budget."
   K, ``bash .ci/run``, f70dab4, "742 s. 994 passed, 2 expected failures. Characterisation 302 s
   against 300, on pending (adsel:budget:characterise)."
   L, ``bash .ci/run``, 864ac73, "819 s. 1022 passed, 2 expected failures. STA agreement bench 48 of
   48 within -0.2 to +0.8 %, in 78 s against 60, cut in cc9a7c9. arcs open on the tool: rows of einvp_4
   and einvn_4."
   T, "``make test``, twice, with these rows added", 9f824a7, "Characterisation 315 s on 8 workers,
   2,259 CPU s. 994 passed, 2 expected failures. logic, liberty, arcs pass at both corners. Faults
   7 of 8, the eighth on pending. rebuilt: no lib/ until ``make views``."
   U, "``pytest tests/test_leakage.py``", 861ca21, "einvp_4 at tt against operating points at gmin
   1e-15 S: !A&!TE 8.307e-05 nW against 8.180e-05, A&TE 0.01615 nW against 0.01615."
   V, ``make three-state``, 0963694, "22 s. The 16 enable figures of einvp_4 and einvn_4 at (4,4)
   within 0.37 ps of ngspice at both corners."
   W, "``klayout -b -r`` with a copy of the kit's sky130A.lydrc, FEOL set true", 1abb626, "No marker
   on build/gds of the five cells, on signoff's abutment/placed.gds, nor on each cell, R0 and MY,
   between eight hd cells in both rows. At c36c48f the cells gave 12, 12, 20, 50 and 20 licon.15
   markers."
   P, "``make proof``, row 4 at 0.30 um in a copy", 6860480, "Names rules/sky130.csv:4 and :8."
   c143969, ``make balance BALANCE_JOBS=2``, c143969, "Tri-state delays, hd's muxes beside Liberty."
   1ede28c, ``make area``, 1ede28c, "einvp_4 and einvn_4 15.01 um2 against hd's 13.76."
   3fd89ac, ``make reports BALANCE_JOBS=2``, 3fd89ac, "mux2i_2's balance beside hd's mux2i_2."
   ccbe986, ``make reports BALANCE_JOBS=2``, ccbe986, "tmux2i_2's balance beside hd's mux2i_2."
   7c05853, ``make test``, 7c05853, "``make area``: mux2i_2 and tmux2i_2 beside hd's mux2i_2."

Findings
--------

.. csv-table::
   :header: id, failing case, severity, fix or reason for none, test or run that covers it, state
   :widths: 5 24 7 22 22 20

   DR1, "pdngen's followpins take the 5.44 um rows for their pitch and put VPWR where hd rows need
   VGND, shorting hd cells and flipped adsel cells.", high, "The flow removes the adsel_dh rows
   before pdngen and creates them again after.", "A flow test of each met1 rail's net against its
   row. signoff ``routed``.", "Grid proc and rail check done in run H
   (tech/openroad/adsel_power.tcl). The block: step 5 (adsel:block:obsmux)."
   DR2, "Generators wrote into the committed views, so ``rebuilt`` compared a file with itself or
   never saw a stale view.", high, "Generators write build/ only and ``make views``
   copies.", "signoff ``rebuilt``.", "Done in run B: 5 of 5 items equal."
   DR3, "On our own site signoff adds neither the kit's tap nor hd neighbours, so the abutment array
   held adsel cells only and drc had no tap (nwell.4).", high, "[library] ``tap`` names
   sky130_fd_sc_hd__tapvpwrvgnd_1 and ``abuts`` names 10 hd cells.", "signoff ``drc`` and
   ``abutment``, the array's labels (83/44).", "Done in run B: drc clean, 90 junctions in 14 rows."
   DR4, "The 2-core budget summed past 60 min, left out installs and tests, and printed no stage
   times.", medium, "One ngspice process per arc, benches only inside signoff.", "Stage times beside
   budgets in .ci/run. ``taskset -c 0,1 bash .ci/run``.", "Stage times in runs B to K. Rehearsal at
   this step: run J, characterisation over (adsel:budget:characterise). Steps 5 and 9
   (adsel:rehearsal:two_cores)."
   DR5, "Magic's sky130 style writes W and L in um with no ``.option scale``, so a dropped-scale
   patch cannot apply and catches nothing.", medium, "The fault writes einvp_4's W and L in 0.005 um
   grid units with no scale line.", "[[fault]] pex_dropped_scale with ``fails = ""pex""``, and
   pex_dropped_scale_extract through ``make extracted``.", "Done in run T. pex gives an error, not a
   fail (CH7)."
   DR6, "The locked imbalance row bounded ours minus hd with max 0. A cell better than hd gives a
   negative figure, and signoff fails a lone max met only by one.", high, "The bench prints the
   margin, hd's imbalance less ours. The locked row is min 0.", "Bench tests with ours better and
   ours worse, in both orders.", "Step 6 (adsel:study:imbalance)."
   DR7, "One value per layer pair can't hold one-direction enclosures (m1.4 and m1.5, licon.5a and
   5c, licon.8 and 8a, li.5) nor ct.1's exact size. The decks differ.", medium, "``sides``,
   ``decks`` and kind ``exact`` in rules/sky130.csv. A past shape counts under its own rule
   only.", "tests/test_rules.py: two sides for one pair, the same sides twice refused.
   tests/test_proof.py: a flag under another rule only is a miss.", "Done in run C."
   DR8, "mux4_2, mux4i_2 and einvp_8 fit only slots that mux4_4 and einvp_4 hold in every bit: used
   in some bits they make bits differ, in none they go unrouted.", medium, "A separately registered
   library lane holds the cells that no bit uses.", "signoff ``routed`` uses every cell. The skew
   study names the bits it covers.", "Step 9 (adsel:block:library_lane)."
   DR9, "OpenSTA adds each driver's own Z capacitance to a tri-state net, hd shifts its table index
   by it and signoff takes the index as the load.", medium, "ngspice places hd's index less hd's own
   Z outside the cell. A timing table's load index adds our own Z capacitance, as hd's. The power
   index is the outside load. The driver-off capacitance is the pin's.", "adsel.sta_agreement:
   OpenSTA against ngspice at (1,1), (4,4) and (7,7). adsel.three_state: Z's pin capacitance against
   a current-charge simulation, within 10 %.", "Done in run L. signoff ``arcs`` places the index
   outside the cell: tool: rows adsel_sc_dh:arcs of einvp_4 and einvn_4."
   DR10, "Every table point in every side state costs 3,136 transients a corner for mux4_4 alone and
   about 125,000 for mux8.", medium, "A five-point side-state screen, the full table for the slowest
   state only (CH2).", "Transients and CPU seconds printed per cell and corner.", "Done in run T:
   mux4_4 1,497 transients at tt."
   DR11, "One DRC run per proof shape: about 80 shapes at 7 s each, three passes with the
   fault.", medium, "At-rule shapes in one cell, past shapes one cell per layer, markers given to
   shapes by place.", "tests/test_proof.py: a marker on another shape, at a zone's edge and 1 nm
   past it, in overlapping zones in either order.", "Done in run C: one drc run of 9 s."
   DR12, "A regular block may have 2 to 5 ps of skew. 20 % of it lies below OpenSTA's print step and
   ngspice's step noise, so the row would judge noise.", high, "Arrivals to 0.1 ps, both chains in
   one deck, ``floor_ps`` printed, an undecided row fails and stays pending.", "The method test: 5
   fF on one bit's net, then on the other, then doubled.", "Step 7 (adsel:study:skew)."
   DR13, "Sizing for equal rise and fall at tt alone drifts at ss.", medium, "Sized for the least
   worst imbalance over the judged corners.", "The imbalance rows at tt and ss.", "Step 6."
   DR14, "OpenROAD's ``eliminate_dead_logic`` removed one driver of every segment with its input
   cone, and Yosys's ``check -assert`` refused the two drivers.", high, "The flow runs neither.
   Yosys elaborates with ``hierarchy`` and ``flatten`` only.", "The flow test counts both drivers on
   every segment. signoff ``routed``.", "Step 5 (adsel:block:obsmux)."
   SR1, "A transmission-gate mux with its data pins on diffusion shorts two observed source nets
   while its select changes (two 3 kohm drivers through 2 kohm gates: about 0.54 V).", high, "An
   inverter on each data input, so data pins see gates only.", "The ``source_disturbance`` bench,
   locked at 10 % of VDD. Its method check and second way (``make disturbance``).", "Done in run H,
   10 ps select edge: 4.08 % of VDD at tt, 4.49 % at ss (mux2i_2). Method check 69.8 % at tt, 63.8 %
   at ss."
   SR2, "One worst arrival per bit hides rise, fall and per-source skew: bit 0 rising and bit 3
   falling can be 65 ps apart where the per-bit worst gives 5 ps.", high, "Skew per source over all
   bits and both edges, re-simulated with those bits' own edges.", "The skew study names the source,
   the bits and the edges. A method test with a rise and fall skewed stage.", "Step 7
   (adsel:study:skew)."
   SR3, "The drawn path gave q equal to the inverted source and no check compared q with the
   sources, so a missing inverter or swapped select bits passed.", high, "Polarity worked out per
   branch, an hd inverter after the segment.", "``q_equals_source``: the routed netlist for all
   eight sel values, both levels. A copy with sel[0] and sel[1] swapped must fail.", "Step 5
   (adsel:block:q_equals_selected_source)."
   SR4, "The imbalance bench named no input, so mux4_4 could pass on A0 while A3 is worse than
   hd.", medium, "Every data input measured, each cell's worst taken before the margin.", "``make
   balance``: each data input, others low then high. tests/test_balance.py: the worst on A0 and on
   A3 of four inputs.", "Done at tt, 122.474 ps, hd's load: mux2i_2 15.9 % (run 3fd89ac), tmux2i_2
   31.2 % (run ccbe986), mux4_4 1.8 % (run G), hd's 72 to 76 %."
   SR5, "Delay, area and energy were never compared with hd, so a cell twice as slow could score a
   better imbalance.", medium, "Delay, energy, pin capacitance and area printed beside hd's. A cell
   worse on any stays pending.", "``make area`` and ``make balance`` fail past 1.25 times hd's
   without a pending row, and on a stale row (tests/test_area.py, tests/test_balance.py).", "Ratios
   in reports/balance.md and signoff/pending (runs 1ede28c, 7c05853, c143969, G). Energy and pin
   capacitance: adsel:study:hd_comparison."
   RR1, "One pmos strip across the rail gave einvp_4 7 sites (17.52 um2 against 13.76). ``tapcell
   -distance 6.9`` left 14 free sites, too few for mux4_4.", high, "Split pmos rows under the rail
   by default, the strip only for one wide pfet. ``tapcell -distance 13.8``, staggered, 29 free
   sites.", "``make area`` beside hd for every cell. The block places every cell.", "Taps in README.
   Split rows done in run D: einvp_4, einvn_4 6 sites. mux4_4 21 sites (run G). Placement: step 5."
   RR2, "The skew at D is not the sampling limit: the hd inverter alone gives 75.1 against 52.1 ps
   by edge, dfxtp_1's setup 71.8 against 142.9 ps.", medium, "The study adds the capture spread per
   source and the inverter's share.", "The skew study's printed capture spread and its method
   test.", "Step 7 (adsel:study:skew)."
   RR3, "OpenSTA adds a three-state driver's own pin capacitance to its own load, so STA is slower
   than ngspice by +13 to +21 ps a stage at tt. hd's table middle is a total load, ours an outside
   one.", medium, "The timing index is the net's total, as hd's, so OpenSTA reads each point at the
   load it was made at. The imbalance bench uses one outside load and slew for both cells, on hd's
   axes.", "adsel.sta_agreement. The imbalance bench against a second simulation.", "Index done in
   run L. Step 6 (adsel:study:imbalance)."
   NU1, "detailed_route stops with DRT-0073 on einvn_4's TE_B in R0 and MX: the tei met1 strap wraps
   the pin, so no mcon with its met1 enclosure fits.", high, "The tei strap runs along the upper
   pmos row and goes up at u 3, clear of TE_B and its track.", "``make route``. tests/test_route.py
   runs the old LEF, tests/cases/einvn_4_te_b_boxed.lef, which must fail naming TE_B.", "Done in run
   E: all four orientations route."
   NU2, "No check saw NU1: drc, lvs and lef pass, and the block that would route it is not
   built.", high, "A routing test (adsel.route) of each cell in R0, MX, MY and R180, failing on
   DRT-0073, a DRC marker, an unwired net or an unreadable log.", "tests/test_route.py: the boxed
   case, a missing LEF, openroad or kit, the log reader's cases.", "Done in runs E to H. Listed
   misses: adsel:check:route_open_net and route_neighbours."
   NU3, "After a cell folder is removed, ``make`` ends SIGNOFF FAIL on rebuilt and ``make views``
   copies the removed cell's views.", medium, "Cells come from cells/cells.csv. ``adsel.cells
   prune`` and ``make views`` remove views and copies of unlisted cells.", "tests/test_inputs.py:
   the views and copies of a cell no longer listed are removed.", "Done in run E."
   NU4, "Bad cell inputs (a folder without a cells.csv row, an unlisted pin, two devices too close)
   gave a traceback or no line.", medium, "Each entry point prints FILE:LINE and the reason and
   exits 1, leaving no view.", "tests/test_inputs.py, on copies of the inputs.", "Done in run E."
   NU5, "Without PDK_ROOT, ``make`` passed on a kit that signoff found by itself, and ``make unit``
   and ``make area`` failed with a KeyError.", high, "The Makefile refuses every target but ``list``
   and ``clean`` without sky130A under PDK_ROOT, with adsel.kit's message.", "tests/test_inputs.py
   (unset and nokit), tests/test_route.py::test_missing_kit_fails_the_run.", "Done in run E."
   NU6, "``make test`` rewrote reports/, so a clean checkout ended dirty and the balance report
   named its run ""with uncommitted changes"".", medium, "Runs write to build/reports/. ``make
   reports`` refreshes the committed copies.", "The clean-tree stage of .ci/run.
   tests/test_proof.py, test_balance.py.", "Done in run E."
   NU7, "The verdict of ``make`` and ``make test`` sat about 80 lines above their end, under
   signoff/pending.", medium, "Both print signoff/pending before ``signoff run``.", "Run E's last
   line of ``make test``.", "Done in run E."
   NU8, "Pending reasons such as ""(step 4)"" pointed into a plan that is not in the
   repository.", medium, "Each reason says what is missing and what brings
   it.", "tests/test_pending.py fails on a step, review id or section number.", "Done in run E."
   RP1, """Proved"" did not carry over to the cells: no proof shape lay where their devices live, so
   a rule no deck checks on scnfet or scpfethvt looked proved.", high, "A ``context`` column: each
   diffusion row is drawn in the periphery and as nfet_01v8 and pfet_01v8_hvt under
   areaid.standardc.", "tests/test_proof.py: a row's contexts and layers, the cells against
   signoff/proof.toml. ``make proof``.", "Done in run F: 62 of 74 pairs proved, 12 listed."
   RP2, "The table had no row for the standard-cell transistor width (0.36 um) nor the diffusion
   contact to a standard-cell gate (0.050 um).", medium, "Rows difftap.2 and licon.11 in context
   areaid.standardc. adsel.draw and the template check hold them.", "tests/test_rules.py.
   tests/test_inputs.py: 0.355 um refused, 0.36 um drawn. tests/test_invariants.py.", "Done in run F
   on both devices. areaid.standardc's cover rests on the template check."
   RP3, "poly.7 on the hvt pfets: Magic skips scpfethvt and KLayout has no poly.7, so 0.245 um of
   diffusion past a pull-up's gate passes every deck.", high, "A 'tool:' miss
   (adsel:proof:poly.7:pfet_01v8_hvt). The template check measures past both sides of every
   gate.", "tests/test_invariants.py: 0.25 and 0.245 um on each side, a built cell's row end cut to
   0.245 um.", "Done in run F: 0.280 and 0.310 um drawn."
   RP4, "difftap.8 on the hvt pfets: the surround rule names pdiff, pfet, scpfet and ppu but not
   scpfethvt.", high, "Magic flags the past shape through its source and drain. The template check
   measures nwell past every p diffusion.", "``make proof``. tests/test_invariants.py: 0.18 and
   0.175 um on each side, a built cell's p diffusion grown.", "Done in run F."
   RP5, "licon.9: psdm drawn exactly 0.125 um around its p diffusion made a check to diffusion at
   0.235 um agree with one to psdm at 0.110 um.", high, "psdm drawn 0.25 um out. Magic measures to
   diffusion, so 'tool:' misses. The template check measures to psdm.", "tests/test_proof.py.
   tests/test_invariants.py: 0.11 and 0.105 um on four sides, both orders.", "Done in run F."
   RP6, "The new pairs showed more rules that no deck checks on the cells' devices (licon.1, nsd.5a,
   psd.5a). A poly contact at licon.14 from p diffusion breaks licon.9.", medium, "'tool:' rows,
   each with a template-check stand-in. licon.14 drawn on n diffusion
   only.", "tests/test_invariants.py: each stand-in at its rule and one step past.
   tests/test_proof.py: a 'tool:' row without one fails.", "Done in run F: every stand-in passes."
   RP7, "The report said markers past the first three only turn a rule into a miss, but in the
   at-rule cell such a marker could hide a failure.", high, "The proof fails on any at-rule marker
   that the report does not place.", "tests/test_proof.py: an unplaced at-rule marker fails, an
   unplaced past one proves nothing.", "Done in run F."
   RP8, "With three contexts in one past cell a layer, markers went unplaced and five pairs showed
   false misses.", medium, "One past cell per layer and device context (23 cells), checked against
   signoff/proof.toml.", "tests/test_proof.py.", "Done in run F."
   RP9, "Seven mutants of adsel/ survived (LEF pin layer, slab merging, nm(), contact span, margin
   test, pending reason, cells.csv stripping). contains() and with_ptap() had no
   case.", medium, "One short test each, seen to fail on its mutant applied by hand and pass on the
   product.", "tests/test_views.py, test_inputs.py, test_balance.py, test_pending.py,
   test_proof.py.", "Done in run F."
   NU9, "``make test`` alone on a fresh clone failed: its unit-test stamp waited for the GDS, not
   the LEFs, and CI built the views first.", medium, "The stamp waits for every view the tests read.
   .ci/run runs ``make test`` alone.", ".ci/run on a clean clone.", "Done in run H."
   NU10, "cells.csv entries built though wrong: ``!SS`` in mux2i_2's function, phase ``centrl``, hd
   neighbour ``sky130_fd_sc_hd__einvp_44``.", medium, "adsel.cells refuses each at its file and line
   before any target. README documents each column.", "tests/test_inputs.py: each refused at its
   line, ``make -n area`` too.", "Done in run H."
   NU11, "A proof failure named neither rules/sky130.csv nor its row. The summary's 62 and 13 added
   to 75 of 74 pairs.", medium, "Each failure names file, line and kit rule. The summary counts
   pairs apart from layers with no rule.", "tests/test_proof.py: each message with its row, the
   summary's counts.", "Done in runs H and P."
   NU12, "The README's block flow lacked ``make_tracks`` (PPL-0021) and grid commands. A grid made
   with the adsel_dh rows in put VPWR where hd rows need VGND, unreported.", high, "tech/openroad/
   adsel_power.tcl: the grid with the rows out and back, and a rail check. README gives the
   commands.", "tests/test_rails.py: rows left in fail, the proc's grid passes. ``make route`` needs
   the check.", "Done in run H: 5 rails on 14 row edges a placement."
   NU13, "mux2i_2's S had one access point in every orientation, and the routing test only printed
   counts.", medium, "The test fails under two. S's li1 reaches track y:11
   too.", "tests/test_route.py: 1 fails, 2 passes, the old LEF fails.", "Done in run H: S 3."
   RP10, "Five mutants survived (seed 20261222): nb row top, li1 run end, hvtp over n diffusion, tap
   height, an excursion at a window's start.", medium, "One test each, seen to fail on its mutant
   applied by hand and pass on the product.", "tests/test_views.py, test_proof.py,
   test_disturbance.py.", "Done in run H: 5 of 5."
   NU14, "This table had grown to 704 lines.", medium, "One row a finding, runs in a list, template
   notes in doc/template.rst.", "tests/test_design_review.py.", "Done in run H."
   NU15, "The hd_comparison row said nothing kept a cell pending on abs(rise - fall) while two rows
   did. No rows for met1 tracks or router effort.", medium, "The row says what is checked. Rows
   adsel:study:met1_tracks and router_effort.", "tests/test_pending.py.", "Done. Both: sizing step."
   NU16, "The kit's KLayout deck sky130A.lydrc flagged licon.15 in each of the five cells and in
   their abutment rows: npc 0.05 um past a poly licon1, 0.1 um required. Signoff's decks don't check
   it.", high, "The rule table's row is licon.15 at 0.1 um. adsel.draw and the npc check of
   adsel/invariants.py read it.", "tests/test_invariants.py: npc 0.095 um past each side. The
   proof's tool: row adsel:proof:licon.15.", "Done in run W."
   SR6, "The disturbance bench ran 4 patterns on mux4_4 and missed 0110, 3.91 against 3.88 % at tt
   in a second simulation.", medium, "Every pattern with a pin high and one low: 14 on mux4_4, 2 on
   the others.", "tests/test_disturbance.py: each pair opposite under every other level.", "Done in
   run H: mux4_4's worst is 0110, 3.91 % tt."
   CH1, "One select arc held both input edges, so its side states crossed: tmux2i_2's S rising and
   falling were 189 ps apart at (7,1), tt.", medium, "A pin that moves the output both ways gets one
   arc of each sense, as hd's.", "tests/test_characterise.py: mux4_4's S0 arcs each of one input
   edge.", "Done in run T."
   CH2, "One pick per edge left a state 5 to 14 ps slower at (1,1) unswept, and near ties flipped
   on print precision.", medium, "The slowest at (4,4) is swept, and any state slower than every
   swept one by 0.25 % of (delay + ramp/2) plus 0.2 ps.", "tests/test_characterise.py: a state
   just past the slack and one inside, a slower state left out.", "Done in run T."
   CH3, "A longest step of ramp/20 made mux4_4's runs about 4 s a transient.", medium, "1/500 of the
   window with trtol 1.", "einvp_4's A arc at tt by hand at a 40 times shorter step: within 0.75
   ps.", "Done."
   CH4, "Enable arcs began at the DC state with Z pulled: einvn_4's TE_B rise read 7 % above
   signoff's, which reaches that state from a driven Z.", medium, "The cell drives Z with the same
   data, is disabled, and Z is pulled to the other rail before the edge.", "tests/
   test_characterise.py: the history's sources step forward, delays from the last crossing.", "Done
   in run T."
   CH5, "Two internal_power groups of one pin add up in signoff's energy check: select energies read
   1.5 to 2 times ngspice's.", medium, "One group a related pin, a select's the mean of its two
   arcs.", "tests/test_liberty_file.py: the select's one group of the mean.", "Done in run T."
   CH6, "Disable arcs without transition tables drew OpenSTA's warning 1210.", medium, "Scalar 0
   transitions, as hd's, said in the library comment.", "tests/test_liberty_file.py.", "Done in
   run T: liberty passes."
   CH7, "signoff's pex reports a netlist in grid units as an error, which its faults check does not
   count.", medium, "A tool: row. The same patch through ``make extracted`` stands in.", "[[fault]]
   pex_dropped_scale_extract.", "Open: adsel_sc_dh:faults:pex_dropped_scale."
   CH8, "A fault built by ``make views-built`` would characterise again, about 6 min, and the lvs
   faults would stop in signoff extract.", medium, "``make layouts``, and ``make layouts pex`` for
   the logic fault.", "signoff ``faults``.", "Done in run T."
   CH9, "The 10 kOhm disable pull holds Z 0.25 to 0.46 V off its rail, and some disable delays are
   negative. Verilog takes none.", medium, "A negative entry is written as 0 with the table's value in
   the path's comment.", "tests/test_verilog.py: a negative entry.", "Done in run T."
   CH10, "gmin 1e-15 S came before each operating point's reset, which brings back 1e-12 S, so
   einvp_4's leakage read up to 152 times its own at tt.", medium, "The option follows each
   reset.", "tests/test_leakage.py.", "Done in run U."
   CH11, "Three-state timing tables were indexed by the outside load, so OpenSTA read them 6.8 to
   7.0 fF heavy, +124 % at (1,1).", high, "The timing index adds Z's own capacitance.", "adsel.
   sta_agreement.", "Done in run L."
   CH12, "No check of ours simulated the enable tables again: signoff's arcs items of einvp_4 and
   einvn_4 stand on tool: rows.", medium, "adsel.three_state simulates all four enable tables at
   (4,4).", "tests/test_three_state.py: a table 7 % off.", "Done in run V."

Documents cited
---------------

- "Magic extraction: device areas and perimeters (ad, as, pd, ps)": why ``extract no all`` (LVS)
  leaves them zero and ``extract do all`` with ``ext2spice -d`` fills them, for step 4.
