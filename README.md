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

## Per-cell flow

    make gds   CELL=comparator   # Magic draws the layout from cells/comparator/layout.tcl
    make drc   CELL=comparator   # Magic drc(full) + the kit's KLayout deck + the guard-ring check
    make lvs   CELL=comparator   # netgen with the kit's setup + the port-order check
    make pex   CELL=comparator   # Magic extraction with parasitic capacitance
    make sim   CELL=comparator   # every bench, schematic and extracted, at the CI corners
    make check CELL=comparator   # figures against spec/spec.tcl, worst over corners
    make corners CELL=comparator # the nine corners (tt, ss, ff at -40, 27, 85 °C)

Everything is written under `build/` (never committed). `make sim` runs one
ngspice thread a run and one run folder a worker, fanned out over the cores
(`JOBS=N` to limit).

## Layout of the repository

- `spec/`: the copied table, `spec.tcl` (rows, their reading, corners, the
  cell-level limits with the row each serves and why), `items.tcl` (what the
  request asks for, for the unmet list).
- `cells/<cell>/`: schematic netlist, Magic drawing script, benches, README.
- `model/`: the behavioural model of the balancing algorithm (`stb.tcl`), its
  weights file (`weights.tcl`, `mkweights.tcl`), the loop (`loop.tcl`), the
  facts (`facts.tcl`) and the report (`report.tcl`, writing `README.md`).
- `flow/`: the Tcl scripts behind the make targets.
- `tests/`: `run.tcl` and the `test_*.tcl` files; `cases/` holds test inputs
  the project wrote, `fixtures/` files from elsewhere (among them copies of
  the request and the dissertation, made by `make fixtures`, so that a clone
  alone runs the tests), `faults/` the planted
  faults (patches applied to a copy of the repository by the tests),
  `indep/` the independent checks (the loop's histogram check in Python with
  numpy).

## Status

See the unmet list printed at the end of `make signoff` and of the test run:
the converter, the SRAM and the views are not built yet; the comparator cell
is the first signed-off block, and the behavioural model with its loop is
in model/.
