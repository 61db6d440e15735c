Design review table
===================

This is the project's table of the findings of "Design review of the plan (architecture)": round 1
(DR1 to DR14), the second review's five cases (SR1 to SR5, SRn being case n) and the review of the
revised plan (RR1 to RR3), the findings of a new user's runs (NU1 to NU8) and those of the review
of the rule proof's contexts (RP1 to RP9). Each row gives the failing case in short, its severity, the fix or the
reason for none, the test or run that covers it in this project, and its state. A state is either
done, with the run that showed it, or the step of the plan of record (section 16) that will do it.
A finding whose part is not built yet also stands on signoff/pending.

Severity:

- **high**: left in, it gives a wrong chip or a wrong sign-off verdict (shorted nets, a missing
  driver, a check that passes what it should fail).
- **medium**: left in, a figure, a comparison or a budget is wrong or missing, but nothing is built
  wrong.

The runs cited below:

- *run B*: ``bash .ci/run`` on a clean clone of commit b97e69e with ``env -i`` and an empty HOME,
  on 8 cores. It ran the unit tests (172 passed, 1 expected failure) and ``make test``, which runs
  ``make area`` and ``signoff run signoff/adsel_sc_dh.toml``. signoff ended SIGNOFF OPEN: rebuilt,
  original, lvs, pex, lef, logic, drc, abutment and faults passed, routed, liberty, arcs and spec
  were open with every failing item on signoff/pending, and lock and goals had nothing to judge
  (the clone has no ../shared/lock beside it, and no [[goal]] has a bound). CI exited 0.
- *run C*: the same command on a clean clone of commit c097685, on 8 cores, in 82 s. The unit tests
  gave 220 passed and 1 expected failure. ``make proof`` took 11 s, of which signoff's drc on the
  proof cells took 9 s, and wrote 37 proved rows and 6 listed misses. ``signoff run
  signoff/adsel_sc_dh.toml`` ended SIGNOFF OPEN as in run B, with faults passing 3 of 3 items, the
  rule-table fault among them. CI exited 0.
- *run D*: the same command on a clean clone of commit 219ae97, on 8 cores, in 99 s. The unit tests
  gave 281 passed and 2 expected failures. ``make balance`` took 15 s and wrote reports/balance.md:
  einvp_4 176.5 ps rise and 101.6 ps fall (53.8 %) against hd's 137.5 and 71.5 (63.1 %), einvn_4
  177.2 and 110.5 ps (46.3 %) against hd's 136.7 and 70.9 (63.3 %), at tt, 25 C, 1.8 V, 122.474 ps
  input slew and 15.7621 fF on Z. ``make area`` gave 15.01 um2 for each cell against 13.76 um2 for
  hd's. ``signoff run signoff/adsel_sc_dh.toml`` ended SIGNOFF OPEN as in run C, with drc, lvs, pex,
  lef, original, logic and abutment passing on both cells and faults passing 3 of 3 items, the
  middle-rail fault among them. CI exited 0.

- *run E*: the same command on a clean clone of commit 391c7fa, on 8 cores, in 126 s. The unit
  tests gave 339 passed and 2 expected failures. ``make balance`` took 15 s with the same figures
  as run D. ``make route`` took 5 s: einvp_4 and einvn_4 routed in R0, MX, MY and R180, 8 of 8
  placements with no DRC marker, with 11, 4 and 6 access points on A, the enable and Z.
  ``signoff run signoff/adsel_sc_dh.toml`` ended SIGNOFF OPEN as in run D, its verdict the last
  line of ``make test``, and the clean-tree stage found ``git status --porcelain`` empty. CI
  exited 0.
- *run F*: the same command on a clean clone of commit b8ca8d9, on 8 cores, in 108 s. The unit
  tests gave 480 passed and 2 expected failures. ``make proof`` took 9 s, of which signoff's drc on
  the 23 proof cells took 6 s: 44 rows drawn in 74 rule and context pairs, 62 proved, 12 pairs and
  one layer listed, and each of the 12 stand-in checks passing on both cells. ``make balance`` and
  ``make route`` gave the same figures as run E. ``signoff run signoff/adsel_sc_dh.toml`` ended
  SIGNOFF OPEN with rebuilt, original, lvs, pex, lef, logic, drc, abutment and faults passing
  (faults 3 of 3, the rule-table fault among them), and lock not applicable (the clone has no
  ../shared/lock beside it). CI exited 0.
- *run G*: the same command on a clean clone of commit b8864b3, on 8 cores, in 160 s. The unit
  tests gave 697 passed and 2 expected failures. ``make balance`` took 35 s, ``make disturbance``
  12 s and ``make route`` 10 s, with 20 of 20 placements of the five cells routed clean.
  ``signoff run signoff/adsel_sc_dh.toml`` ended SIGNOFF OPEN with original, pex, lvs, rebuilt,
  lef, drc, abutment, logic and faults passing (faults 5 of 5, both mux faults among them), spec
  open on the rows on signoff/pending only, the row ``source_disturbance`` met at both corners,
  and lock and goals not applicable (no ../shared/lock beside the clone, no bound on a goal). The
  bench's figures stand in build/signoff/adsel_sc_dh/spec/disturbance/CORNER/post.log of the
  clone. CI exited 0.

