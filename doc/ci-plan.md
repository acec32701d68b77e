## The plan: CI within 40 minutes on two cores, with the cells still to come

(This section is `doc/ci-plan.md`, copied into `doc/ci-time.md` by `make
ci-time`; the figures it rests on are the generated ones above, of the
commit they name. A figure written in this section names the commit whose
run gave it; none is remade by `make ci-time`.)

**The budget.** The landing limit is 60 minutes; the plan holds CI to 40 on
two cores, so that a slower landing machine or a cell that overruns its
share still lands. What CI runs is fixed by the request: every bench in its
short form at the CI corners (typical and the four process-temperature
extremes), every figure judged after extraction, an independent simulation
for every figure the check reports, the fixed fault list, every layout gate
with its planted cases. None of these is dropped to save time; what is cut
is simulation that was repeated, finer or longer than its figure needs, or
not judged.

**What this issue cut, and how** (each measured against the profile of the
same tests before the change; those measurements are in the closing note
of the issue that made this plan, and the figures kept here name their
commit):

1. *Planted faults at their own corners, against the sign-off's runs.* Each
   fault of `tests/faults/list.tcl` now names the corners it simulates at
   (where its figures show it; tt 27 °C wherever a figure is taken from it),
   and runs only the benches its gate reads. Its unpatched figures are the
   sign-off's own runs of the same CI run (`test_faults.tcl` starts after
   `test_design.tcl`), read again by `check.tcl`, never simulated again; the
   reference's extraction that the comparator's benches include is copied
   from the sign-off when a patch leaves the reference alone. Before, every
   figure fault simulated all five CI corners twice (patched and unpatched);
   now it takes one to four runs.
2. *CI's short form in the extracted view.* Every cell limit is judged on
   the extracted layout; the schematic view was simulated beside it at every
   CI corner and judged nowhere. CI now runs the sign-off's benches, its
   check and the independent comparisons in the extracted view (`CI_VIEWS`
   in `spec/ci.tcl`); `make sim`, `make corners` and `make signoff` still
   run both views, and the cells' READMEs give both (`make readme` after
   such a run). A fault planted in the schematic is still simulated in the
   schematic, patched and unpatched, at its own corners.
3. *No finer step than a figure needs.* The comparator's recovery bench ran
   at a 20 ps maximum step over 900 ns; at commit d77def8 its figures at
   50 ps agreed within 0.25 % with those at 20 ps, with 2.5 times fewer
   iterations (the bench says how this was measured). Its independent deck
   keeps the fine step and checks it.
4. *DC figures from the operating point.* The reference's dc and mismatch
   benches and their independent decks read `.op` (EN held high) instead of
   a 20 µs transient, whose readings were not settled (at commit eba612a,
   which made the change, T0 read that way was 0.4 to 1.8 % short of the
   operating point's over the CI corners and supplies).

**What one cell may cost.** A cell's share of a CI run is a count, held by
`tests/run.tcl` from the cost log (`spec/ci.tcl`): its ngspice runs (the
sign-off benches at the CI corners in CI's views, `CI_VIEWS`: the
extracted one; the operating-point benches over the temperature grid, one
run a process; its independent decks, its planted faults and the cases
that issues name) and the ngspice iterations they take. The shares of the
reference and the comparator are what they spent in the two-core run of
commit d77def8, with a margin for the numerical drift of the iteration
count under harmless changes (its measurement is in `spec/ci.tcl`). The
headroom left under 40 minutes, divided among the cells still to come (the
`cell` items of `spec/items.tcl` not yet built), is each new cell's
allowance, given above in minutes of the two cores; set beside the
comparator's cost in the same table, it is a small fraction of it. How that
is held down:

- **Simulate the cell once a corner and view, not once a figure.** One
  deck a bench, several figures a deck; a DC figure from `.op`; a transient
  only as long as its figure needs (a settling figure shows it settled by
  two readings, not by a longer run).
- **Small stand-ins around the cell.** A bench includes a neighbour cell's
  extraction only where the figure depends on it, and two instances of a
  cell share one neighbour where the converter does (one reference feeds
  both comparators through its two legs). Today's comparator benches still
  give each comparator its own reference; sharing them is the comparator's
  redesign issue's first saving.
- **Faults at one or two corners.** A planted fault names the corners its
  figures show it at; its unpatched figures are the sign-off's.
- **Long runs outside CI.** All nine corners (`make corners`), the full
  Monte Carlo (`make mc`) and the converter's full transfer sweep belong to
  `make signoff` and the make targets, not CI; CI runs their short form
  (the CI corners, 40 samples, a few codes and both major carries).
- **The converter-level benches** (transfer, carries, idle, Monte Carlo)
  run the converter's transistor-level netlist on a few codes only, with
  the behavioural loop over the extracted weights for the full code range.

**Where the room comes from.** The headroom above, divided among the cells
still to come, was a few core-minutes each in the two-core run of commit
860819e: not enough for a cell benched as the comparator is. Before the
next cells land, the two costliest items of the table make room, both in
blocks that their own open issues rebuild:

- the reference's enable bench, once a 15 µs transient at every CI corner,
  with its independent deck: it now reads T0 against the operating point
  at every step (the issue on the reference that is awake when the
  conversion starts). In the two-core run of 860819e the former bench took
  160 000 to 220 000 ngspice iterations a run and its independent deck
  240 000; the new bench, in the run recorded at commit 467b39e, about
  100 000 and its independent deck about 80 000 (not remade since). It
  still runs to 89 µs, because the present core settles slowly (the
  reference's figure `settle_tshare` gives how long), where a reference
  that holds its bias would need less;
- the comparator's benches and independent delay deck, which give each
  comparator instance its own reference (13 of them in that deck; the
  comparator's redesign issue shares one reference between two comparators
  as the converter does). The reference that holds its bias
  (cells/reference/attempts) has 204 transistors and had some 700
  extracted capacitors at commit 510e102: with it the comparator's ramp
  bench took 475 s against 124 s and its independent delay deck some
  2100 s against 461 s at commit a361a2b (a loaded machine; not remade
  since), so it cannot replace the present one before they share
  references.

A cell that needs more than its allowance makes room elsewhere first (a
shorter form, a shared stand-in) and says so with the measured counts; the
share in `spec/ci.tcl` then changes in the same commit as the plan here.
