# Uxbal: clockless successive-time-balancing TDC with a 16x8 result SRAM

An 8-bit, 1 µs full-scale time-to-digital converter after the clockless
successive-time-balancing architecture (two buses S and R, binary-weighted
intervals T7..T0 from current sources charging capacitors, comparators KS and
KR, asynchronous control), with a 16x8 SRAM that keeps the last sixteen codes,
on sky130A at 1.8 V. The specification is the table of the implant sensor
team's readout request, copied unchanged into `spec/request-table.md` by
`make spec-copy`; `spec/spec.tcl` reads it and is the one file every check
reads.

## Two commands for a fresh machine

Main job (build and sign off every cell that exists, print its figures against
the specification, the fault table and the unmet list):

    make signoff

Tests (what `.ci/run` calls; the last line is `N passed, N failed`):

    tclsh tests/run.tcl

`.ci/run` installs what the tests use (Debian packages tcl, make, patch, git,
ngspice, netgen-lvs, klayout, python3 where a command is missing, and the
Python package numpy for the behavioural loop's independent check) and runs
the test command. SciPy, which the request allows for figure checks, is not
installed: no check imports it. Magic is not packaged by Debian 13: it is part of this kind of
machine, with the kit in `$PDK_ROOT` (sky130A); the run fails if either is
missing.

## Behavioural model

    tclsh model/stb.tcl -bits 8 -tin 31.9   # one conversion: the code, each bit's deciding event, TR, TS, TC, the trace
    make model WEIGHTS=file.txt              # the loop: transitions, DNL, INL (terminal-based), missing codes, done edge
    make facts                               # the facts of the dissertation's section 4.1, recomputed
    make model-readme                        # regenerates model/README.md (facts, loop cases, benchmark)

model/README.md gives the model's rules, the weights file format and the
figures of the run that generated it.

## Budget

    make budget                              # doc/budget.md: sensitivities, the split of each row, derived cell limits, the sampled Monte Carlo row

`spec/budget.tcl` splits each binding row of the specification between the
blocks (a share each, with a margin) and states the design choices the split
rests on (the enable set-up time, the compensation corner, the k = 0
overhead). `model/budget.tcl` turns the shares into cell limits through the
behavioural loop and writes `doc/budget.md`; the limits the checks judge live
in `spec/cells/<cell>.tcl`, each naming its budget key, and
`tests/test_budget.tcl` fails if one is looser than the budget or its row.
`make check CELL=comparator` also runs the comparator's ramp delays through
the loop per corner (`model/cell_loop.tcl`); `make readme CELL=<cell>`
writes a cell's figures into its README from its last check.

## Per-cell flow

    make gds   CELL=comparator   # Magic draws the layout from cells/comparator/layout.tcl
    make drc   CELL=comparator   # Magic drc(full) + the kit's KLayout deck + the guard-ring check
    make lvs   CELL=comparator   # netgen with the kit's setup + the port-order check
    make pex   CELL=comparator   # Magic extraction with parasitic capacitance, the capacitance held (below)
    make sim   CELL=comparator   # every bench, schematic and extracted, at the CI corners
    make check CELL=comparator   # figures against spec/spec.tcl, worst over corners
    make corners CELL=comparator # the nine corners (tt, ss, ff at -40, 27, 85 °C)
    make uses  CELL=comparator   # extracts the cells whose netlists its benches include (the reference)
    make capcorners              # the reference's T0 with a real MIM unit at the kit's capacitor corners (printed)

Corners and temperatures. The specification's range is tt, ss and ff at
-40 to 85 °C. `make check` and `make signoff` judge the five CI corners (tt
27 °C; ss and ff at -40 and 85 °C; `make corners`: the nine of tt, ss, ff
at -40, 27, 85 °C), except the operating-point benches (the reference's
`dc`, the comparator's `supply`), which run over a temperature grid at each
process of those corners, -40 to 85 °C in 5 °C steps and 27 °C
(`spec/spec.tcl`, `bench_sweep`), and are judged at every point of it: a
figure that the design makes flat over temperature, such as the
reference's T0, has its worst inside the range (the worst column of
`cells/reference/README.md`'s figure table names the point). The transient
benches (delays, settling, mismatch) run at the corners alone: a
transient figure whose worst lies between them is not found by the
sign-off, and no check shows that none does.

Idle currents are leakage, read by the method of `spec/spec.tcl`
(`LEAKAGE`: at gmin 2e-15 S, with gmin's share of the reading judged at
every corner): at ngspice's default gmin the reading below 85 °C was
mostly gmin's own current.

The cells are `reference` (threshold and bias) and `comparator`; the
comparator's benches take VREF and their bias from the reference's extracted
netlist, so the reference is extracted first (`make sim` does it through
`make uses`; `make signoff` signs the reference off first).

`gds` writes `build/<cell>/<cell>.gds` (and the drawing's `.mag`, for
looking at it in Magic). `drc`, `lvs` and `pex` read that GDS, each into a
fresh Magic in its own emptied folder `build/<cell>/from_gds/<step>`, so what
is signed off is the file that is handed over; none of them reads the `.mag`.
The ports are the GDS's pin texts (text on a pin purpose, or inside a
pin-purpose shape such as met1 68/16), in the order of the port index that
`gds` writes on each pin text as a GDS property (attribute 61); other texts
are plain labels. So a GDS that another tool (KLayout) has read and written
back signs off the same; one whose pin texts lost that property fails.

The extracted capacitance is held by `pex` itself (`flow/capcheck.tcl`;
bounds in `spec/spec.tcl`, `PEX_CAP`), net by net, two ways. First, the
netlist must keep what Magic's extraction found: each net's total in the
netlist against the sum of the `.ext` file's capacitances on it, within
0.1 % (or 0.002 fF). A capacitor that `ext2spice` leaves out, such as all
those under a threshold (`ext2spice cthresh 0.5`), fails this on every net
it touches. Second, each net's total must lie within 25 % of an estimate
made another way: KLayout reads the same GDS (`flow/cap_estimate.drc`) and
the estimate sums plates, fringe and sidewall coupling with the kit's
coefficients from its Magic tech file. That catches a loss inside Magic's
extraction (`extract no coupling` fails it on both cells). What it does
not catch, said plainly:
- A smaller loss inside the extraction itself. On both cells' GDS of
  3428457 (`make pex`), the extracted totals lay at 0.85 to 1.18 times
  the estimate; the layout figures of each cell's README give the present
  least and greatest. A loss spread evenly over every capacitor would be
  caught only past 12 % on the reference and past 19 % on the comparator.
  Such a loss moves judged figures: with every capacitor of the
  comparator's extraction at 75 % of its value, `od_delay_5mV` at tt
  27 °C read 14.65 ns against 17.17 ns (-14.7 %), and at 125 % it read
  19.69 ns. That was a one-off run of `flow/sim.tcl -dut` on scaled
  netlists at 3428457, not a test. On the comparator's GDS of 3428457,
  case c-003 (below) holds the method to 2 %.
- Any change to the supplies' totals. VDD and VSS are not judged against
  the estimate, whose simple model misses them by up to 2.5 times; the
  first check still holds them.
- The rc mode (`flow/pex.tcl CELL rc`) fails the first check. It writes
  each signal net's substrate capacitance again (some 84 % more than the
  extraction found), so it is not used.
