# ci.tcl: what CI may spend, held by count, never by the clock.
# Read by flow/sim.tcl (the guard) and tests/run.tcl (the shares); the
# figures behind each value are in doc/ci-time.md (make ci-time).
#
# SIM_TIMEOUT: the guard against a hung simulator, in seconds a run: ten
# times the slowest ngspice run measured on two cores (doc/ci-time.md names
# that run). A run that reaches it is killed and fails, naming its bench,
# view and corner. It is a guard, not a limit on the design: no figure is
# judged by it.
set SIM_TIMEOUT 1200

# CI_VIEWS: the views CI's short form simulates, judges and compares with
# the independent decks: the extracted layout, in which every cell limit is
# judged. The schematic view, printed beside it and judged nowhere, runs
# under make sim, make corners and make signoff (VIEWS defaults to both);
# in CI it is simulated only where a planted fault patches the schematic
# (tests/test_faults.tcl: the patched and the unpatched copy, at the fault's
# corners). It halved the sign-off's ngspice time (doc/ci-time.md).
set CI_VIEWS {pex}

# CI_SHARES: each cell's share of one CI run (tclsh tests/run.tcl, every test
# file), as counts of ngspice runs and of ngspice's Newton iterations summed
# over those runs (flow/costs.tcl; the iterations stand for simulated work:
# they grow with the simulated time and the steps it takes, and do not depend
# on the machine). tests/run.tcl fails the cell that passes either count,
# and any cell that runs ngspice without a share here. Wall time is printed
# (doc/ci-time.md), never gated.
set CI_SHARES { reference {runs 100000 iterations 1000000000} comparator {runs 100000 iterations 1000000000} }