Round 1
-------

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 22 20

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - state
   * - DR1
     - pdngen's followpins rails take the 5.44 um rows for their pitch and put VPWR where the hd rows
       need VGND, shorting hd cells and flipped adsel cells.
     - high
     - The flow removes the adsel_dh rows before pdngen and creates them again after, with the same
       name, origin, orientation and sites.
     - A flow test that checks each met1 rail's net against its row. signoff ``routed``.
     - Step 5 (adsel:block:obsmux).
   * - DR2
     - Generators wrote into the committed views, so ``rebuilt`` compared a file with itself or never
       saw a stale view.
     - high
     - adsel.draw, adsel.lef and adsel.verilog write build/ only. ``make views`` copies to lef/ and
       verilog/. Two [[rebuilt]] pairs hold the copies to the built views.
     - signoff ``rebuilt``.
     - Done. In run B, signoff ``rebuilt`` passed 5 of 5 items: the two cell LEF, the site LEF
       and the two Verilog models, each equal to the one just built.
   * - DR3
     - On our own site signoff adds neither the kit's tap nor hd neighbours, so the abutment array
       held adsel cells only and drc had no tap (nwell.4).
     - high
     - [library] ``tap = "sky130_fd_sc_hd__tapvpwrvgnd_1"`` and ``abuts`` naming 10 hd cells.
     - signoff ``drc`` and ``abutment``. The hd cells in the abutment array are read from its labels.
     - Done. In run B, ``drc`` passed on both cells and ``abutment`` found no violation on 90
       side-by-side junctions in 14 rows. The cell-name labels (layer 83/44) of the array
       build/signoff/adsel_sc_dh/abutment/placed.gds, read with gdstk, name the ten hd cells of
       ``abuts``: tapvpwrvgnd_1 (866), mux4_4 and einvn_4 (12 each), dfxtp_1 and mux2i_2 (10 each),
       buf_4, decap_4, einvp_4, fill_1 and inv_2 (8 each).
   * - DR4
     - The 2-core budget summed past 60 min, left out installs and tests, and stage times were not
       printed.
     - medium
     - One ngspice process per arc, benches only inside signoff, budgets of section 14.
     - .ci/run prints nproc, each stage's time beside its budget and the running total. An
       over-budget stage prints OVER and goes on the pending list. The 2-core rehearsal
       ``taskset -c 0,1 bash .ci/run``.
     - Stage times done. Run B on 8 cores: install and unit tests 26 s against
       120 s, views 2 s against 60 s, signoff 21 s against 600 s, whole CI 49 s against 1,320 s. The 2-core rehearsal is due at steps 4, 5 and 9
       (adsel:rehearsal:two_cores).
   * - DR5
     - A dropped-scale fault had no scale line to drop, since Magic's sky130 style writes W and L in
       um with no ``.option scale``. A patch that cannot apply catches nothing.
     - medium
     - The fault writes einvp_4's W and L in 0.005 um grid units with no scale line.
     - [[fault]] with ``fails = "pex"``.
     - Step 4 (adsel:fault:pex_dropped_scale).
   * - DR6
     - The imbalance row bounded ours minus hd with max 0. A cell better than hd gives a negative
       figure, and signoff fails a lone max met only by a negative figure.
     - high
     - The bench prints the margin, hd's imbalance less ours, and the locked row is min 0.
     - Bench tests with ours better and ours worse, in both orders.
     - Step 6 (adsel:study:imbalance).
   * - DR7
     - One value per layer pair can't hold the kit's one-direction enclosures (m1.4 and m1.5,
       licon.5a and licon.5c, licon.8 and licon.8a, li.5) nor mcon's exact size (ct.1). The decks
       check different rules. A bare nwell shape fails nwell.4 for another reason.
     - medium
     - The ``sides`` and ``decks`` columns and the kind ``exact`` in rules/sky130.csv. The proof
       fails a past shape only under its own rule in each deck that checks it. Every nwell shape of
       the proof carries an ntap.
     - tests/test_rules.py: an enclosure with sides all and one with sides opposite load for the same
       pair, the same sides twice is refused. tests/test_proof.py: a past shape flagged under another
       rule only is a miss, and a deck the table does not claim that flags the rule fails.
       reports/rule-proof.md lists the rows no deck checks as misses.
     - Done. The loader part in run B. The proof in run C: 37 of the 42 rows proved, each past shape
       flagged under its own rule by every deck the table claims, and the at-rule cell clean in
       both decks. Six listed misses stand on signoff/pending with what was seen: no deck checks
       the maximum of licon.1, Magic does not check the maximum of ct.1, no deck checks licon.6,
       nsd.5a or psd.5a, and the table has no row for areaid.standardc.
   * - DR8
     - mux4_2, mux4i_2 and einvp_8 fit only slots that mux4_4 and einvp_4 hold in every bit. Using
       them in some bits makes bits differ, using them in none leaves them unrouted.
     - medium
     - A separately registered library lane holds the cells that no bit uses.
     - signoff ``routed`` uses every cell. The skew study names the bits it covers.
     - Step 9 (adsel:block:library_lane).
   * - DR9
     - OpenSTA adds each driver's own Z capacitance to a tri-state net, hd shifts its table index by
       it and signoff simulates at the index as the load: two conventions would disagree.
     - medium
     - The load index is the load outside the cell. The driver-off capacitance is the pin's.
     - signoff ``arcs``. A test of Z's pin capacitance against a driver-off simulation.
     - Step 4 (adsel:check:z_pin_capacitance).
   * - DR10
     - Every table point in every side state costs 3,136 transients a corner for mux4_4 alone and
       about 125,000 for mux8.
     - medium
     - A five-point side-state screen, the full table for the slowest state only, counts printed.
     - The characteriser prints transients and CPU seconds per cell and corner. The budget rows.
     - Step 4.
   * - DR11
     - One DRC run per proof shape (about 80 shapes at 7 s each, three passes with the fault).
     - medium
     - At-rule shapes in one cell, past-rule shapes one cell per layer, markers given to shapes by
       place.
     - tests/test_proof.py: a marker that falls on another shape is not credited, a marker at the
       edge of a shape's zone counts and one 1 nm past it fails the proof, and overlapping zones
       give the marker to the nearer shape in either order.
     - Done in run C: 86 shapes in 12 cells, one ``signoff run signoff/proof.toml --only drc`` of
       9 s, 11 s for the whole ``make proof`` stage. The fault adds two more runs inside signoff's
       faults check.
   * - DR12
     - A regular block may have 2 to 5 ps of skew. 20 % of it lies below OpenSTA's default print step
       and ngspice's step noise, so the agreement row would judge noise.
     - high
     - Arrivals to 0.1 ps, both chains in one deck, ``floor_ps`` printed, an undecided row fails and
       stays pending.
     - The method test: 5 fF on one bit's net, then on the other, then doubled.
     - Step 7 (adsel:study:skew).
   * - DR13
     - Sizing for equal rise and fall at tt alone drifts at ss.
     - medium
     - Each cell is sized for the least worst imbalance over the corners the row judges.
     - The imbalance rows at tt and ss.
     - Step 6.
   * - DR14
     - OpenROAD's ``eliminate_dead_logic`` removed one driver of every segment with its input cone,
       and Yosys's ``check -assert`` refused the two drivers.
     - high
     - The flow runs neither. Yosys elaborates with ``hierarchy`` and ``flatten`` only.
     - The flow test counts both drivers on every segment after routing. signoff ``routed``.
     - Step 5 (adsel:block:obsmux).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 22 20

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - state
   * - SR1
     - A transmission-gate mux with its data pins on the gates' diffusion shorts two observed source
       nets while its select changes (two 3 kohm drivers through 2 kohm gates move each net by about
       0.54 V).
     - high
     - Every mux's data pins see gates only: an inverter on each data input, polarity restored after
       the gates.
     - The ``source_disturbance`` bench with hd drivers on opposite data pins, judged by the locked
       spec row (at most 10 % of VDD). Its method check runs the same deck on a mux2i_2 with no input
       inverters, which must reach twice the limit, and a charge-sharing estimate stands beside it at
       one point (``make disturbance``, in ``make test``).
     - Done in run G. mux2i_2, tmux2i_2 and mux4_4 put an inverter on each data input. The bench
       gives a worst excursion of 4.00 % of VDD at tt_025C_1v80 (tmux2i_2 A0 held at 0, S falling
       in 10 ps) and 4.38 % at ss_100C_1v60 (mux4_4 A1 held at 1, S0 rising in 10 ps, S1 at 1),
       against the limit of 10 %, on the extracted cells with 7.3499 fF on Y and 16.5592 fF on X.
       The method check gives 69.8 % at tt and 63.8 % at ss, and the second way 86.4 % against the
       bench's 69.8 % at one point (reports/disturbance.md). Both pending rows went.
   * - SR2
     - One worst arrival per bit hides rise and fall and per-source skew: bit 0 rising and bit 3
       falling can be 65 ps apart where the per-bit worst gives 5 ps.
     - high
     - Skew per source over all bits and both edges, the largest over sources, re-simulated with
       those bits' own edges.
     - The skew study names the source, the bits and the edges. A method test with a rise and fall
       skewed stage.
     - Step 7 (adsel:study:skew).
   * - SR3
     - The drawn path gave q equal to the inverted source, and no planned check compared q with the
       sources, so a missing inverter or swapped select bits passed every check.
     - high
     - Polarity worked out per branch, an hd inverter after the segment.
     - ``q_equals_source``: the routed netlist simulated for all eight sel values, both levels, the
       other sources opposite. The same with sel[0] and sel[1] swapped in a copy must fail.
     - Step 5 (adsel:block:q_equals_selected_source).
   * - SR4
     - The imbalance bench named no input, so mux4_4 could pass on A0 while A3 is worse than hd.
     - medium
     - Every data input of both cells, each cell's worst input taken before the margin, sizing to that
       figure.
     - Bench tests with the worst on the first and on the last input.
     - ``make balance`` measures every data input of each cell with the select levels that pass it,
       once with the other data inputs low and once high, and takes each cell's worst case before
       the margin. tests/test_balance.py picks the worst on A0 and on A3 of four unequal inputs.
       At commit c143969 (``make balance BALANCE_JOBS=2``, tt, 122.474 ps) hd's mux2i_2 and mux4_4
       ran through the bench, their slowest rise and fall within 12 % of their Liberty. At commit
       3fd89ac (``make reports BALANCE_JOBS=2``, 7.3499 fF on Y) mux2i_2's worst case is A1 with
       S=1, 15.9 % (147.6 and 125.8 ps), against hd's mux2i_2 at 76.2 % on A0 with S=0 and A1
       high, a margin of +60.3 points. With A1 low hd's A0 gives 51.8 %, so the side state sets
       hd's worst. At commit ccbe986 (same command) tmux2i_2's worst case is A1 with S=1 and A0
       high, 31.2 % (201.3 and 146.9 ps), a margin of +45.0 points. With A0 low it gives 7.6 %.
       mux4_4 joins when it is listed. The imbalance study inside signoff at tt and ss: step 6
       (adsel:study:imbalance).
   * - SR5
     - Delay, area and energy were never compared with hd, so a cell twice as slow could score a
       better imbalance.
     - medium
     - The bench prints mean delay, rise less fall in ps, energy per cycle and pin capacitance for
       both cells. ``make area`` prints both areas. A cell worse on any stays on the pending list.
     - The imbalance bench's extra columns, compared at one point with a second simulation.
       ``make area``.
     - ``make area`` fails where a cell over 1.25 times its hd neighbour's area has no adsel:area
       row, and ``make balance`` where a slowest mean delay over 1.25 times hd's has no adsel:delay
       row. A stale row fails in both (tests/test_area.py, tests/test_balance.py). ``make area`` at
       commit 1ede28c gives 15.01 um2 (2.76 x 5.44 um) for each of einvp_4 and einvn_4 against
       13.76 um2 (5.06 x 2.72 um) for hd's, 1.09 times, within, so their area rows went.
       ``make balance BALANCE_JOBS=2`` at commit c143969 gives mean delays of 139.0 and 143.7 ps
       against hd's 104.5 and 103.8 ps (1.33 and 1.39 times) at tt, 122.474 ps slew and hd's middle
       loads of 15.7621 and 15.7354 fF, so adsel:delay:* stay. ``make area`` inside ``make test``
       at commit 7c05853 gives mux2i_2 1.27 times hd's mux2i_2 in area (17.52 um2,
       adsel:area:mux2i_2) and tmux2i_2 1.09 times. ``make reports BALANCE_JOBS=2`` at commit
       ccbe986 gives mux2i_2 1.05 times hd's mean delay and tmux2i_2 1.40 times (182.6 against
       130.1 ps at 7.3499 fF, adsel:delay:tmux2i_2). In run G, ``make area`` gives mux4_4 2.10 times
       hd's mux4_4 (adsel:area:mux4_4), and ``make balance`` gives mux4_4 a slowest mean delay of
       329.3 ps on A0 against hd's 522.2 ps on A3 (0.63 times) at tt, 122.474 ps slew and
       16.5592 fF on X, with a worst imbalance of 1.8 % against hd's 72.4 %. Energy and pin
       capacitance are steps 6 and 8 (adsel:study:hd_comparison).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 22 20

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - state
   * - RR1
     - The pmos drawn as one strip across the rail gives one pfet per gate column: einvp_4 takes 7
       sites (17.52 um2 against hd's 13.76) and mux4_4 would take 16 (40 um2 against 25.02). Taps
       read as ``tapcell -distance 6.9`` leave 14 free sites, so mux4_4 could not be placed.
     - high
     - Split pmos rows under the rail as the default, the strip only where one wide pfet is wanted.
       Taps by ``tapcell -distance 13.8``, staggered, 29 free sites.
     - ``make area`` beside hd for every cell. The block places every cell.
     - Taps: README states ``tapcell -distance 13.8`` and the stagger (done). Split rows: done in
       run D for the template and both drawn cells. einvp_4 and einvn_4 take 6 sites, 15.01 um2
       (2.76 x 5.44 um) against 13.76 um2 for hd's, 1.09 times, down from 7 sites and 17.52 um2.
       Both pass drc, lvs, pex, lef, original and abutment, and both are less imbalanced than hd's
       in the balance bench (reports/balance.md). Their area is within the 1.25 allowance; their
       mean delay stays on the pending list (adsel:delay:*). In run G, tmux2i_2 takes 6 sites on
       the split rows (15.01 um2, 1.09 times hd's mux2i_2). mux2i_2 draws its pmos as strips in 7
       sites (17.52 um2, 1.27 times, adsel:area:mux2i_2). mux4_4 takes 21 sites (52.55 um2, 2.10
       times hd's 25.02, adsel:area:mux4_4): every transmission gate needs both of its select nets
       in the gaps, and a continuous pmos row of its devices has four odd nodes (s0b, s1b, m01,
       m23), so the second-level gates sit between two row breaks of two empty columns each. The
       plan's 14 strips in 16 sites counted no row break: with one finger of each device the strip
       row has four odd nodes and needs at least one break. The split rows did not shorten mux4_4
       in this template. Placement: step 5.
   * - RR2
     - The skew at D is not the sampling limit: the hd inverter alone gives 75.1 against 52.1 ps by
       edge, dfxtp_1's setup 71.8 against 142.9 ps, and clock arrivals differ after CTS.
     - medium
     - The data skew stays the figure. The study adds the capture spread per source and the
       inverter's share.
     - The skew study's printed capture spread and its method test.
     - Step 7 (adsel:study:skew).
   * - RR3
     - OpenSTA adds a three-state driver's own pin capacitance to its own load, so STA is slower than
       ngspice by own capacitance times slope (+13 to +21 ps a stage at tt). The middle of hd's table
       is a total load where ours is an outside one.
     - medium
     - The index is the outside load (section 8). The skew study prints the term beside the raw
       agreement. The imbalance bench uses one outside load and slew for both cells, on hd's axes.
     - The imbalance bench at one point against a second simulation. The skew study's printed term.
     - Steps 4, 6 and 7 (adsel:view:liberty_tt_025C_1v80, adsel:study:imbalance, adsel:study:skew).

Findings of a new user's runs
-----------------------------

A new user placed and routed 16 segments of einvp_4 and einvn_4 with OpenROAD at 47ed7c4, and ran
``make`` and ``make test`` on fresh clones with an empty HOME. Each finding that changed a check or
a test is a row here (NU1 to NU8).

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 22 20

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - state
   * - NU1
     - detailed_route stops with DRT-0073 on einvn_4's TE_B in R0 and MX: the tei strap in met1 wraps
       the pin on its left and top, so no mcon with its met1 enclosure fits over it.
     - high
     - The tei strap runs along the upper pmos row (y:10) and goes up at u 3 to the tei pad, clear of
       the TE_B pin and its track. The pin and every device stay where they were.
     - ``make route``. tests/test_route.py::test_boxed_te_b_pin_fails_in_every_orientation runs the
       old LEF, kept as tests/cases/einvn_4_te_b_boxed.lef, and needs TE_B named in all four
       orientations.
     - Done in run E: einvn_4 routes in R0, MX, MY and R180 with 11, 4 and 6 access points on A,
       TE_B and Z. drc, lvs, pex, lef, original, logic and abutment pass. Area and balance
       figures are unchanged (15.01 um2, 177.2 and 110.5 ps).
   * - NU2
     - No check saw NU1: drc, lvs and lef pass, and the block that would route it is not built.
     - high
     - A routing test (adsel.route, tech/openroad/route_cell.tcl): each cell of cells/cells.csv in a
       small floorplan set up as the block's (``-additional_sites adsel_dh``, rows removed around
       tapcell and pdngen, ``tapcell -distance 13.8``), once in each of R0, MX, MY and R180, every
       signal pin on a port, global and detailed route. It fails on DRT-0073, on any detailed-route
       DRC marker, on a signal net without a wire, on a log it can't read and on a nonzero exit, and
       prints the access points of each pin.
     - tests/test_route.py: the boxed case fails naming TE_B, einvp_4 passes, a missing LEF, a
       missing openroad and a missing kit each fail, and the log reader's cases (garbled, cut short,
       marker, unrouted, counts that disagree).
     - Done in run E. Two misses stay listed: an open inside a wired net
       (adsel:check:route_open_net) and a pin that only an abutting neighbour blocks
       (adsel:check:route_neighbours).
   * - NU3
     - After a cell folder is removed, ``make`` ends SIGNOFF FAIL on rebuilt and ``make views``
       copies the removed cell's LEF and Verilog.
     - medium
     - Cells come from cells/cells.csv. ``adsel.cells prune`` removes built views of unlisted cells
       and ``make views`` removes their committed copies, each named.
     - tests/test_inputs.py::test_views_and_copies_of_a_cell_no_longer_listed_are_removed.
     - Done in run E.
   * - NU4
     - Bad cell inputs give a traceback or no line: a folder without a cells.csv row (KeyError, the
       GDS stays), a pin name cells.csv does not list (the LEF and Verilog disagree), two devices too
       close (no file or line).
     - medium
     - Each entry point prints one line, FILE:LINE and the reason, and exits 1. Views are written
       through a part file, so a failure leaves none. make stops at once on a folder without a row
       or a row without a folder.
     - tests/test_inputs.py, each on a copy of the inputs.
     - Done in run E.
   * - NU5
     - Without PDK_ROOT, ``make`` passes because signoff finds a kit by itself, so the run names no
       kit; ``make unit`` and ``make area`` fail with a KeyError or a bad path.
     - high
     - adsel.kit holds one message. The Makefile refuses every target but ``list`` and ``clean``
       without a PDK_ROOT that holds sky130A, and each entry point and the tests give the same line.
     - tests/test_inputs.py (unset and nokit, through make, adsel.area and pytest),
       tests/test_route.py::test_missing_kit_fails_the_run.
     - Done in run E.
   * - NU6
     - ``make test`` rewrites reports/ on every run, so a clean checkout ends dirty and the balance
       report names its run "with uncommitted changes".
     - medium
     - Runs write to build/reports/. ``make reports`` refreshes the committed copies. .ci/run ends
       with a clean-tree stage that fails on any output of ``git status --porcelain``.
     - The clean-tree stage of .ci/run. tests/test_proof.py and tests/test_balance.py hold each
       report under build/reports/.
     - Done in run E.
   * - NU7
     - The verdict of ``make`` and ``make test`` sits about 80 lines above their end, under
       signoff/pending.
     - medium
     - Both print signoff/pending before ``signoff run``, so the verdict is the last line.
     - Run E's last line of ``make test``.
     - Done in run E.
   * - NU8
     - Pending reasons such as "(step 4)" point into a plan that is not in the repository.
     - medium
     - Each reason says what is missing and what brings it.
     - tests/test_pending.py fails on a step number, a review id or a section number in a reason.
     - Done in run E.

Review of the rule proof's contexts
-----------------------------------

The proof GDS of 47ed7c4 was measured shape by shape at review: every shape sat at its table value
or 0.005 um past it, but none carried areaid.standardc (81/4) and no gate sat under hvtp, while
every transistor of both cells has both. The kit's Magic tech file types such devices as scnfet and
scpfethvt and gives them other rules, or none. A mutation run of adsel/ at review (seed 20261220)
left seven mutants alive for want of a test case. Each finding is a row here (RP1 to RP9).

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 22 20

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - state
   * - RP1
     - "Proved" did not carry over to the cells: no proof shape was drawn where the cells' devices
       live, so a rule that no deck checks on scnfet or scpfethvt looked proved.
     - high
     - rules/sky130.csv gains a ``context`` column. Each row whose shapes hold diffusion is drawn in
       the periphery as before and again as nfet_01v8 and as pfet_01v8_hvt under areaid.standardc,
       the pfet under hvtp in an nwell with its tap. Past shapes lie in one cell per layer and
       device context. reports/rule-proof.md has a context column.
     - tests/test_proof.py: the contexts of a row, the shapes of each context under areaid.standardc
       and hvtp, one context per past cell, and the drawn cells against signoff/proof.toml.
       ``make proof``.
     - Done in run F: 44 rows in 74 rule and context pairs, 62 proved, 12 pairs and one layer
       listed.
   * - RP2
     - The table had no row for the standard-cell context: the transistor width there (0.36 um,
       the plan of record's nfet minimum) and the diffusion contact to a standard-cell gate
       (0.050 um).
     - medium
     - Rows ``diff,width,poly`` 0.36 um (difftap.2) and ``licon1,spacing,poly`` 0.050 um (licon.11)
       in context areaid.standardc. The design-rule manual names the second licon.11a for nfets and
       licon.11b for 0.15 um phighvt, both 0.050 um. The kit's Magic deck reports both as licon.11,
       so the table cites it so. adsel.draw reads the table inside areaid.standardc and refuses a
       device narrower than 0.36 um and a template whose node column leaves a diffusion contact
       closer to a gate than 0.050 um (it leaves 0.070 um). The template check holds every gate,
       pfets too, to 0.36 um.
     - tests/test_rules.py (context rows), tests/test_inputs.py (a 0.355 um nmos and pmos refused
       at their lines, 0.36 and 0.365 um drawn, a contact rule of 0.075 um refused and 0.070 um
       drawn), tests/test_invariants.py (a pfet at 0.36 and 0.355 um).
     - Done in run F: both rows proved on nfet_01v8 and pfet_01v8_hvt, each past shape flagged by
       Magic under its own rule ("Transistor in standard cell width", "Diffusion contact to standard
       cell gate").
   * - RP3
     - poly.7 on the hvt pfets: Magic's overhang rules name pfet, scpfet and ppu but not
       scpfethvt, and KLayout's deck has no poly.7, so 0.245 um of diffusion past a pull-up's gate
       passes every deck.
     - high
     - A listed miss on signoff/pending (adsel:proof:poly.7:pfet_01v8_hvt, a 'tool:' row). The
       template check measures the diffusion past both sides of every gate, nfets too.
     - tests/test_invariants.py: 0.25 and 0.245 um on each side of an nfet, a pfet and a horizontal
       gate, and a row end of each built cell cut to 0.245 um. ``make proof`` runs the check on both
       cells and names it in the report.
     - Done in run F: both cells pass, 0.280 um at row ends and 0.310 um between gates.
   * - RP4
     - difftap.8 on the hvt pfets: the surround rule names pdiff, pfet, scpfet and ppu but not
       scpfethvt.
     - high
     - Drawn as a pfet_01v8_hvt with its nwell 0.175 um off, the past shape is flagged by Magic
       under diff/tap.8 through the source and drain p diffusion, whose edges run on from the
       gate's. In our template every gate's outer edge continues as its own source and drain, so
       the rule reaches the cells' pfets. The template check measures the nwell past every side of
       each p diffusion as well.
     - ``make proof`` (difftap.8 on pfet_01v8_hvt proved). tests/test_invariants.py: 0.18 and
       0.175 um on each side, and a p diffusion of each built cell grown to 0.175 um from the
       nwell at the cell side and at the bottom.
     - Done in run F.
   * - RP5
     - licon.9: psdm was drawn exactly 0.125 um around its p diffusion, so a check of the contact
       to p diffusion at 0.235 um gave the same verdicts as one to psdm at 0.110 um.
     - high
     - The pair draws psdm 0.25 um past its p diffusion. Neither deck flags a contact 0.105 um from
       psdm (0.355 um from the diffusion), which shows that Magic measures to p diffusion. A listed
       miss in the periphery and beside pfet_01v8_hvt, both 'tool:' rows. The template check
       measures every poly licon1 to psdm.
     - tests/test_proof.py: the pair's contact stands the value from psdm and the value plus
       0.25 um from the diffusion. tests/test_invariants.py: 0.11 and 0.105 um on four sides, psdm
       on both sides of a contact in both orders, and psdm of each built cell grown to 0.105 um
       from a poly contact.
     - Done in run F: both cells pass, with two poly contacts per cell exactly at 0.110 um.
   * - RP6
     - The new pairs showed more rules that no deck checks on the cells' devices: the maximum
       licon1 (licon.1), nsd.5a and psd.5a. A poly contact 0.19 um (licon.14) from p diffusion
       breaks licon.9 through psdm's enclosure, so licon.14 can't be drawn there.
     - medium
     - 'tool:' rows for licon.1, nsd.5a and psd.5a in each context, and for the periphery's
       licon.1, ct.1, licon.6, nsd.5a and psd.5a. The template check holds every licon1 and mcon
       to 0.17 x 0.17 um, nsdm and psdm 0.125 um past every diffusion and npc 0.045 um past every
       poly licon1. licon.14 is drawn on n diffusion only. adsel.draw already keeps a poly contact
       0.235 um from p diffusion (licon.9 plus psd.5a).
     - tests/test_invariants.py: each check at its rule and one grid step past it on small cells
       and as a mutation of each built cell. ``make proof`` fails a 'tool:' row without a stand-in,
       a stand-in that finds anything on a built cell, and a miss on the cells' devices whose row
       is not 'tool:' (tests/test_proof.py).
     - Done in run F: every stand-in passes on both cells.
   * - RP7
     - The report said that markers past the first three can only turn a rule into a miss. In the
       at-rule cell such a marker was credited to no shape, so it could hide an at-rule failure.
     - high
     - The proof fails on any marker of the at-rule cell that the report does not place, and the
       report says so.
     - tests/test_proof.py: an unplaced at-rule marker fails, an unplaced past marker proves
       nothing, and the report's sentence.
     - Done in run F.
   * - RP8
     - With three contexts in one past cell a layer, one rule's markers passed three a cell, the
       rest went unplaced and five pairs showed false misses in a first run.
     - medium
     - One past cell per layer and device context (23 cells). ``adsel.proof draw`` fails where
       signoff/proof.toml lists other cells than it draws.
     - tests/test_proof.py.
     - Done in run F.
   * - RP9
     - Seven mutants of adsel/ survived: LEF pin RECTs under another layer, rectangles() never
       merging slabs, nm() truncating, the contact span of two unequal devices, a balance margin
       test of ``< 1``, read_pending cutting the reason, cells.csv fields not stripped. proof.py's
       contains() and with_ptap() had no case either.
     - medium
     - One short test each, every one seen to fail on its mutant applied by hand and pass on the
       product. None stays a listed miss.
     - tests/test_views.py, tests/test_inputs.py, tests/test_balance.py, tests/test_pending.py,
       tests/test_proof.py.
     - Done in run F.

The row adsel:proof:areaid.standardc is restated: the table's rules for areaid.standardc are
proved on both devices, where Magic applies them as its standard-cell rules. No kit rule says where
areaid.standardc itself must lie and neither deck checks its cover, so the cover of each cell rests
on the template check.

Notes on the drawn template
---------------------------

- The template has four device rows: nmos, lower pmos, upper pmos, nmos. The lower pmos row ends at
  y = 2.485 um and the upper one starts at 2.955 um, so a gate column holds four devices with a poly
  cut under the VPWR rail (two poly.8 end caps and poly.2 between them). A gate column with one net
  in both pmos rows runs its poly across the rail. A topology may still draw one pfet across the rail
  as a strip (band p), beside other strips only.
- Each row keeps the edge that faces its rail, so a narrower device leaves its gap taller. adsel.draw
  computes what each gap's poly contacts, bars and li1 rows need and refuses a topology whose widths
  leave less. It stacks two features of other nets only where they come closer in x than poly.2
  (poly) or li.3 (li1).
- The inverted enable (teb in einvp_4, on the pmos gates, and tei in einvn_4, on the nmos gates)
  needs poly contacts over gates of other nets, which a 0.6 um gap can't hold. In einvp_4 the teb
  contact sits over the TE bar beside it and needs 0.455 + 0.21 + 0.225 um, so the bottom gap is
  0.89 um, the bottom nmos row 0.42 um and the lower pmos row 0.90 um. In einvn_4 the tei contacts
  make the gaps 0.79 and 0.875 um.
- Two poly contacts of other nets one gate pitch apart turn their wide licon.8a enclosure along y,
  and the right one moves right until poly.2 and li.3 hold, still covering its gate.
- Nets pass the rail only as poly of one net in both pmos rows, or as li1 at a node column whose
  pmos rows carry one net (teb or tei at u 0, sp at u 4 and u 8, Z at u 6). Each row's shared node
  is strapped in met1 around Z.
- A met1 strap keeps off every pin and the pin's track, so that the router can put an mcon with its
  met1 enclosure over the pin. In einvn_4 the tei strap runs along the upper pmos row and goes up at
  u 3 (NU1). ``make route`` holds each cell to it in all four orientations.
- nsdm stops 0.125 um above the bottom nmos row, at most at y = 1.015 um where hd cells stop, so that
  the hd tap's n+ implant keeps its nsdm.1 spacing from ours (signoff ``drc`` and ``abutment``).
  In einvp_4 it stops at 0.820 um.
- npc is drawn around each poly licon1 only, at least 0.27 um from the cell's sides, so that it
  never meets an hd neighbour's npc strip.
- The GDS is written with a fixed timestamp, so that a rebuild is byte-equal to the last one.
- A transmission gate's two gates are different nets in one column, and a 0.6 um gap can't hold a
  poly contact of each. The mux cells put a gate's nfet in one nmos row only and leave the other
  nmos row empty in that column. The pmos gate then reaches across the gap whose nmos row is empty
  to a poly bar of its net from the neighbouring gate's nfet (adsel.draw draws the reach only where
  that row is empty, tests/test_views.py). So each gap holds one contact per select net.
- mux2i_2 draws its pmos as strips of 1.8 um with nmos rows of 0.6 um, which leaves 0.945 um gaps
  for a li1 row at each level. Its nodes cross the gaps in met1, clear of the select rows in li1.
- tmux2i_2 keeps the split rows with 0.42 um nfets and 0.90 um pfets: its select inverter sits in
  the first column, the enable pair in the second, and sb crosses the bottom gap in met1.
- mux4_4 chains two mux2i_2 cores on S0, mirrored about their shared s0b node, then the S1
  inverter, the second-level gates and the output inverter. The second-level gates' nodes m01, xb
  and m23 share no rail with a neighbour, so the rows break for two empty columns on each side of
  them. m01 and m23 reach them along the pmos-side li1 rows of the two gaps, and xb leaves its nmos
  contact through the empty nmos place beside it. The strips are 1.7 um so that a pin on track
  y = 4.25 um keeps li.3 from the li1 row under it.

The template check
------------------

adsel/invariants.py reads each built GDS back and holds it to the template. ``make unit`` runs it
on every built cell, and tests/test_invariants.py moves each limit one 0.005 um grid step past it,
on small drawn cases and on each built cell.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - item
     - held to
     - from
   * - prBoundary
     - one rectangle, y 0 to 5.44 um, a whole number of 0.46 um sites
     - tech/template.csv
   * - met1 rails
     - VGND at y = 0 and 5.44 um, VPWR at 2.72 um, each exactly 0.48 um tall along the whole cell
       width: no notch, no bulge, no met1 joined to it outside its band, nothing past a cell side,
       each labelled with its own net only
     - tech/template.csv
   * - nwell
     - one rectangle, y 1.305 to 4.135 um, 0.19 um past both cell sides
     - tech/template.csv
   * - hvtp
     - over every pfet gate
     - the devices of the plan of record, section 2
   * - areaid.standardc
     - over the whole cell
     - the plan of record, section 6
   * - li1 pins
     - centred on the hd li1 track grid, at least 0.17 x 0.17 um, wholly inside one li1 piece, one
       label name each, on a net (li1 and met1 joined by mcon) that carries no other label, all pins
       of one name on one net
     - pin size: the smallest li1 pin shape (67/16) of sky130_fd_sc_hd__einvp_4, einvn_4,
       mux2i_2 and mux4_4 in the kit's sky130_fd_sc_hd.gds, 0.17 x 0.17 um, read back by
       tests/test_template.py
   * - gates
     - nfet under nsdm outside nwell, pfet under psdm inside nwell, L at least 0.15 um, W at least
       0.36 um (difftap.2 under areaid.standardc, and the nfet minimum of tech/template.csv)
     - tech/template.csv, rules/sky130.csv
   * - device rows
     - every nfet in the bottom nmos row (diffusion top at most 0.89 um) or the top one (bottom at
       least 4.55 um), every pfet wholly in the lower pmos row (1.485 to 2.485 um), wholly in the
       upper one (2.955 to 3.955 um) or a strip across the rail (1.485 to 3.955 um), measured on the
       diffusion in the gate's column
     - rules/sky130.csv (difftap.8, difftap.9, nsd.5a, poly.8, poly.2) and tech/template.csv
   * - taps
     - no diffusion that would be a well tap, nothing on the kit's tap layer
     - the plan of record, section 2
   * - diffusion past each gate
     - at least 0.25 um clear of poly past both channel edges, over the gate's whole width
     - rules/sky130.csv (poly.7)
   * - nwell around p diffusion
     - at least 0.18 um past every side of each p diffusion, gates included
     - rules/sky130.csv (difftap.8)
   * - poly contacts
     - every licon1 on poly at least 0.11 um from psdm, npc at least 0.045 um past each side
     - rules/sky130.csv (licon.9, licon.6)
   * - cuts
     - every licon1 and mcon exactly 0.17 x 0.17 um
     - rules/sky130.csv (licon.1, ct.1)
   * - implants
     - nsdm and psdm at least 0.125 um past every side of each diffusion they touch
     - rules/sky130.csv (nsd.5a, psd.5a)

The row check measures the diffusion in each gate's column only, so a wider source or drain beside a
gate is not held to its row. The nwell check holds a p drain 0.18 um inside the nwell, but nothing
holds it clear of the poly cut, nor an n drain below its row's limit. Nothing holds an nmos row's
outer edge to the cell edge either.

One case is a listed miss (adsel:check:invariants_pin_net). A pin moved onto a net that carries no
other label is taken as that net's name, because the check reads no schematic.
tests/test_invariants.py keeps the case as an expected failure.

Documents cited
---------------

- "Magic extraction: device areas and perimeters (ad, as, pd, ps)". It says why ``extract no all``
  (LVS) leaves ad, as, pd and ps at zero and ``extract do all`` with ``ext2spice -d`` fills them.
  Step 4's simulation extraction and its ad and as check follow it.