- A cell with subcells. Its `.ext` files are not summed, so it fails the
  first check until they are.
- A net that carries no label. It cannot be matched to the estimate, so
  it fails the second check.

Case c-003 (`tests/test_cases.tcl`) holds the method itself.
Extracting the comparator's GDS of 3428457 must give its thirteen net
totals within 2 %. The test rebuilds that GDS from the commit's sources and
checks it against the case's digest, so it needs the commit in the clone's
history. A change to the method that moves any of them further
fails CI, whatever the design's present layout.

Everything is written under `build/` (never committed). `make sim` runs one
ngspice thread a run and one run folder a worker, fanned out over the cores
(`JOBS=N` to limit).

## Listed limits and the ratchet

A cell limit with `-status unmet` in `spec/cells/<cell>.tcl` is a listed
limit: judged and printed, the cell off the signed-off list while it fails,
the check still passing. Two things keep it from hiding:

- **Met now.** When the cell meets a listed limit at every corner it is
  judged at, the check prints `MET NOW: <cell> <figure>, make it a gate` and
  fails until the limit's status is changed to `gate`. The same holds for a
  binding row of the specification once the converter measures it: the
  unmet list prints `MET NOW: row ...` and the test run fails until the row is
  in `ROWS_GATED` (`spec/spec.tcl`); a gated row missed fails.
