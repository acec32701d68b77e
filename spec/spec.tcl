# spec.tcl: the project's one specification file. Every check, the unmet list
# and the datasheet read it; nothing else holds a limit.
#
# The rows, limits and statuses come from spec/request-table.md, which
# `make spec-copy` copies unchanged from the specification table of the team's
# readout request; tests/test_spec.tcl fails if the copy differs from the
# request or if any reading below disagrees with the numbers of its row.
# A limit is never changed here: a row that cannot be met stays unmet.

set _here [file dirname [file normalize [info script]]]
if {![llength [info procs read_file]]} { source [file join $_here .. flow lib.tcl] }

# ---- the rows, as copied --------------------------------------------------
set _lines [lrange [split [string trim [read_file [file join $_here request-table.md]]] \n] 1 end]
set SPEC_ROWS [spec_table_rows $_lines]   ;# list of {row limit status}

# ---- how each row's limit is read ------------------------------------------
# kind: le (value <= limit), ge (value >= limit), abs_le (|value| <= limit),
#       done_edge (t_done <= (T + TIn)/2 + margin*T), pattern (a pass/fail test)
# number: the number written in the limit text that the limit is made of;
# scale: the factor from the written unit to SI; limit = number * scale.
# numbers: every number in "row text + limit text", in order (checked by test).
set SPEC_READING {
    "DNL" {kind abs_le number 0.9 scale 1 unit LSB
        numbers {0.9}}
    "INL" {kind abs_le number 1.5 scale 1 unit LSB
        numbers {1.5}}
    "Energy per full-scale conversion at tt" {kind le number 50 scale 1e-12 unit J
        numbers {50} corners {tt}}
    "Idle supply current" {kind le number 1 scale 1e-6 unit A
        numbers {1}}
    "Done edge" {kind done_edge number 0.1 scale 1 unit T
        numbers {2 0.1}}
    "Monte Carlo samples with no missing code" {kind ge number 36 scale 1 unit samples of 40
        numbers {36 40}}
    "Full-scale range shift over 1.62–1.98 V" {kind abs_le number 10 scale 0.01 unit fraction
        numbers {1.62 1.98 10} vdd_range {1.62 1.98}}
    "Core area" {kind le number 0.08 scale 1e-6 unit m2
        numbers {0.08}}
    "SRAM retention at 1.2 V" {kind pattern number {} scale {} unit {} vdd 1.2
        numbers {1.2}}
}

# ROWS_GATED: the binding rows the converter has met once. A binding row
# that the converter's figure meets and that is not here fails CI ("MET NOW",
# flow/unmet.tcl) until it is added; a row here that its figure misses fails
# CI. A listed binding row is held to its best recorded figure
# (spec/best/rows.tcl, ROW_BEST) within RATCHET_TOL. Stretch rows are
# measured and printed and gate nothing. No converter-level figure exists
# yet, so no row is here.
set ROWS_GATED {}

# ---- what the whole converter is --------------------------------------------
set SPEC_GLOBAL {
    bits 8
    full_scale 1e-6
    vdd 1.8
    vdd_fs_row {1.62 1.98}
    processes {tt ss ff}
    temps {-40 27 85}
    sram_words 16
    sram_bits 8
}
dict with SPEC_GLOBAL {}
# T0: one LSB of the 1 µs full scale at 8 bits
set T0 [expr {$full_scale / (2 ** $bits)}]

# corners: process_temperature; the nine of `make corners` and the CI set
# (typical and the four process-temperature extremes)
set CORNERS_ALL {}
foreach p $processes { foreach t $temps { lappend CORNERS_ALL ${p}_$t } }
set CORNERS_CI {tt_27 ss_-40 ss_85 ff_-40 ff_85}

# ---- design values (chosen here, not limits) -------------------------------
# vref: the threshold of KS and KR; 0.9 V keeps the nfet input pair of the
# comparator in saturation at ss -40 °C and leaves the bus current sources
# 0.7 V of headroom at 1.62 V.
# unit_cap: the unit capacitor the budget assumes (doc/budget.md,
# unit_cap_max: each source's 2 µA charging it to vref in T0); the
# reference's T0 figure is vref x unit_cap / the charge current.
set DESIGN {
    vref 0.9
    unit_cap 8.68e-15
}

