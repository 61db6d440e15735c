# Working rules for adsel_sc_dh

These rules hold for every change. The plan of record is "adsel_sc_dh: double-height observation-mux
cells for SKY130"; a rule below cites its section there.

## Sign-off

- Sign-off is only through the `signoff` command: `signoff run signoff/adsel_sc_dh.toml` from the
  project's root. `make` and `make test` call it.
- The project writes no runner, parser, judge or wrapper for signoff's checks. It copies none and
  tests none. It may read build/signoff/adsel_sc_dh/report.json.
- The last line of a run is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
  every failing item is on signoff/pending.
- A whole run takes minutes. Start it in the background while working, or use `--only` on some checks.
- Don't edit /opt/signoff. CI has a fresh copy.

## The lock

- signoff/adsel_sc_dh.limits.toml is locked: kind, kit, corners and the specification rows. Nobody
  mends a locked file in this project.
- Copy the lock from the project's root with `rsync -rl --exclude pending ../shared/lock/ .`.
- `signoff run` compares the project with the lock itself. CI never names ../shared.
- signoff/adsel_sc_dh.toml follows the implementation (cells, paths, faults, rebuilt pairs) and
  includes the locked file. Its [limits] may tighten a bar, never loosen one.

## The pending list

- signoff/pending holds every figure not yet met, and every cell, row and fault of the plan not yet
  built (plan of record, section 13).
- One row each: the key (NAME:CHECK or NAME:CHECK:ITEM, * allowed) and its reason.
- A row under which nothing fails is removed.
- A row whose reason starts with 'tool:' says what signoff got wrong or can't serve, what was seen,
  and which smallest own check stands in.
- Where the pending list is locked too, the project's copy may drop or narrow rows, and add only
  'tool:' rows.
- CI prints the list. No release is cut while it holds a row.

## Checks we write

- A check the project writes is product code: the rule proof, the ad/as check of extracted devices,
  the three_state_disable arcs, the studies, adsel/invariants.py. Each has short tests in tests/.
- Each check's tests hold a case just past each limit (one 0.005 um grid step past a rule).
- Where a check picks a worst value, its tests give unequal values in both orders.
- A missing or garbled input must fail, and a test shows that it does.
- A check that can't run fails: a missing file, a crash, a time-out or an unread report is a failure,
  never a pass.

## Planted faults

- A planted fault is a patch under tests/faults/, applied with `patch -p1`.
- Its first lines say that it is a deliberate test bug.
- Each is a [[fault]] entry in signoff/adsel_sc_dh.toml, added with the part it guards (plan of
  record, section 12).

## Test inputs

- Test inputs the project writes go in tests/cases/.
- Files from elsewhere (the kit, another tool's output) go in tests/fixtures/, with a note of where
  each came from.
- Name no process or kit that is not on this machine. A made-up kit in a test is called nokit.

## Time and repeatability

- Speed and memory are benchmark figures that CI prints. They are never timed tests.
- A stage over its budget goes on signoff/pending with its figure and the run that made it.
- One thread per ngspice run (`set num_threads=1`). Fixed seeds. Limits are counts (points,
  iterations), never seconds.
- Never compile with -march=native.

## What is committed

- Commit sources, tables, CDL, tests, and small LEF, Liberty and reports.
- Never commit GDS, waveforms or extraction output (*.gds, *.raw, *.ext, *.spef, *.def, build/).
- A generated file says so in its header: which program wrote it and the command that rebuilds it.
  It is committed in the same commit as its generator.
- `make views` copies the LEF and Verilog of each cell of cells/cells.csv and the site LEF from
  build/ to lef/ and verilog/, and removes the copies of cells no longer listed. It copies the
  source disturbance bench's deck from build/benches/ to benches/ too. A developer runs it and
  commits the copies. CI never runs it; signoff's rebuilt check holds each committed view
  equal to the one just built.

## Writing

- Docs cite a document by its title and section, as "plan of record, section 7".
- Every figure states its corner, load and slew, and the run that made it.
- Use the kit's own names: li1, met1, licon1, nsdm, sky130_fd_pr__nfet_01v8.
- Write 'reviewed', 'verified', 'checked' and words like them only where the work was done in full.
  Otherwise say what was done, and on what.
- No file says a person did what a program did.