- **Never worse.** Each listed figure is held, per view and corner, to its
  best recorded value in `spec/best/<cell>.tcl` (tolerance `RATCHET_TOL` in
  `spec/spec.tcl`, with its reason). Worse than that fails the check.

      make best CELL=comparator          # records the better of each listed figure's recorded and last-checked value
      make best CELL=comparator RESET=1  # records the last check's values as they are (a trade made on purpose; say so in the commit)

`make best` reads the last `make check` at the CI corners of committed
sources, and names that commit in the file.

## CI's time

    make ci-time                 # .ci/run on a fresh clone of HEAD pinned to two cores; writes doc/ci-time.md

The test run logs every ngspice run and test case (`flow/costs.tcl`) and
prints, at its end, the table of where the time goes. Each cell's share of
one CI run is a count of ngspice runs and of ngspice's iterations
(`spec/ci.tcl`), held by the test run; wall time is printed, never gated.
`spec/ci.tcl` also holds the guard against a hung simulator (ten times the
slowest run measured on two cores at commit d77def8); a run that reaches it fails, naming its
bench, view and corner. `doc/ci-time.md` gives the two-core time, the table,
and the plan for the cells still to come. Its time and its table are those
of the commit the file names, measured there by `make ci-time`; CI does
not remake them, so after a later change to the tests they are that
commit's, not the present ones. The file gives the machine's load during
its run too: the time on two cores grows when the machine's other cores
are busy (an issue measured 47 min 40 s at commit 2939439, pinned to two
cores with the others busy, where that commit's file gave 26 min 50 s
measured at 860819e).

## Layout of the repository

- `spec/`: the copied table, `spec.tcl` (rows, their reading, corners, the
  ratchet's tolerance, the gated rows), `best/<cell>.tcl` (the listed
  figures' best recorded values, written by `make best`), `ci.tcl` (the
  cells' CI shares and the hung-simulator guard),
  `cells/<cell>.tcl` (each cell's limits with the row each serves, why, and
  the budget key it comes from), `budget.tcl` (the split of the rows),
  `items.tcl` (what the request asks for, for the unmet list).
- `doc/`: `budget.md`, generated by `make budget`; `ci-time.md`, generated
  by `make ci-time` (the time of the commit it names, which CI does not
  remake; its plan section from `doc/ci-plan.md`).
- `cells/<cell>/`: schematic netlist, Magic drawing script, benches, README.
- `model/`: the behavioural model of the balancing algorithm (`stb.tcl`), its
  weights file (`weights.tcl`, `mkweights.tcl`), the loop (`loop.tcl`), the
  facts (`facts.tcl`) and the report (`report.tcl`, writing `README.md`).
- `flow/`: the Tcl scripts behind the make targets, and two KLayout scripts
  (`guard_ring.drc`, the guard-ring check; `cap_estimate.drc`, the layout's
  geometry for the capacitance estimate).
- `tests/`: `run.tcl` and the `test_*.tcl` files; `cases/` holds test inputs
  the project wrote, `fixtures/` files from elsewhere (among them copies of
  the request and the dissertation, made by `make fixtures`, so that a clone
  alone runs the tests), `faults/` the planted
  faults (patches applied to a copy of the repository by the tests),
  `indep/` the independent checks (the loop's histogram check in Python with
  numpy).

## Status

See the unmet list printed at the end of `make signoff` and of the test run:
the converter, the SRAM and the views are not built yet. The reference cell
is laid out, extracted and meets its limits at the CI corners (its
operating-point figures over the temperature grid) but two: its settling
after EN and the sigma of T0 over mismatch (listed limits, printed with
their figures and held to their best recorded values). Its active current
at tt, judged over the grid, is closest to its limit at -40 °C (the figure
table gives the margin). The comparator
cell is laid out and extracted but not signed off: against the budget's
limits its delay residual over corners, its k = 0 delay (alone and just
after EN) and its recovery (delay and OUT's fall time) miss (listed limits,
printed with their figures and held to their best recorded values), and its
offset bench, its ramp bench over the supply and its kickback bench
(`vref_charge`) are not built. The transient benches of both cells run at
the five CI corners alone (Corners and temperatures, above). The behavioural
model with its loop is in model/, the budget in doc/budget.md.