# ---- how a leakage figure is read -------------------------------------------
# A supply current drawn while the cell is off (an idle current: a few pA to
# a few hundred nA) is the devices' leakage only where ngspice's gmin (a
# conductance it puts across every junction, 1e-12 S by default: about
# 1.8 pA a junction reverse-biased at 1.8 V) carries a negligible part of
# it. The figures read this way serve the row 'Idle supply current' (the
# idle limits of spec/cells/*.tcl); the bound on gmin's share below is the
# method's, not a limit of that row. A bench reads such a figure with the line
#     *@leakage NAME EXPR
# in its control block, which flow/sim.tcl writes out as two operating
# points: EXPR at gmin = step x LEAKAGE gmin, then at LEAKAGE gmin (where the
# deck is left), printing RESULT NAME (the second reading) and RESULT
# NAME_at_step_gmin (the first). gmin's current is proportional to gmin, so
# its share of the reading is (first - second) / (step - 1) / second; the
# checker (flow/judge.tcl) fails a figure marked -leakage whose share passes
# LEAKAGE share at any corner, or whose reading is not positive (a supply
# current into an idle cell), or whose second reading is missing.
# gmin 2e-15: over the temperature grid (below), in make signoff at commit
# 00d96a3 (both views; the check prints each leakage figure's share), the
# greatest shares are at -40 °C, where the leakage is least: the reference
# 2.5 % at ss -40 °C (1.94 pA), extracted, the comparator 1.5 % there
# (1.96 pA; at 2939439 the default gmin's share was 84 %: 12.17 pA read
# against 1.94 pA). 1e-15 read half
# those shares at the CI corners, but over the grid the reference's
# operating point with EN low failed at it (tt, ss and ff -30 °C: ngspice
# reported convergence and read 25 pA against 2.4 pA on either side; other
# points: gmin and source stepping failed), where at 2e-15 every point of
# the grid converged in both views. 1e-16: the comparator's operating
# points with its reference's EN low came out wrong without a message at
# ss and ff -40 °C (-0.12 uA and +0.54 uA into the comparator's VDD pin).
# step 10: a second point far enough to read the share, at which every
# operating point converged. share 5 %: half the 10 % within which the
# idle-current case holds the figure (tests/test_cases.tcl), twice the
# greatest share seen (2.5 %).
set LEAKAGE {gmin 2e-15 step 10 share 0.05}

# ---- the extraction's parasitic capacitance ---------------------------------
# The rows served: every row whose cell limits are judged on the extracted
# view ('pex', JUDGED_VIEW below): 'DNL', 'Done edge', 'Full-scale range
# shift over 1.62–1.98 V' and 'Monte Carlo samples with no missing code'
# through the comparator's delays and offset and the reference's settling
# and T0, 'Energy per full-scale conversion at tt' and 'Idle supply current'
# through the cells' currents (spec/cells/CELL.tcl names each limit's row). Each reads its
# figure from a netlist with the layout's parasitic capacitance; PEX_CAP
# holds that capacitance. flow/pex.tcl judges two terms net by net (flow/capcheck.tcl
# says how each is read); either failing fails make pex, so the sign-off:
#  kept          the netlist keeps what Magic's extraction found (its .ext
#                file's sums): within 0.1 %, or kept_floor_fF where that is
#                more (the .ext and the netlist write 6 and 5 significant
#                digits; the sums agreed to 0.001 fF on both cells at 3428457).
#                A capacitor that ext2spice drops shows here on any net.
#  estimate      each net's extracted total within 25 % either side of the
#                estimate that KLayout's reading of the GDS gives with the
#                kit's coefficients. On both cells' GDS of 3428457 the
#                extracted totals were 0.852 (the reference's x1) to 1.180
#                (the reference's x2) times the estimate over the 35 judged
#                nets; the comparator's 11 lay at 0.934 to 1.145. 25 %: the bound the
#                estimate's own spread allows with room for another layout;
#                it is the method's bound, not a row's limit. A loss in
#                Magic's extraction itself spread evenly over a cell is
#                caught past 12 % (the reference) and 19 % (the comparator)
#                at 3428457; a smaller one on the design's layout is not,
#                though it moves delays (README.md, Per-cell flow, says so
#                with the figures); case c-003 holds the method to 2 %.
#  supplies      not judged in the estimate term (the model has no
#                well-to-substrate term and its fringe to the substrate does
#                not see the supplies' wide rails: VDD's extraction was 2.04
#                (the comparator) and 2.51 (the reference) times its
#                estimate, VSS's 1.68 and 1.03); a bench drives them with
#                sources. Their kept term is judged.
#  halo_um       how far an edge looks for a facing edge of another net (the
#                estimate's sidewall term); beyond it the edge's fringe goes
#                to the substrate.
set PEX_CAP {kept 0.001 kept_floor_fF 0.002 estimate 0.25 supplies {VDD VSS} halo_um 2.0}

