# Design review table

The project's own table of the findings in "Design review of the plan (architecture), round 1"
(DR1 to DR14), and of the cases of the second review of the plan. Each row names the test or run that
covers the finding in this project and its state: done here, or the step of architecture section 16
that will do it. A finding whose part is not built yet also stands on signoff/pending.

## Round 1

| id | finding, in short | covered by | state |
|---|---|---|---|
| DR1 | pdngen's followpins rails take the 5.44 um rows for their pitch and put VPWR where hd rows need VGND | a flow test that checks each met1 rail's net against its row; signoff `routed` | step 5 (adsel:block:obsmux on signoff/pending) |
| DR2 | generators wrote into the committed views, so `rebuilt` compared a file with itself | adsel.draw, adsel.lef and adsel.verilog write build/ only; `make views` copies to lef/ and verilog/; two [[rebuilt]] pairs in signoff/adsel_sc_dh.toml | done here: signoff `rebuilt` passes 5 of 5 items (2 cell LEF, the site LEF, 2 Verilog) in `signoff run signoff/adsel_sc_dh.toml` |
| DR3 | on our own site signoff adds neither the kit's tap nor hd neighbours | [library] tap = sky130_fd_sc_hd__tapvpwrvgnd_1 and abuts naming 10 hd cells; signoff `drc` and `abutment` | done here: drc passes on both cells between taps; abutment passes on 90 side-by-side junctions in 14 rows. The labels of build/signoff/adsel_sc_dh/abutment/placed.gds name tapvpwrvgnd_1, dfxtp_1, buf_4, inv_2, fill_1, decap_4, einvp_4, einvn_4, mux2i_2 and mux4_4 (read with gdstk at the commit that adds this table) |
| DR4 | the 2-core budget summed past 60 min, and stage times were not printed | .ci/run prints nproc, each stage's time beside its budget of architecture section 14, the running total and signoff/pending; an over-budget stage prints OVER and never fails CI | done here for the stages of step 1; the 2-core rehearsal `taskset -c 0,1 bash .ci/run` is due at steps 4, 5 and 9 (adsel:rehearsal:two_cores) |
| DR5 | a dropped-scale fault had no scale line to drop in Magic's sky130 style | the fault writes einvp_4's W and L in 0.005 um grid units with no scale line; [[fault]] fails = "pex" | step 4 (adsel:fault:pex_dropped_scale) |
| DR6 | a lone max met only by a negative figure fails, so the imbalance row is a margin, hd - ours, with min 0 | bench tests with ours better and ours worse, in both orders | step 6 (adsel:study:imbalance) |
| DR7 | one value per layer pair can't hold the kit's one-direction enclosures nor mcon's exact size; the decks check different rules | rules/sky130.csv has the `sides` and `decks` columns and the kind `exact`; tests/test_rules.py loads an enclosure with sides all and one with sides opposite for the same pair, and refuses the same sides twice | loader part done here; the proof's report of rows no deck checks is step 2 (adsel:study:rule_proof) |
| DR8 | cells that no bit uses would either make bits differ or go unrouted | a separately registered library lane in the block | step 9 (adsel:block:library_lane) |
| DR9 | OpenSTA, hd and signoff would use two conventions for a three-state output's own capacitance | the index is the outside load; the driver-off capacitance is the pin's; a test against a driver-off simulation | step 4 (adsel:check:z_pin_capacitance) |
| DR10 | characterising every point in every side state costs thousands of transients | five-point side-state screen, full table for the slowest only, counts printed | step 4 |
| DR11 | one DRC run per proof shape is too slow | at-rule shapes in one cell, past shapes one cell per layer, markers given to shapes by place; a test with a marker on the wrong shape | step 2 (adsel:study:rule_proof) |
| DR12 | the skew row would be noise below the print step and ngspice's step noise | arrivals to 0.1 ps, both chains in one deck, floor_ps, the 5 fF method test | step 7 (adsel:study:skew) |
| DR13 | sizing at tt alone drifts at ss | size for the least worst imbalance over the judged corners | step 6 |
| DR14 | OpenROAD's eliminate_dead_logic and Yosys's check -assert remove or refuse one driver of each segment | the flow runs neither; the flow test counts both drivers on every segment | step 5 |

## Second review of the plan (the cases of issue 6)

The cases were found by reading the plan; nothing was simulated for them. Each held for the plan as
written. None of the parts they concern is built in step 1, so each rule is written here and in the
part's row of signoff/pending, to be simulated when the part is built.

| case | what fails | rule for the part | state |
|---|---|---|---|
| 1 | a transmission-gate mux with its data pins on the gates' diffusion shorts two observed source nets while the select changes | a mux cell must not connect two data pins through conducting devices at any select value or transition: buffer each data input (or use clocked inverters), restore polarity after; a bench toggles the select with hd drivers on opposite data inputs and bounds the disturbance of each source net | not built yet: mux2i_2 and mux4_4 are step 3 (adsel:cell:mux2i_2, adsel:cell:mux4_4, adsel:study:source_disturbance) |
| 2 | one worst arrival per bit hides rise/fall and per-source skew | the skew study collects each bit's rising and falling arrival for every source, takes the largest latest-minus-earliest over sources, and re-simulates that pair with its own edges; the same for the hd block | not built yet: step 7 (adsel:study:skew) |
| 3 | the drawn path leaves q = !src and no planned check compares q with the sources | draw the polarity-restoring stage in the block; simulate the routed netlist with the cell Verilog for all eight sel values, the selected source at 0 and 1 and the others opposite, and compare q | not built yet: step 5 (adsel:block:q_equals_selected_source) |
| 4 | the imbalance bench names no input, so a cell can pass on its best one | measure every data input of both cells; take each cell's worst imbalance before forming the margin; size to that figure; print the input that set it | not built yet: step 6 (adsel:study:imbalance) |
| 5 | delay, area and energy are never compared with hd, and a slower cell can score better | the imbalance bench also prints delay, rise/fall difference in ps and switching energy for both cells at the same slew and load; the datasheets tabulate them with both LEF areas | area is printed now by `make area` (ours from build/lef, hd from the kit's LEF); delay and energy: steps 6 and 8 (adsel:study:hd_comparison) |

## Notes on the drawn template

- The pmos pair of architecture section 6 is drawn as one diffusion strip that runs under the VPWR
  rail, not as two rows split by it. The VPWR contact columns carry the rail's mcon; the strip gives
  each gate column one pfet (1.66 um in einvp_4 and einvn_4), and no poly contact or li1 row has to
  fit between two split rows.
- Each gap's height is the least that its contents need: adsel.draw stacks two features of other
  nets only where they come closer in x than poly.2 (poly) or li.3 (li1). In einvp_4 and einvn_4 the
  bottom gap holds two poly contacts one above the other (1.075 um) and the top gap two li1 rows
  (0.935 um).
- nsdm stops at y = 1.010 um (and 4.430 um above), inside the 1.015 um that hd cells use, so the hd
  tap's n+ tap implant keeps its nsdm.1 spacing from ours (signoff `drc` and `abutment`).
- npc is drawn around each poly licon1 only, at least 0.27 um from the cell's sides, so that it
  never meets an hd neighbour's npc strip.
