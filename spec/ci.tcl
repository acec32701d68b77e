# ci.tcl: what CI may spend, held by count, never by the clock.
# Read by flow/sim.tcl (the guard) and tests/run.tcl (the shares); the
# figures behind each value are in doc/ci-time.md (make ci-time).
#
# SIM_TIMEOUT: the guard against a hung simulator, in seconds a run: ten
# times the slowest ngspice run measured on two cores: 300 s, the
# comparator's independent delay deck (indep_delay, extracted, tt 27 °C) in
# .ci/run pinned to two cores at commit d77def8 (doc/ci-time.md gives the
# slowest run of its own measurement). A run that reaches it is killed and
# fails, naming its bench, view and corner. It is a guard, not a limit on
# the design: no figure is judged by it. (A run that hung for all of it
# would still take CI past its hour; the guard makes it fail rather than
# hang.)
set SIM_TIMEOUT 3000

# CI_VIEWS: the views CI's short form simulates, judges and compares with
# the independent decks: the extracted layout, in which every cell limit is
# judged. The schematic view, printed beside it and judged nowhere, runs
# under make sim, make corners and make signoff (VIEWS defaults to both);
# in CI it is simulated only where a planted fault patches the schematic
# (tests/test_faults.tcl: the patched and the unpatched copy, at the fault's
# corners). (At commit d77def8 it halved the sign-off's ngspice time.)
set CI_VIEWS {pex}

# CI_SHARES: each cell's share of one CI run (tclsh tests/run.tcl, every test
# file), as counts of ngspice runs and of ngspice's Newton iterations summed
# over those runs (flow/costs.tcl; the iterations stand for simulated work:
# they grow with the simulated time and the steps it takes, and do not depend
# on the machine). tests/run.tcl fails the cell that passes either count,
# and any cell that runs ngspice without a share here. Wall time is printed
# (doc/ci-time.md), never gated.
#
# The shares: what each cell spent in .ci/run at commit 67f08a5 (the
# comparator 52 runs and 1522337 iterations, the reference 24 runs and
# 1287509 iterations; counts, which do not depend on the machine or its
# load), with a fifth more of each for the drift of the iteration count
# under changes that leave the benches alone (the same decks with another
# sparse solver, .option klu, at tt 27 °C extracted, at commit e97b76a: the
# comparator's ramp +32 %, recovery +3 %, enable +34 %, the reference's
# enable 0 % and mc +6 %). They were raised from those of the two-core run
# of d77def8 (the comparator 47 runs and 1027918 iterations, the reference
# 19 runs and 1372190) by the issues on the idle current read at gmin and on
# the five points of the range: the operating-point benches and their
# independent decks run over the temperature grid (one run a process, some
# 35000 iterations each against 300 to 1500 for one operating-point run),
# and the two cases those issues name run the cells' own benches on their
# netlists, patched and not. A new bench or fault of a cell, or a longer
# one, passes its share: the plan in doc/ci-plan.md says where it makes
# room first.
set CI_SHARES {
    reference  {runs 29 iterations 1545000}
    comparator {runs 63 iterations 1827000}
}