# ---- cell-level limits derived from the rows -------------------------------
# Each cell has its own limits file, spec/cells/CELL.tcl, read here; each
# limit names the row it serves, why, and (where the budget derives it) the
# key of doc/budget.md it comes from. None is looser than the row it serves
# or than the budget's figure (tests/test_spec.tcl, tests/test_budget.tcl).
#
# cell_limit CELL FIGURE BENCH KIND LIMIT UNIT ROW WHY ?options?
#   KIND: lt, le (an upper limit), gt, ge, report (printed, not judged; a
#         missing value still fails)
#   -derived KEY    the budget key (doc/budget.md, "Derived cell limits")
#   -corners GLOBS  judged at these corners only (for example tt_*: the
#                   energy row is at tt); the others are printed
#   -status S       gate: must be met (the default); unmet: judged and
#                   printed, a failure puts the cell on the unmet list and
#                   off the signed-off list without failing the check's exit
#                   code (a limit the cell is known not to meet yet, listed);
#                   unmeasured: its bench does not exist yet, listed unmet
#   -ratchet_tol X  the ratchet's tolerance for this figure (default
#                   RATCHET_TOL, below), where its own repeatability needs
#                   another; the reason beside it
#   -leakage        the figure is a leakage current read by '*@leakage'
#                   (above, LEAKAGE): its gmin share is judged at every
#                   corner its bench runs at, whatever its kind and status
#   -positive       the figure (a delay, or another time read from its
#                   cause, unit s) must be greater than zero at every
#                   corner its bench runs at, in the judged view, whatever
#                   its kind and status: a delay of zero or less means OUT
#                   moved before its cause (a false crossing); it fails the
#                   check even for a listed or a reported figure
#   -derive SPEC    a figure computed from other figures of the same runs:
#                   {residual PREFIX KMIN KMAX REFCORNER}, per corner the
#                   greatest |PREFIXk(corner) - PREFIXk(REFCORNER)| over k
#                   {relsigma PREFIX KMIN KMAX}: per corner the standard
#                   deviation of PREFIXk over k (n - 1) over their mean;
#                   {relspread PREFIX SUFFIXES REFCORNER REFSUFFIX}: per
#                   corner the greatest |PREFIXs / PREFIX<REFSUFFIX> at
#                   REFCORNER - 1| over the suffixes s
# The ratchet: a listed figure (status unmet) is held to its best recorded
# value (spec/best/CELL.tcl, written by make best from a check of the CI
# corners), per view and corner; worse than that by more than RATCHET_TOL
# of it fails the check. A listed figure that meets its limit fails the
# check too ("MET NOW"), until its status is made gate.
# RATCHET_TOL: the same decks run twice on this machine give the same
# figures to every printed digit; run again with another sparse solver
# (.option klu; tt 27 °C, extracted, at commit e97b76a: the comparator's
# ramp, recovery and enable benches, the reference's enable and mc benches)
# the listed delays moved by up to 1.0 % (the references' operating point
# converged 0.3 % apart in VREF), the recovery delays by 2e-5, the
# reference's settle_error (a reading since replaced by settle_worst) and
# t0_sigma not at all. 5 % is five times the
# largest move seen; the faults the ratchet is there for double their
# figure (the second-stage sink at half width, found by a random fault
# draw: tests/faults/list.tcl).
set RATCHET_TOL 0.05
set CELL_FIGURES {}
proc cell_limit {cell figure bench kind limit unit row why args} {
    # -positive takes no value
    set i [lsearch -exact $args -positive]
    set positive [expr {$i >= 0}]
    if {$positive} { set args [lreplace $args $i $i] }
    set i [lsearch -exact $args -leakage]
    set leakage [expr {$i >= 0}]
    if {$leakage} { set args [lreplace $args $i $i] }
    if {$leakage && $unit ne "A"} { error "cell_limit $cell $figure: -leakage is for currents (unit A), not $unit" }
    set o [dict merge [list -derived {} -corners {} -status gate -derive {} -ratchet_tol $::RATCHET_TOL] $args]
    foreach k [dict keys $o] { if {$k ni {-derived -corners -status -derive -ratchet_tol}} { error "cell_limit $cell $figure: unknown option $k" } }
    if {![string is double -strict [dict get $o -ratchet_tol]] || [dict get $o -ratchet_tol] < 0} { error "cell_limit $cell $figure: bad -ratchet_tol" }
    if {$positive && $unit ne "s"} { error "cell_limit $cell $figure: -positive is for delays (unit s), not $unit" }
    if {[dict get $o -status] ni {gate unmet unmeasured}} { error "cell_limit $cell $figure: unknown status [dict get $o -status]" }
    if {$kind ni {lt le gt ge report}} { error "cell_limit $cell $figure: unknown kind $kind" }
    foreach f $::CELL_FIGURES { if {[dict get $f cell] eq $cell && [dict get $f figure] eq $figure} { error "cell_limit: $cell $figure given twice" } }
    lappend ::CELL_FIGURES [dict create cell $cell figure $figure bench $bench kind $kind limit $limit unit $unit row $row why $why \
        derived [dict get $o -derived] at_corners [dict get $o -corners] status [dict get $o -status] derive [dict get $o -derive] positive $positive leakage $leakage ratchet_tol [dict get $o -ratchet_tol]]
}
# bench_corners CELL BENCH GLOBS: a bench that runs only at the corners
# matching GLOBS (a long run that one corner is enough for, such as a
# mismatch run); flow/sim.tcl runs it there alone and flow/judge.tcl reads
# and judges its figures there alone. Every other bench runs at every corner.
set BENCH_CORNERS {}
proc bench_corners {cell bench globs} {
    if {[dict exists $::BENCH_CORNERS $cell,$bench]} { error "bench_corners: $cell $bench given twice" }
    if {[info exists ::BENCH_SWEEP] && [dict exists $::BENCH_SWEEP $cell,$bench]} { error "bench_corners: $cell $bench is swept over the temperature grid (bench_sweep)" }
    if {![llength $globs]} { error "bench_corners: $cell $bench: no corners" }
    dict set ::BENCH_CORNERS $cell,$bench $globs
}
proc bench_runs_at {cell bench corner} {
    if {![dict exists $::BENCH_CORNERS $cell,$bench]} { return 1 }
    foreach g [dict get $::BENCH_CORNERS $cell,$bench] { if {[string match $g $corner]} { return 1 } }
    return 0
}
# The temperature grid. The specification's range is -40 to 85 °C at tt, ss
# and ff; the CI corners hold its ends (and 27 °C at tt) alone, and a figure
# that a design makes flat over temperature (the reference's T0: curvature
# compensated) has its extremes inside the range (the reference's T0 excess
# at ss 1.62 V: +0.21 % at -40 °C, +4.48 % at 25 °C, +3.21 % at 85 °C). An
# operating-point bench is therefore judged over the grid: every
# TEMP_STEP from the range's low end to its high end, and 27 °C, at each
# process of the corner set (tt, ss, ff for the CI set and for the nine
# corners alike). bench_sweep CELL BENCH declares such a bench; its deck
# holds the token @TEMPS@ (the grid) and loops over it, printing the line
# 'TEMP T' before each temperature's figures; flow/sim.tcl runs it once a
# process and splits its output into a run folder a corner (PROCESS_T), so
# that the checker reads and judges every point of the grid as a corner.
# A transient bench runs at the corners of the set alone: a figure of it
# whose worst lies between them is not found (README.md says so).
set TEMP_RANGE {-40 85}
set TEMP_STEP 5
proc temp_grid {} {
    lassign $::TEMP_RANGE lo hi
    set g {}
    for {set t $lo} {$t <= $hi} {incr t $::TEMP_STEP} { lappend g $t }
    foreach t $::temps { if {$t ni $g} { lappend g $t } }
    return [lsort -integer $g]
}
set BENCH_SWEEP {}
proc bench_sweep {cell bench} {
    if {[dict exists $::BENCH_SWEEP $cell,$bench]} { error "bench_sweep: $cell $bench given twice" }
    if {[dict exists $::BENCH_CORNERS $cell,$bench]} { error "bench_sweep: $cell $bench is restricted to some corners (bench_corners)" }
    dict set ::BENCH_SWEEP $cell,$bench 1
}
proc bench_swept {cell bench} { dict exists $::BENCH_SWEEP $cell,$bench }
# The processes of a corner list, in the order they first appear
proc corner_processes {corners} {
    set ps {}
    foreach c $corners {
        if {![regexp {^([a-z]+)_(-?[0-9]+)$} $c -> p t]} { error "bad corner $c" }
        if {$p ni $ps} { lappend ps $p }
    }
    return $ps
}
# The corners a bench runs at and is read at, for a corner list: a swept
# bench, the grid at each process of the list; another, the corners of the
# list it runs at (bench_corners)
proc bench_corner_list {cell bench corners} {
    if {[bench_swept $cell $bench]} {
        set out {}
        foreach p [corner_processes $corners] { foreach t [temp_grid] { lappend out ${p}_$t } }
        return $out
    }
    return [lmap c $corners { expr {[bench_runs_at $cell $bench $c] ? $c : [continue]} }]
}
foreach _f [lsort [glob -nocomplain -directory [file join $_here cells] *.tcl]] {
    source -encoding utf-8 $_f
}
if {![llength $CELL_FIGURES]} { error "no cell limits under spec/cells" }

# the views a cell is simulated in; the judged one is the extracted layout
set VIEWS {sch pex}
set JUDGED_VIEW pex

proc cell_figures {cell} {
    set out {}
    foreach f $::CELL_FIGURES { if {[dict get $f cell] eq $cell} { lappend out $f } }
    return $out
}
proc corner_set {name} {
    switch -- $name {
        ci  { return $::CORNERS_CI }
        all { return $::CORNERS_ALL }
        default { return [split $name ,] }
    }
}
