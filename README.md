# adsel_sc_dh: double-height mux and tri-state cells for SKY130

adsel_sc_dh is a small standard-cell library of double-height (5.44 um) multiplexer and tri-state
cells for the SkyWater SKY130 process (sky130A). Its cells abut `sky130_fd_sc_hd` cells in the same
rows. Its first user is the test chip's debug observation block: 16 bits, 8 sources, a registered
16-bit output. The bit-to-bit skew of that path limits how fast the block can be sampled. The library
exists to make that skew small and predictable, and to prove it after routing. Every cell is drawn
in Python with gdstk from a design-rule table and a topology table, and judged by the `signoff`
command.

## General information

| item | value |
|---|---|
| process | sky130A, under `$PDK_ROOT` |
| devices | `sky130_fd_pr__pfet_01v8_hvt` (pull-up), `sky130_fd_pr__nfet_01v8` (pull-down); L >= 0.15 um, nfet W >= 0.36 um |
| cell height | 5.44 um (two hd rows of 2.72 um) |
| site | `adsel_dh`, 0.46 x 5.44 um, SYMMETRY Y, in the project's own site LEF (`lef/adsel_dh_site.lef`) |
| rails | met1, 0.48 um wide: VGND at y = 0, VPWR at y = 2.72 um, VGND at y = 5.44 um |
| wells | one nwell across the middle, y = 1.305 to 4.135 um; p-well below and above |
| taps | none inside a cell; a block places the kit's `sky130_fd_sc_hd__tapvpwrvgnd_1` with OpenROAD's `tapcell -distance 13.8`, which staggers the rows: taps 27.6 um apart within a row and offset by 13.8 um from the rows above and below, so that no diffusion lies over 15 um from a tap (kit rules LU.2, LU.3). A double-height cell meets a tap every 13.8 um across its two rows and fits in the 13.34 um (29 sites) between them |
| rows | four device rows, bottom to top: nmos (from y = 0.275 um, at most 0.89 um), lower pmos (ending at 2.485 um), upper pmos (from 2.955 um), nmos (mirrored). The 0.47 um between the pmos rows is the poly cut under the VPWR rail: two poly.8 end caps and poly.2. A column may draw one pfet across the rail as a strip instead. Poly contacts and li1 rows sit in the gaps between the nmos and pmos rows. nsdm covers the nmos rows (at most to y = 1.015 um, the hd tap's room), psdm the pmos rows, hvtp the n-well band, areaid.standardc the cell A transmission gate's nfet sits in one nmos row only, so that its pmos gate reaches across the gap whose nmos row is empty to a poly bar of its net from the neighbouring nfet |
| pins | li1, centred on the hd li1 track grid: x = 0.23 + 0.46 k um, y = 0.17 + 0.34 k um. A pin's LEF PORT also lists the met1 of its net, where the net crosses a gap in met1 (Y of mux2i_2, X of mux4_4) |
| corners planned | tt_025C_1v80 and ss_100C_1v60 first. The Liberty of both is in `lib/CORNER/`. ff_n40C_1v95 and a temperature sweep come at the next release. |
| timing thresholds | as hd: delay 50 % / 50 %, slew 20 % to 80 % |

## Cells

| cell | function | construction | hd neighbour | state |
|---|---|---|---|---|
| adsel_sc_dh__einvp_4 | Z = TE ? !A : z | tri-state inverter, 4x | sky130_fd_sc_hd__einvp_4 | drawn on the split-row template, 6 sites: GDS, LEF, Liberty, Verilog with delays |
| adsel_sc_dh__einvn_4 | Z = !TE_B ? !A : z | tri-state inverter, 4x | sky130_fd_sc_hd__einvn_4 | drawn on the split-row template, 6 sites: GDS, LEF, Liberty, Verilog with delays |
| adsel_sc_dh__mux2i_2 | Y = !(S ? A1 : A0) | an inverter on each data input, then transmission gates onto Y, 2x | sky130_fd_sc_hd__mux2i_2 | drawn with pmos strips, 7 sites: GDS, LEF, Liberty, Verilog with delays |
| adsel_sc_dh__mux4_4 | X = A0..A3 selected by S1 S0 | an inverter on each data input, a transmission-gate tree, output inverter 4x | sky130_fd_sc_hd__mux4_4 | drawn with pmos strips, 21 sites: GDS, LEF, Liberty, Verilog with delays |
| adsel_sc_dh__tmux2i_2 | Y = !(S ? A1 : A0) | two tri-state inverters sharing Y, 2x | sky130_fd_sc_hd__mux2i_2 | drawn on the split-row template, 6 sites: GDS, LEF, Liberty, Verilog with delays |
| adsel_sc_dh__mux2i_4 | as mux2i_2 | 4x | sky130_fd_sc_hd__mux2i_2 | not built yet, see signoff/pending |
| adsel_sc_dh__mux4i_2 | inverted mux4 | 2x | sky130_fd_sc_hd__mux4_4 | not built yet, see signoff/pending |
| adsel_sc_dh__mux4_2 | as mux4_4 | 2x | sky130_fd_sc_hd__mux4_4 | not built yet, see signoff/pending |
| adsel_sc_dh__ebufn_8 | Z = !TE_B ? A : z | tri-state buffer, 8x | sky130_fd_sc_hd__ebufn_8 | not built yet, see signoff/pending |
| adsel_sc_dh__einvp_8 | as einvp_4 | 8x | sky130_fd_sc_hd__einvp_4 | not built yet, see signoff/pending |
| adsel_sc_dh__mux8_* | 8:1 mux | transmission-gate tree | sky130_fd_sc_hd__mux4_4 | next release, see signoff/pending |

This README gives no delay, power or area figures. A figure must name the run that made it.
reports/balance.md gives the rise and fall delays of every data input of each cell beside its hd
neighbour's, with the run that made them, and signoff/pending the imbalances worse than hd's and the
areas and delays over 1.25 times hd's. Datasheets come later, in doc/datasheets/.

## Quickstart

    make          # the main job: builds every cell's views, prints signoff/pending, then runs signoff
    make test     # builds every view it needs, then unit tests, rule proof, balance bench, disturbance method check, routing test, three-state check, STA agreement bench, area check, junction check, signoff/pending, `signoff run` whole; CI runs it
    make pex      # each cell's simulation netlist from Magic (tech/magic/pex.tcl), into build/pex/CELL.spice
    make extracted  # `signoff extract` on build/pex, ports in CDL order, into build/extracted/CELL.spice
    make lib      # Liberty at every corner from ngspice runs on build/extracted, into build/lib/CORNER/
    make proof    # the rule proof of rules/sky130.csv alone, into build/reports/rule-proof.md
    make balance  # rise and fall of every data input beside the hd neighbour's after extraction, into build/reports/balance.md
    make area     # each cell's LEF area beside its hd neighbour's, and the 1.25 allowance against signoff/pending
    make disturbance  # the source disturbance bench's method check and second way, into build/reports/disturbance.md
    make three-state  # the Liberty's three_state_disable delays, three_state_enable delays and slews, and Z's driver-off capacitance against a second simulation, into build/reports/three_state.md
    make sta-agreement  # each three-state cell's delays and slews as OpenSTA reads them against ngspice with the same outside load, into build/reports/sta_agreement.md
    make route    # each cell placed R0, MX, MY and R180 on a rail-checked grid and routed by OpenROAD, every pin's access points in a table, failing where a pin has fewer than two
    make reports  # fresh proof, balance, disturbance, three-state and STA agreement runs, then their reports copied to the committed reports/
    make list     # every target, one line each
    make clean    # removes build/ and adsel.egg-info/

A fresh machine needs nothing else. `make` creates build/venv and installs the Python packages the
project imports: gdstk, liberty-parser (which reads hd's Liberty in the balance bench) and pytest.
`make` and `make test` print signoff/pending before `signoff run`, so that their last line is
signoff's verdict. `make test` needs no other target first: `.ci/run` runs it alone on its clean
clone, after `make venv`, and takes each stage's time from the `== make stage:` lines it prints.

A run leaves a clean checkout clean. Its outputs go under build/, apart from adsel.egg-info/ from
the editable install and Python's caches, which .gitignore covers. The committed copies in reports/
change only through `make reports`, which a developer runs and commits. `.ci/run` ends by checking
that `git status --porcelain` is empty, and fails with the paths listed where it is not.

## Extraction

We simulate our own extraction of each cell. `make pex` runs Magic with the kit's sky130A.magicrc
on each build/gds/CELL.gds through tech/magic/pex.tcl, and writes build/pex/CELL.spice. Each cell
extracts in its own folder, build/pex/CELL/, so that `make pex -j4` extracts cells in parallel, and
Magic's log of each run is build/pex/CELL/magic.log. The script runs:

- `extract do all`, with coupling capacitance between nets among its options.
- `ext2spice -d`, which spreads each node's junction area and perimeter over every device on the
  node, so that no device is left with ad or as at zero.
- `ext2spice cthresh 0`, which keeps every parasitic capacitance.
- `ext2spice scale off`, so that W and L are in um with no `.option scale` line, as the kit's
  models take them.

signoff/adsel_sc_dh.toml names this netlist in [library] (`extracted = "build/pex/{cell}.spice"`),
so signoff's pex check judges it and the checks that simulate a cell simulate it. `make extracted`
runs `signoff extract`, which matches each netlist against the cell's CDL and writes
build/extracted/CELL.spice with the CDL's port order. Its logs go to build/extract, so that the
report of the last `signoff run` in build/signoff stays. The balance bench reads our cells'
netlists from there and extracts only the kit's hd neighbours itself, so that it writes none of ours
again and leaves the Liberty up to date. LVS keeps signoff's own extraction.

The junction check stage of `make test` runs adsel.junctions on the netlists of `make extracted`: every
device (X or M line) of each listed cell's build/extracted/CELL.spice must have ad, as, pd and ps
above zero. The check fails on a missing netlist, a line it can't read, a missing key, a value that
is zero, negative or not a number, and a netlist with no device. It prints one line per cell when it
passes, with the cell's least ad, as, pd and ps.

The planted fault `pex_dropped_scale` (tests/faults/pex_dropped_scale.patch) makes pex.tcl write
einvp_4's W and L in 0.005 um grid units with no scale line, which is what a dropped scale leaves.
signoff's pex check reports that netlist as an error, not a fail, and its faults check counts only a
fail, so signoff/pending lists the fault with a `tool:` row. `signoff extract` refuses the same
netlist, so `make extracted` stops on it. The fault `pex_dropped_scale_extract` plants the same patch
and expects `make extracted` to print signoff's refusal, which stands in for the pex fail.

## Characterisation

`make lib` runs adsel.characterise on build/extracted/CELL.spice with the kit's models
(libs.tech/combined) at each corner of signoff/adsel_sc_dh.limits.toml, and writes
build/lib/CORNER/adsel_sc_dh__CORNER.lib through the liberty-parser package. `make views` copies both
files to lib/CORNER/, and signoff's rebuilt check holds each copy to the one just built.

- Index: the hd neighbour's 7 x 7 index at the same corner (slews 0.01 to 1.5 ns at tt, to 5.0 ns at
  ss). ngspice places each load outside the cell. At a three-state output that load is hd's index
  less hd's own Z pin capacitance, so that each point is the same outside load as hd's.
- Load index: a timing table's index_2 is the net's total capacitance as OpenSTA sums it. At a
  three-state output that is the outside load plus our own Z capacitance at that corner, as hd
  indexes its three-state tables. The power tables keep the outside load as their index, as hd's
  do. Elsewhere both indices are the outside load.
- Waveform and thresholds: a straight input ramp, slews from 20 to 80 %, delays from 50 % to the
  output's last 50 % crossing. Each edge of a combinational or disable arc starts from the DC
  operating point of the input state before it.
- Runs: one ngspice session for each cell, corner and arc, and one for leakage and capacitances.
  Each loads the models once and loops over its points with `alterparam` and `reset`, on one
  thread, in its own folder under build/char. `--jobs` sessions run at once (`CHARACTERISE_JOBS`,
  default nproc).
- Side states: every input state that shows an arc is tried at five points, (1,1), (1,7), (4,4),
  (7,1) and (7,7). ngspice sweeps the full grid of the slowest state at (4, 4), and of any state
  slower than every swept one by more than 0.25 % of (delay + ramp/2) plus 0.2 ps at another screen
  point. Each delay is the slowest swept state's, and each slew is that of the state whose delay is
  kept. A select moves the output both ways, so it gets one arc of each sense, as hd's.
- Arcs: combinational arcs of every data and select pin, and `three_state_enable` and
  `three_state_disable` arcs from the enable pin. An enable arc's cell first drives Z with the same
  data. A 50 ps edge at 0.1 ns disables it, and a 50 Ohm switch pulls Z to the other rail from 10 ps
  after that edge to 1 ps before the enable edge at 0.6 ns.
- Power: internal power per arc, leakage per input state (`when`), the input pins' capacitance,
  and a three-state output's capacitance with the driver off. OpenSTA adds that capacitance to the
  load of every driver on the net, its own included.
- Input capacitance: the mean of an input's charge over vdd through 50 ps edges, with the grid's
  first load outside the cell. For each start level we take the first input state with the output
  switching and the first with it standing. States run in binary order of the inputs in cells.csv
  order, the first input the most significant bit. An edge with a three-state output disabled before
  or after it counts as standing.
- Definitions: the library's `comment` states how each figure is measured, among them the disable
  delay: Z held at its driven level by the enabled cell, with the load outside the cell and 10 kOhm
  from Z to the other rail, from the enable pin's 50 % crossing to Z moving 10 % of vdd from that
  level.
- Output: each session's transients and CPU seconds, summed per cell and corner.
  `python -m adsel.characterise --rewrite` writes the Liberty again from the last run's
  measurements (build/char/measurements.pickle) without ngspice, which the faults
  `liberty_enable_inverted` and `liberty_outside_index` use.

adsel.verilog writes each model's specify block from the tt Liberty's (4, 4) entries (see the
generator's comment on each path), and the three-state check below compares the disable delays, the
enable delays and slews, and Z's capacitance with a second simulation.

## Tools this project needs

- `signoff`: a tool the project needs and does not ship. It judges what the project built: drc,
  abutment, lvs, lef, logic, rebuilt and the other checks. Its last line is the verdict. Only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending.
  SIGNOFF FAIL exits 1.
- Magic, Netgen, KLayout, ngspice, OpenROAD (with OpenSTA) and Yosys, on PATH. The plan of record
  names Magic 8.3, Netgen 1.5, KLayout 0.30 and ngspice 45.
- `PDK_ROOT`, set to the folder that holds sky130A.
- Python 3.11 or newer as `python3`, GNU make and git. `.ci/run` installs make, git, patch and
  python3-venv with apt where one is missing.

## Layout of the repository

- `rules/sky130.csv`: the design-rule table, one row a rule, each cited by its kit rule name. A
  row's `context` is `periphery` (it holds everywhere) or `areaid.standardc` (it takes the
  periphery row's place inside standard cells, as the transistor width of difftap.2 at 0.36 um).
  adsel.draw and the template check read the table inside areaid.standardc.
- `tech/`: the layer map and the template (rails, wells, rows) as tables.
- `tech/magic/pex.tcl`: the Magic script of the simulation extraction (see "Extraction").
- `cells/CELL/`: each cell's `topology.csv` (device columns, nets, tracks) and `CELL.cdl`, the
  schematic for LVS, kept by hand. `cells/cells.csv` lists each cell's pins, function and hd
  neighbour. It decides what is built: a cell is drawn, checked and routed when it has a row there
  and a folder, and make stops naming the file and line where one lacks the other. `make` and
  `make views` remove the built views and committed copies of a cell that is no longer listed.
  Its columns are below.
- `adsel/`: the Python package: adsel.draw (GDS), adsel.lef (cell and site LEF), adsel.verilog
  (each cell's model, its specify delays the (4, 4) entries of the tt Liberty's tables),
  adsel.area, adsel.ngspice (the one ngspice runner: a deck in, a log and its figures out, one
  thread, a folder a run), adsel.balance (the balance bench), adsel.disturbance (the source
  disturbance bench's deck, its post step, method check and second way), adsel.route (the routing
  test), adsel.junctions (the junction check of the extracted netlists), adsel.characterise and
  adsel.liberty_file (the characteriser and its Liberty writer), adsel.corners (the corners of the
  limits file), adsel.three_state (the three-state check, below), adsel.sta_agreement (the STA
  agreement bench, below), and the checks the project writes itself.
- `tech/openroad/adsel_power.tcl`: the Tcl a block's OpenROAD flow sources for its taps, power
  grid and rail check (see "Using the library in a block").
- `tech/openroad/route_cell.tcl`: the routing test's OpenROAD script, set up as the block's
  floorplan.
- `lef/`, `lib/CORNER/`, `verilog/`: the committed copies of the built views. `make views` makes
  them; signoff holds each LEF and model equal to the one just built, and each Liberty figure
  within 1 % or 0.5 ps of it.
- `benches/`: the committed copy of the source disturbance bench's deck, `disturbance.sp`, which
  adsel.disturbance writes to build/benches/ and `make views` copies. signoff runs it as the
  [[bench]] `disturbance` at each corner on the extracted cells, and its post step
  (`python3 -m adsel.disturbance post`) prints `worst_pct`, which the locked row
  `source_disturbance` judges. hd buf_1 drivers hold the data pins at every level pattern with at
  least one pin high and one low (2 of 4 on the two-input cells, 14 of 16 on mux4_4), so each pair
  of data pins is opposite both ways under every level of the others. signoff holds the copy equal
  to the one just built.
- `signoff/`: `adsel_sc_dh.toml` (the configuration), `adsel_sc_dh.limits.toml` (locked),
  `proof.toml` (the rule proof's cells, for `signoff run signoff/proof.toml --only drc`) and
  `pending` (every open item, one row each with its reason).
- `reports/`: the committed copies of five generated reports, refreshed by `make reports`.
  `rule-proof.md` is the rule proof: for each row of the rule table, a shape at the rule that both
  decks must pass and one 0.005 um past it that each deck the table claims must flag under that
  rule. A row whose shapes hold diffusion is drawn in the periphery and again as each device of the
  cells (nfet_01v8, and pfet_01v8_hvt under hvtp, both under areaid.standardc). `make proof` writes it to build/reports/ and fails on a flagged at-rule shape or on a miss
  that signoff/pending does not list. `balance.md` is the balance bench: `signoff extract` netlists
  of each listed cell and of every hd neighbour, simulated by ngspice in tests/cases/balance.sp as
  adsel.balance fills it, at the middle point of the hd neighbour's tt table. Each data input runs
  with the select levels that pass it and the other data inputs low, then high. `make balance`
  writes it to build/reports/ and fails where a cell's worst case is more imbalanced than hd's, or
  its slowest mean delay over 1.25 times hd's, and signoff/pending does not list it, where a row of
  either kind is stale, or where hd's simulated delays leave its Liberty by more than 20 %.
  `disturbance.md` is the source disturbance bench's method check:
  the bench's deck run by adsel.ngspice on a mux2i_2 with no input inverters
  (tests/cases/mux2i_2_no_input_inverters.spice) at each corner, which must reach twice the limit,
  and a second way to its figure at one point, a charge-sharing estimate from two capacitances
  (tests/cases/disturbance_charge.sp), which the bench must meet within a factor of 1.5. `make
  disturbance` writes it to build/reports/ and fails where either does not hold. `three_state.md`
  is the three-state check and `sta_agreement.md` the STA agreement bench (both below). Each report
  names the commit of its run.
- `tests/`: unit tests; `tests/cases/` holds the inputs the project writes, `tests/fixtures/` files
  from elsewhere, `tests/faults/` the planted faults.
- `doc/`: the design review table (`design_review.rst`), the notes on the drawn template and its
  check (`template.rst`) and, later, the datasheets.
- `Makefile`: every target; `make list` prints them, one line each. `.ci/run` is the CI script.
- `build/`: everything built (venv, GDS, LEF, simulation netlists, Liberty, Verilog, the bench's
  deck, the characteriser's runs in build/char, signoff's reports, the proof, balance,
  disturbance, three-state and STA agreement reports of the last run). Not committed.

## The three-state check

signoff does not simulate three_state_disable arcs again, and its arcs check counts Z's
capacitance twice in our three-state tables (the tool: rows of einvp_4 and einvn_4 in
signoff/pending). So adsel.three_state simulates the disable and enable arcs again, with Z's pin
capacitance beside them. It takes each cell with a three_state expression in cells/cells.csv
and reads build/lib/CORNER/adsel_sc_dh__CORNER.lib at both corners.

- It first checks that the library comment holds the three_state_disable definition and the
  three_state_enable definitions (how a delay and a slew are measured, and the edges before the
  enable edge) that it simulates. A changed or missing definition fails.
- It runs the `signoff extract` netlist in ngspice, one process a cell and corner, with two plain
  transients, and finds each crossing in Python from the waveforms that `wrdata` writes.
- The disable delay at the table's (4, 4) point, with the load outside the cell (the load index
  less Z's capacitance), must lie within 5 % of our figure or 2 ps, whichever is larger. Z's
  capacitance must lie within 10 % of a charge simulation with the driver off.
- The enable arcs' cell_rise, cell_fall, rise_transition and fall_transition at the same point,
  with the same load outside the cell and the history that the library comment states, must lie
  within 5 % of our figure or 2 ps, whichever is larger.

`make three-state` writes build/reports/three_state.md. It fails on a figure past its limit, on a
missing Liberty, cell, arc or table, on an ngspice failure and on a crossing not found.

## The STA agreement bench

A block's skew is read by OpenSTA, so adsel.sta_agreement times each cell with a three_state
expression in cells/cells.csv through OpenSTA and compares it with ngspice. The cell drives Z
alone, enabled, into one capacitor outside the cell.

- Points: the slew and the outside load of the characteriser's grid at (1, 1), (4, 4) and (7, 7),
  at both corners.
- OpenSTA reads build/lib/CORNER/adsel_sc_dh__CORNER.lib, holds the enable with
  `set_case_analysis`, sets the slew with `set_input_transition` and the capacitor with `set_load`,
  and reports each edge of Z with `report_dcalc`. It adds Z's own pin capacitance to the load.
- ngspice runs the `signoff extract` netlist, each edge from the operating point of the data level
  before it, with a straight ramp of slew / 0.6. Each point has its own transient, whose longest
  step is 1 ps, or a thousandth of the ramp where that is longer. We find the crossings in Python.
- Each delay and slew of Z must lie within 5 % of the ngspice figure or 2 ps, whichever is larger.

`make sta-agreement` writes build/reports/sta_agreement.md. It fails on a figure past its limit, on
a missing Liberty, netlist or figure, on an OpenSTA error and on an ngspice failure. The planted fault
`liberty_outside_index` writes every timing table with the outside load as its index, and the bench
must fail on it.

## The cell list

`cells/cells.csv` has one row a cell. Every target but `make list` and `make clean` reads it
first and stops at the first wrong row, naming the file and line.

| column | holds | refused where |
|---|---|---|
| name | the cell name, `adsel_sc_dh__` and the function and drive | empty, or listed twice |
| output | the output pin | empty, or also an input |
| inputs | the input pins, separated by spaces | empty, or a pin named twice |
| function | the output's Liberty expression (`!`, `&`, `\|`, `^`, brackets, 0 and 1) | empty, unbalanced brackets, a character outside the expression's syntax, or a name that is not one of the inputs |
| three_state | the Liberty expression under which the output is high impedance, empty for a cell that always drives | as function, but it may be empty |
| hd_neighbour | the hd cell it is compared with for delay, balance and area | not a MACRO of the kit's hd LEF |
| phase | when the cell is drawn: `central`, `full set` or `release` | any other word |

## Using the library in a block

A block reads our cells beside hd's. It reads the LEFs from the committed `lef/`: the site LEF
`lef/adsel_dh_site.lef` and one LEF per cell, `lef/adsel_sc_dh__CELL.lef`. The Liberty of each
corner is `lib/CORNER/adsel_sc_dh__CORNER.lib`, and a flow reads the corner's file beside hd's
Liberty of the same corner. The Verilog models in `verilog/` carry specify delays from the tt
Liberty. The GDS is never committed: `make` builds it in build/gds, so run `make` before streaming
out.

An OpenROAD flow runs these commands in this order. `$adsel` is this checkout and `$kit` is
`$PDK_ROOT/sky130A`. The die and core areas are examples.

    # LIBRARY
    set hd $kit/libs.ref/sky130_fd_sc_hd
    read_lef $hd/techlef/sky130_fd_sc_hd__nom.tlef
    read_lef $hd/lef/sky130_fd_sc_hd.lef
    read_lef $adsel/lef/adsel_dh_site.lef
    foreach lef [glob $adsel/lef/adsel_sc_dh__*.lef] {
      read_lef $lef
    }
    read_liberty $hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    read_liberty $adsel/lib/tt_025C_1v80/adsel_sc_dh__tt_025C_1v80.lib
    read_verilog block.v
    link_design block

    # FLOORPLAN
    initialize_floorplan -die_area {0 0 40 40} -core_area {5.52 5.44 34.5 32.64} \
      -site unithd -additional_sites adsel_dh
    set tracks [dict create]
    set file [open $kit/libs.tech/openlane/sky130_fd_sc_hd/tracks.info]
    foreach {layer axis offset pitch} [read $file] {
      dict set tracks $layer $axis [list $offset $pitch]
    }
    close $file
    dict for {layer axes} $tracks {
      lassign [dict get $axes X] x_offset x_pitch
      lassign [dict get $axes Y] y_offset y_pitch
      make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
    }

    # TAPS AND POWER
    source $adsel/tech/openroad/adsel_power.tcl
    adsel_power_grid
    adsel_check_rails

    # PLACE
    place_pins -hor_layers met3 -ver_layers met2
    global_placement
    detailed_placement

    # ROUTE
    global_route
    detailed_route

- The tech LEF comes first, then hd's cell LEF, our site LEF and our cell LEFs. The site must be
  read before the cells that name it.
- `initialize_floorplan` needs `-site unithd -additional_sites adsel_dh`. It then makes a row of
  adsel_dh for every two hd rows, R0 and MX in turn. A cell in an R0 row may be placed R0 or MY,
  one in an MX row MX or R180.
- adsel_dh is the library's own site. The kit's tech LEF has a double-height site of the same size,
  unithddbl, which hd's isolating level shifters (`lpflow_lsbuf_*_isowell_tap`) use. Our own name
  keeps those cells off our rows and lets the flow find our rows by name.
- `make_tracks` lays the routing tracks of the kit's `tracks.info` on every layer.
  `initialize_floorplan` makes none, and `place_pins` stops with PPL-0021 ("Horizontal routing
  tracks not found for layer met3") without them.
- `adsel_power_grid` (tech/openroad/adsel_power.tcl) runs `tapcell -distance 13.8 -tapcell_master
  sky130_fd_sc_hd__tapvpwrvgnd_1` (see the taps row above) and the power grid: global connections
  of VPWR, VPB, VGND and VNB, and met1 followpins 0.48 um wide. It removes the adsel_dh rows
  before tapcell and pdngen and creates them again after, also when either stops with an error,
  with the same name, site, origin, orientation, direction, site count and spacing. pdngen's
  followpins would otherwise take the 5.44 um rows for their pitch and put VPWR where the hd rows
  need VGND, and placement and routing report nothing wrong. A flow runs no tapcell of its own. In
  a floorplan whose rows were 6.9 um long, tapcell placed no tap at all.
- `adsel_check_rails` reads the met1 special wires of VPWR and VGND from the database and checks
  every row edge against them. An hd row R0 needs VGND at its bottom edge and VPWR at its top, an
  MX row the reverse. An adsel_dh row covers an R0 and an MX hd row, so it needs VGND, VPWR and
  VGND. Every rail that reaches an edge's y over the row must be the net the row needs there, and
  the rails of that net must cover the row's whole length. Otherwise it stops the flow with an
  error that names each row and y, and OpenROAD running a script exits 1. It stops too when the
  block has no VPWR or VGND net, no met1 rail of either, no row, or a row of another site. It
  prints the rails and row edges it checked.

tech/openroad/route_cell.tcl is a short working example of these steps: the routing test
(`make route`, adsel.route) sources it for each cell and orientation after a settings file that
names the LEFs, the netlist and the floorplan, so that every placement of the routing test runs
the rail check. It reads no Liberty, as the routing test times nothing. build/route/CELL/ORIENT/ holds each run's settings.tcl, netlist and log.
