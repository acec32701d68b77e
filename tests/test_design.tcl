# test_design.tcl: the design itself through every sign-off step, by the make
# targets of the README, in the work tree (it leaves build/ for the unmet
# list), for each cell in turn, the reference first (the comparator's benches
# include the reference's extraction): layout, DRC, LVS, extraction, the
# benches at the CI corners in CI's views (spec/ci.tcl, CI_VIEWS: the
# extracted layout, where every limit is judged; the schematic view runs
# under make sim, make corners and make signoff), and the figure check, whose
# table it prints. Then every figure the check reports against an independent
# simulation (tests/cases/independent/CELL: other decks, other sources,
# another measuring method, the current read at the other pin), in the same
# views at tt 27 °C and ff 85 °C, and the derived figures against the same
# derivations taken here from the independent figures.
# The comparator: one deck for the ramp and overdrive benches, one for
# supply, one for enable, one for recovery; 5 % (at least 20 ps) for delays,
# 5 % (at least 0.3 nA) for currents, 5 % (at least 10 fA) for the idle
# currents, which are leakage (why at leak_close; compared at all five CI
# corners), 5 % (at least 10 mV) for OUT's level before the crossing (why at
# close_enough). The enable bench's instance held
# 50 mV below VREF (out_while_below_after_enable) is compared with the
# overdrive instances of indep_delay, which rest there from EN to their step
# (INDEP_FIGURE_DECK; indep_enable gets no comparator of its own for it, to
# keep CI's cost).
# The reference: one deck for each bench (dc, enable, mc); the tolerances and
# why are at ref_close and ref_derived_close below.
# The tolerances catch a factor of 2, a swapped edge, sign or sense (t0_high,
# t0_low: a factor of 2 in T0, and a swapped sign past 2.5 %; t0_first_s the
# same past 1.5 %; the reference's dc figures also a reading 0.4 % off, less
# than the settling error its old transient reading had; the reference's
# settling times a swap of their levels, its worst errors the least reading
# for the greatest; its bus readings past 0.5 of T0 within a factor of 1.75,
# why at ref_close); each is checked on planted values, in both orders.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
# CI's views: the extracted layout, where the figures are judged (spec/ci.tcl)
source -encoding utf-8 [file join $ROOT spec ci.tcl]

# the make steps of one cell, in order
proc make_steps {cell} {
    foreach s {gds drc lvs pex sim check} {
        test "${cell}_make_$s" [list apply {{cell s} {
            # sim and check in CI's views (spec/ci.tcl, CI_VIEWS)
            set v [expr {$s in {sim check} ? [list "VIEWS=\"$::CI_VIEWS\""] : {}}]
            lassign [run_in $::ROOT [concat [list make -s $s CELL=$cell] $v]] rc out
            if {$s eq "check"} { puts stderr $out }
            if {$rc} { error "make $s failed: [string range $out end-2000 end]" }
        }} $cell $s]
    }
}
# each cell's benches and the independent deck that measures each one's
# figures (tests/cases/independent/CELL)
set INDEP_DECKS {
    reference {dc indep_dc enable indep_enable mc indep_mc}
    comparator {ramp indep_delay overdrive indep_delay supply indep_current enable indep_enable recovery indep_recovery}
}
# a figure read from another deck than its bench's (figure -> deck)
set INDEP_FIGURE_DECK {
    comparator {out_while_below_after_enable indep_delay}
}
set CORN {tt_27 ff_85}
# the decks that hold a leakage figure run over the temperature grid, as
# their benches do (spec/spec.tcl, bench_sweep): the deck holds the token
# @TEMPS@, flow/sim.tcl runs it once a process of the CI corners and splits
# its output into a run a point of the grid; each figure is compared at
# every point (before the benches were swept these decks ran at the five CI
# corners: at CORN alone the least leakage readings, a few pA at -40 °C
# against 2 nA to 94 nA at 85 °C, were compared with nothing)
proc deck_swept {cell deck} {
    string match *@TEMPS@* [read_file [file join $::ROOT tests cases independent $cell $deck.spice]]
}
# the corners an independent deck runs at and is compared at: CORN among
# those its bench runs at (spec: bench_corners), or, for a deck swept over
# the temperature grid, every point of the grid at each process of the CI
# corners (its bench must be swept too)
proc indep_corners {cell bench deck} {
    if {[deck_swept $cell $deck]} {
        if {![bench_swept $cell $bench]} { error "the independent deck $deck is swept over the temperature grid and its bench $bench is not" }
        return [bench_corner_list $cell $bench $::CORNERS_CI]
    }
    if {[bench_swept $cell $bench]} { error "the bench $bench is swept over the temperature grid and its independent deck $deck is not" }
    return [lmap c $::CORN { expr {[bench_runs_at $cell $bench $c] ? $c : [continue]} }]
}
# the independent deck that reads a figure of a cell
proc indep_deck_of {cell fig bench} {
    if {[dict exists $::INDEP_FIGURE_DECK $cell $fig]} { return [dict get $::INDEP_FIGURE_DECK $cell $fig] }
    return [dict get $::INDEP_DECKS $cell $bench]
}
# the independent decks of a cell, on the netlists the sign-off just used,
# each at the corners indep_corners gives; returns {rc output}
proc run_indep {cell} {
    set groups {}
    dict for {bench deck} [dict get $::INDEP_DECKS $cell] {
        set cs [indep_corners $cell $bench $deck]
        if {![llength $cs]} { return [list 1 "bench $bench of $cell runs at none of $::CORN"] }
        if {![dict exists $groups $cs] || $deck ni [dict get $groups $cs]} { dict lappend groups $cs $deck }
    }
    set rc 0; set out ""
    dict for {cs decks} $groups {
        # a swept deck runs once a process of these corners (sim.tcl)
        if {[deck_swept $cell [lindex $decks 0]]} { set cs $::CORNERS_CI }
        lassign [run_in $::ROOT [list tclsh flow/sim.tcl $cell "\"$::CI_VIEWS\"" [join $cs ,] -out [file join $::ROOT build $cell indep] -benches [file join $::ROOT tests cases independent $cell] -only [join $decks ,]]] r o
        set rc [expr {$rc || $r}]; append out $o\n
    }
    return [list $rc $out]
}

# 5 %, with a floor for each unit: 20 ps for delays, 0.3 nA for currents,
# 10 mV for OUT's level before the crossing (unit V). Those levels are the
# greatest OUT while it must be low, near 0 V in the design: the EN edge's
# feedthrough onto OUT, 0.1 to 0.25 mV in the schematic and 2.6 to 7.3 mV
# extracted, whose height follows the EN edge (100 ps in the enable and
# overdrive benches, 200 ps in indep_delay: 5.0 mV against 2.5 mV extracted
# at tt 27 °C). The floor is above that (a difference of the decks, not of
# the measurement) and about 1 % of the limit, vdd/2: a factor of 2 either
# way is caught for any value above 20 mV and a swapped sign above 5 mV, so
# wherever a factor of 2 could move a verdict (0.45 to 0.9 V) it fails; a
# swapped sense (OUT read after the crossing, or vdd - OUT) reads about VDD
# against about 0 V and fails.
proc close_enough {unit a b} {
    switch -- $unit {
        s { set floor 20e-12 }
        A { set floor 0.3e-9 }
        V { set floor 10e-3 }
        default { error "no independent tolerance for unit $unit" }
    }
    return [expr {abs($a - $b) <= max(0.05 * abs($b), $floor)}]
}
# A leakage figure (spec/spec.tcl: -leakage, LEAKAGE): the bench reads it at
# gmin 2e-15 S with gmin's share judged within 5 %; the independent decks
# take two readings, at 1e-14 and 2e-15 S, at the other pin, and extrapolate
# them to gmin = 0 (the figure's definition), so the two differ by gmin's
# share of the bench's reading. Measured, extracted, over the temperature
# grid: within 1.5 % (the comparator) and 3.8 % (the reference at ss
# -40 °C, where its share is 2.5 %). Within 8 % (the share's bound and 3 %
# for the two routes), at least 10 fA (0.5 % of the least reading,
# 1.92 pA): a factor of 2 and a swapped sign fail for any reading above
# 20 fA; so does a reading at ngspice's default gmin (12.17 pA against
# 1.93 pA at ss -40 °C).
proc leak_close {a b} { expr {abs($a - $b) <= max(0.08 * abs($b), 1e-14)} }
test independent_leakage_tolerance_catches_factor_2_sign_and_default_gmin {
    foreach v {1.92e-12 1.94e-12 87e-12 705e-12 2.31e-9 94.1e-9} {
        assert {[leak_close $v $v]}
        foreach w [list [expr {2 * $v}] [expr {$v / 2}] [expr {-$v}]] what {{factor 2} {factor 1/2} {sign swap}} {
            assert {![leak_close $w $v]} "$what passes for $v"
            assert {![leak_close $v $w]} "$what passes for $v (the other order)"
        }
    }
    # the readings of the design (bench, independent) pass in both orders
    foreach {a b} {1.95945e-12 1.93091e-12  8.7052e-11 8.70233e-11  1.94188e-12 1.87029e-12  2.33889e-12 2.26679e-12  3.25848e-12 3.18595e-12} {
        assert {[leak_close $a $b] && [leak_close $b $a]} "$a against $b fails"
    }
    # the default gmin's reading of the comparator at ss -40 °C fails
    assert {![leak_close 12.1717e-12 1.93042e-12] && ![leak_close 1.93042e-12 12.1717e-12]} "the default gmin's reading passes"
}
test independent_tolerance_catches_factor_2_and_sign {
    foreach {u v} {s 1.3e-9 s 4e-9 A 2.8e-6 A 94e-9 A 1.2e-9 V 0.025 V 0.3 V 0.85} {
        assert {[close_enough $u $v $v]}
        assert {![close_enough $u [expr {2 * $v}] $v]} "factor 2 passes for $v"
        assert {![close_enough $u [expr {$v / 2}] $v]} "factor 1/2 passes for $v"
        assert {![close_enough $u [expr {-$v}] $v]} "sign swap passes for $v"
    }
    assert {[catch {close_enough F 1 1}]} "a unit without a tolerance passed"
}
# OUT before the crossing: the two decks' readings of the design (5.0 and
# 2.5 mV extracted, the EN edges differing) agree; a swapped sense (the
# greatest OUT after the crossing, about VDD; or vdd - OUT) and a value past
# the limit against one inside it fail, in both orders
test independent_tolerance_out_level_catches_swapped_sense {
    set vdd [dict get $::SPEC_GLOBAL vdd]
    assert {[close_enough V 5.0e-3 2.5e-3] && [close_enough V 2.5e-3 5.0e-3]} "the two decks' readings of the design disagree"
    foreach {a b} [list 5e-3 [expr {$vdd - 5e-3}]  5e-3 1.79  0.5 0.95  0.85 0.45] {
        assert {![close_enough V $a $b]} "$a against $b passes"
        assert {![close_enough V $b $a]} "$b against $a passes"
    }
}

# ---- the reference's tolerances
# |a - b| within rel of b, or within floor
proc within {a b rel floor} { expr {abs($a - $b) <= max($rel * abs($b), $floor)} }
# a and b within a factor f of each other, of the same sign; or within floor
proc within_factor {a b f floor} {
    if {abs($a - $b) <= $floor} { return 1 }
    if {$a * $b <= 0} { return 0 }
    set r [expr {double($a) / $b}]
    return [expr {$r <= $f && $r >= 1.0 / $f}]
}
# A measured figure of the reference (bench value a, independent b):
#  - the dc bench's figures (T0 t0_S and t0_mim_1v80, t0_high_S, t0_low_S,
#    VREF, the charge, leg and supply currents, active_current): the bench
#    solves an operating point for each supply; indep_dc follows the cell
#    from 0 V up in one DC sweep and reads each figure at another pin (T0
#    from its definition over the current at the stand-in's output; the MIM
#    unit's capacitance from an AC analysis). Both read the settled state,
#    so they agree far closer than the settling error the bench's old
#    transient reading had (0.4 to 1.8 % in T0): within 0.1 % (the
#    precision that matters for T0), which that error breaks. (Until issue
#    17 both read a transient near 20 us, the independent deck timing T0 on
#    a ramp, 1 to 2 % longer than the formula; they were held within 5 %.)
#    t0_high_S and t0_low_S are compared as 1 + t0_high and 1 - t0_low (T0
#    over its nominal value), so a small excess is not compared at 0.1 % of
#    itself; a factor of 2 in T0 fails, and so does high for low (a sign
#    swap) once the excess passes 0.05 %.
#  - idle_current: a leakage figure, compared by leak_close (above): the
#    bench at gmin 2e-15 S, the independent deck extrapolated to gmin = 0.
#  - the enable bench's figures: indep_enable runs the same circuit and the
#    same conversion pattern in the window, and reads T0op from a DC sweep
#    of the supply (the bench: .op), the quiet points and the bus crossings
#    on the waveforms (the bench: from the grid's phase, and meas), the
#    settling times at the copy's OUT pin (the bench: VS), the late readings
#    at 62 us on another grid (the bench: 88 us); its header says how they
#    differ. Measured, both views at tt 27 and ff 85 (independent against
#    bench; the bench's extracted tt 27 run from a copy with one more copy
#    source, its own run failing on a division by zero at 40 ps):
#     settle_worst: -0.3 to +0.5 % (1.40 against 1.39 to 8.49 against
#       8.48): the window's greatest reading is its first quiet point, on
#       another time step in each (up to one 2 ns step apart) on a reading
#       that falls by up to 1 %/ns there. Within 5 % (or 2e-5, the
#       transient's own agreement with the operating point); a factor of 2,
#       a swapped sign and the window's least reading for its greatest
#       (0.46 to 0.55 against 1.10 to 8.49) fail.
#     settle_t1pc, settle_t01pc, settle_tshare (times): +0.07 to +0.15 %
#       (the OUT pin's reading holds the copy's gate current through PB's
#       slow tail). Within 1 % (or 10 ns, five steps, for a time near 0);
#       a factor of 2, a sign and a swap of levels fail (0.1 % and the
#       share, 0.078 %, are 3.7 to 3.9 % apart; 1 % and 0.1 % 54 %).
#     t0_final: -0.18 to -0.36 % (the late grid places R's edges and its
#       comparator's kickback elsewhere in S's intervals). Within 1 %.
#     bus_error_s, bus_error_r, t0_first_s (an interval's T0 read on its
#       bus over the bus's late reading, less 1): compared as 1 + x, as T0,
#       within 3 % (measured: bus_error_s within 0.35 %, t0_first_s within
#       1.9 %, the late readings within 0.72 %); a factor of 2 in T0 fails,
#       and so do a factor of 2 in the deviation past 6.5 %, a swapped sign
#       past 1.5 % and the least deviation for the greatest. But two
#       readings at least 0.5 from 0 on the same side (the interval's T0 off
#       by half of itself or more) are compared within a factor of 1.75 of
#       each other, which a factor of 2 still breaks: before the
#       reference starts (0.4 to 0.7 us after EN at these corners, VREF
#       down to -90 mV) a bus pulled a little below 0 V by its switches
#       crosses VREF or not by margins of 0.1 mV, and the reading is that
#       of a crossing made or missed. Measured: bus_error_r 0.891 against
#       0.999 (schematic ff 85) and 4.58 against 6.93 (extracted ff 85).
#       Every bus figure of the present core is past 0.5 but the least
#       deviations (t0_first_s 0.0204 at schematic tt 27), so these compare
#       to a factor of 1.75 only until the reference runs at the leading
#       edge (the 4.58 / 6.93 pair is 1.51 apart).
proc ref_close {fig unit a b} {
    switch -glob -- $fig {
        t0_high_* { return [within [expr {1 + $a}] [expr {1 + $b}] 1e-3 0] }
        t0_low_*  { return [within [expr {1 - $a}] [expr {1 - $b}] 1e-3 0] }
        t0_1v* - t0_mim_1v80 - vref_* - ichg_* - icmp1_* - icmp2_* - supply_* - active_current {
            return [within $a $b 1e-3 0]
        }
        idle_current { return [leak_close $a $b] }
        settle_worst { return [within $a $b 0.05 2e-5] }
        settle_t1pc - settle_t01pc - settle_tshare { return [within $a $b 0.01 10e-9] }
        t0_final { return [within $a $b 0.01 0] }
        bus_error_s - bus_error_r - t0_first_s {
            if {($a >= 0.5 && $b >= 0.5) || ($a <= -0.5 && $b <= -0.5)} { return [within_factor $a $b 1.75 0] }
            return [within [expr {1 + $a}] [expr {1 + $b}] 0.03 0]
        }
    }
    error "no independent tolerance for figure $fig (unit $unit)"
}
# A derived figure of the reference (the checker's a, the same derivation
# taken here from the independent figures b):
#  - ratio_spread (from the independent leg and charge currents, read at
#    other pins on the DC sweep): 5 %, at least 1e-4 (a hundredth of its
#    limit).
#  - the sigmas of the mismatch run (another 40-sample run, seed 2, one
#    stand-in a copy, T0 timed on a ramp from the operating point): two
#    independent 40-sample sigmas each carry about 11 % sampling uncertainty
#    (one sigma), their ratio about 16 %; within a factor of 1.5 either way
#    (2.5 of those sigmas; the seeds are fixed, so the outcome repeats), which
#    a factor of 2 breaks.
proc ref_derived_close {fig a b} {
    if {$fig eq "ratio_spread"} { return [within $a $b 0.05 1e-4] }
    if {[string match *_sigma $fig]} { return [expr {$a > 0 && $b > 0 && [within_factor $a $b 1.5 0]}] }
    error "no independent comparison for derived figure $fig"
}
test reference_independent_tolerance_catches_factor_2_sign_and_swap {
    foreach {fig u v} {t0_1v80 s 3.9e-9 t0_mim_1v80 s 3.9e-9 t0_final s 4.69e-9 vref_1v62 V 0.9 ichg_1v98 A 2e-6 icmp1_1v80 A 7e-7 icmp2_1v62 A 7e-7 supply_1v80 A 2.4e-6 active_current A 2.4e-6 idle_current A 2.5e-11 idle_current A 1.9e-12 settle_worst 1 1.39 settle_worst 1 8.48 settle_worst 1 4e-4 settle_t1pc s 2.65e-5 settle_t01pc s 4.08e-5 settle_tshare s 4.24e-5 settle_tshare s 2e-7 bus_error_s 1 0.3 bus_error_r 1 0.12} {
        assert {[ref_close $fig $u $v $v]} "$fig $v fails against itself"
        foreach w [list [expr {2 * $v}] [expr {$v / 2}] [expr {-$v}]] what {{factor 2} {factor 1/2} {sign swap}} {
            assert {![ref_close $fig $u $w $v]} "$what passes for $fig $v"
            assert {![ref_close $fig $u $v $w]} "$what passes for $fig $v (the other order)"
        }
    }
    # the enable bench's figures: the two decks' readings of the design
    # (bench, independent: both views at tt 27 and ff 85) pass, in both
    # orders
    foreach {fig u a b} {
        settle_worst 1 1.39479 1.40224  settle_worst 1 1.09899 1.09598  settle_worst 1 8.47614 8.48578  settle_worst 1 3.15652 3.15725
        settle_t1pc s 2.64975e-5 2.65358e-5  settle_t01pc s 4.08122e-5 4.08545e-5  settle_tshare s 4.2357e-5 4.24004e-5
        settle_t1pc s 2.99358e-5 2.99787e-5  settle_t01pc s 4.6347e-5 4.63929e-5  settle_tshare s 4.81189e-5 4.81657e-5
        t0_final s 4.69417e-9 4.67721e-9  t0_final s 4.62792e-9 4.61949e-9
        bus_error_s 1 0.910158 0.910257  bus_error_s 1 1.31686 1.32354  bus_error_s 1 4.37662 4.39477
        bus_error_r 1 2.28439 2.30841  bus_error_r 1 0.891144 0.999286  bus_error_r 1 4.58347 6.92791
        t0_first_s 1 0.0204048 0.00126935  t0_first_s 1 1.31686 1.32354  t0_first_s 1 4.47813 4.48787
    } {
        assert {[ref_close $fig $u $a $b] && [ref_close $fig $u $b $a]} "the decks' readings $a and $b of $fig fail"
    }
    # ... and swaps fail, in both orders: the window's least reading for its
    # greatest; the 0.1 % time for the share's, 1 % for 0.1 %; the least
    # deviation of an interval for the greatest (schematic tt 27: S 0.0204
    # and 0.910, R 0.107 and 2.28); S's reading for R's below 0.5; a swapped
    # sign of the first interval's (0.0204, 4.0 % apart as T0); a reading
    # past 0.5 against one within it, and past 0.5 on the other side
    foreach {fig u a b} {
        settle_worst 1 0.487044 1.39479  settle_worst 1 0.547827 8.47614
        settle_tshare s 4.08122e-5 4.2357e-5  settle_t01pc s 4.6347e-5 4.81189e-5  settle_t01pc s 2.64975e-5 4.08122e-5
        bus_error_s 1 0.0204048 0.910158  bus_error_r 1 0.106839 2.28439  bus_error_s 1 0.12 0.3
        t0_first_s 1 -0.0204048 0.0204048  t0_first_s 1 0.45 0.55  t0_first_s 1 -0.6 0.6  bus_error_r 1 0.3 0.6
        bus_error_r 1 4.58347 9.16694  bus_error_s 1 0.910158 1.820316  t0_first_s 1 -0.6 -1.2
    } {
        assert {![ref_close $fig $u $a $b]} "$a against $b passes for $fig"
        assert {![ref_close $fig $u $b $a]} "$b against $a passes for $fig"
    }
    # the dc bench's figures: a reading 0.4 % short (the least settling error
    # the old 20 us reading had at the CI corners) fails, one 0.05 % off
    # passes
    foreach {fig u v} {t0_1v80 s 3.95e-9 t0_mim_1v80 s 3.95e-9 vref_1v98 V 0.81 ichg_1v62 A 1.78e-6 icmp2_1v98 A 5.9e-7 supply_1v62 A 2.2e-6 active_current A 2.34e-6} {
        assert {![ref_close $fig $u [expr {0.996 * $v}] $v]} "0.4 % short passes for $fig"
        assert {[ref_close $fig $u [expr {1.0005 * $v}] $v]} "0.05 % off fails for $fig"
    }
    assert {![ref_close t0_high_1v80 1 0.0061 0.0101]} "T0 0.4 % short passes for t0_high"
    assert {![ref_close t0_low_1v80 1 -0.0061 -0.0101]} "T0 0.4 % short passes for t0_low"
    # t0_high, t0_low, t0_first_s: T0 doubled or halved fails, and so does a
    # swapped sign (high read as low) past 2.5 % (t0_first_s: 1.5 %)
    set t0n 3.90625e-9
    foreach {fig v} {t0_high_1v80 0.07 t0_low_1v62 0.08 t0_high_1v98 -0.05 t0_low_1v80 -0.06 t0_first_s 0.06 t0_first_s -0.04 t0_first_s 0.0204} {
        set sgn [expr {[string match t0_low* $fig] ? -1 : 1}]
        set t0 [expr {$t0n * (1 + $sgn * $v)}]
        assert {[ref_close $fig 1 $v $v]} "$fig $v fails against itself"
        foreach f {2 0.5} {
            set w [expr {$sgn * ($f * $t0 / $t0n - 1)}]
            assert {![ref_close $fig 1 $w $v]} "T0 times $f passes for $fig"
        }
        assert {![ref_close $fig 1 [expr {-$v}] $v]} "sign swap passes for $fig"
    }
    foreach {fig v} {ratio_spread 0.008 t0_sigma 0.02 leg_sigma 0.015 vref_sigma 0.004 ichg_sigma 0.03} {
        assert {[ref_derived_close $fig $v $v]} "$fig $v fails against itself"
        assert {![ref_derived_close $fig [expr {2 * $v}] $v]} "factor 2 passes for $fig"
        assert {![ref_derived_close $fig [expr {$v / 2}] $v]} "factor 1/2 passes for $fig"
        assert {![ref_derived_close $fig [expr {-$v}] $v]} "sign swap passes for $fig"
    }
    assert {[ref_derived_close t0_sigma 0.028 0.02] && [ref_derived_close t0_sigma 0.02 0.028]} "two 40-sample sigmas 1.4 apart fail"
    assert {[catch {ref_close new_figure 1 1 1}]} "a figure without a tolerance passed"
    assert {[catch {ref_derived_close new_spread 1 1}]} "a derived figure without a comparison passed"
}

# The independent derivations, written here (not the checker's code): the
# greatest |ratio_S(corner) / ratio_1v80(tt 27) - 1| over S, the ratio being
# the comparator leg over the charge current; the sample sigma (n - 1) over
# the mean's magnitude of PREFIXk, k over the samples the spec derives from.
proc indep_ratio_spread {ref here} {
    set r0 [expr {[dict get $ref indep_icmp1_1v80] / [dict get $ref indep_ichg_1v80]}]
    set worst 0.0
    foreach s {1v62 1v80 1v98} {
        set r [expr {[dict get $here indep_icmp1_$s] / [dict get $here indep_ichg_$s]}]
        set worst [expr {max($worst, abs($r / $r0 - 1))}]
    }
    return $worst
}
proc indep_rel_sigma {vals prefix kmin kmax} {
    set xs {}
    for {set k $kmin} {$k <= $kmax} {incr k} {
        if {![dict exists $vals $prefix$k]} { error "no $prefix$k in the independent run" }
        lappend xs [dict get $vals $prefix$k]
    }
    set n [llength $xs]
    if {$n < 2} { error "fewer than two samples of $prefix" }
    set m 0.0; foreach x $xs { set m [expr {$m + $x}] }; set m [expr {$m / $n}]
    set ss 0.0; foreach x $xs { set ss [expr {$ss + ($x - $m) * ($x - $m)}] }
    return [expr {sqrt($ss / ($n - 1)) / abs($m)}]
}
# the checker's value of a derived figure (build/CELL/figures.tcl, written
# by make check)
proc checked_value {cell fig view c} {
    set ff [file join $::ROOT build $cell figures.tcl]
    source $ff
    foreach e [dict get $FIGURES($cell) figures] {
        if {[dict get $e figure] eq $fig} {
            if {![dict exists $e values $view $c]} { error "the check has no $fig for $view $c" }
            return [dict get $e values $view $c]
        }
    }
    error "the check has no figure $fig"
}

# the cell's README held to this run (flow/readme_check.tcl): the figure
# table, its verdict line, the loop table and the layout figures that make
# readme wrote must be what this run measured, in the views it simulated
proc readme_held {cell} {
    test "${cell}_readme_figures_are_this_runs" [list apply {{cell} {
        lassign [run_in $::ROOT [list tclsh flow/readme_check.tcl $cell]] rc out
        assert {$rc == 0} [string range $out end-3000 end]
    }} $cell]
}

# ======== the reference
make_steps reference
readme_held reference
lassign [lindex [costed reference_independent_decks {run_indep reference}] 1] rc o
test reference_independent_runs_finished [list apply {{rc o} { assert {$rc == 0} $o }} $rc $o]
# each figure against the independent deck's at the corners the deck ran
# at: a test a corner, or, over the temperature grid, one test a figure for
# all its points (each point that disagrees is named)
proc ref_compare {view c fig bench unit derive} {
    if {$derive ne {}} {
        set a [checked_value reference $fig $view $c]
        set ind [file join $::ROOT build reference indep $view]
        if {$fig eq "ratio_spread"} {
            set r0 [read_run [file join $ind tt_27 indep_dc]]
            set r [read_run [file join $ind $c indep_dc]]
            if {![dict get $r0 ok] || ![dict get $r ok]} { return "$c: [dict get $r0 why] [dict get $r why]" }
            set b [indep_ratio_spread [dict get $r0 values] [dict get $r values]]
        } elseif {[regexp {^(t0|vref|ichg|leg)_sigma$} $fig -> p]} {
            set r [read_run [file join $ind $c indep_mc]]
            if {![dict get $r ok]} { return "$c: [dict get $r why]" }
            lassign $derive how prefix kmin kmax
            set b [indep_rel_sigma [dict get $r values] indep_$prefix $kmin $kmax]
        } else {
            error "no independent derivation of $fig"
        }
        if {![ref_derived_close $fig $a $b]} { return "$c: check $a, independent $b" }
        return ""
    }
    set a [read_run [file join $::ROOT build reference sim $view $c $bench]]
    if {![dict get $a ok]} { return "$c: [dict get $a why]" }
    set ib [dict get $::INDEP_DECKS reference $bench]
    set b [read_run [file join $::ROOT build reference indep $view $c $ib]]
    if {![dict get $b ok]} { return "$c: [dict get $b why]" }
    if {![dict exists $a values $fig]} { return "$c: the bench printed no $fig" }
    if {![dict exists $b values indep_$fig]} { return "$c: the independent deck printed no indep_$fig" }
    set va [dict get $a values $fig]
    set vb [dict get $b values indep_$fig]
    if {![ref_close $fig $unit $va $vb]} { return "$c: bench $va, independent $vb" }
    return ""
}
foreach view $CI_VIEWS {
    foreach f [cell_figures reference] {
        set fig [dict get $f figure]; set bench [dict get $f bench]; set unit [dict get $f unit]
        # unmeasured: no bench yet
        if {[dict get $f status] eq "unmeasured"} { continue }
        # compared at the corners its deck ran at (a bench run at some
        # corners only is compared there)
        set deck [indep_deck_of reference $fig $bench]
        set cs [indep_corners reference $bench $deck]
        if {[deck_swept reference $deck]} {
            test "reference_independent_${fig}_${view}_over_the_grid" [list apply {{view cs fig bench unit derive} {
                set bad {}
                foreach c $cs { set m [ref_compare $view $c $fig $bench $unit $derive]; if {$m ne ""} { lappend bad $m } }
                assert {![llength $bad]} "[llength $bad] of [llength $cs] points: [join [lrange $bad 0 9] {; }]"
            }} $view $cs $fig $bench $unit [dict get $f derive]]
            continue
        }
        foreach c $cs {
            test "reference_independent_${fig}_${view}_$c" [list apply {{view c fig bench unit derive} {
                set m [ref_compare $view $c $fig $bench $unit $derive]
                assert {$m eq ""} $m
            }} $view $c $fig $bench $unit [dict get $f derive]]
        }
    }
}

# ======== the comparator
set CELL comparator
make_steps $CELL
readme_held $CELL

# the independent decks, on the netlists the sign-off just used
set SIM [file join $ROOT build $CELL sim]
set IND [file join $ROOT build $CELL indep]
lassign [lindex [costed comparator_independent_decks {run_indep $CELL}] 1] rc o
test independent_runs_finished [list apply {{rc o} { assert {$rc == 0} $o }} $rc $o]
proc cmp_compare {view c fig bench unit ib leak} {
    set a [read_run [file join $::SIM $view $c $bench]]
    if {![dict get $a ok]} { return "$c: [dict get $a why]" }
    set b [read_run [file join $::IND $view $c $ib]]
    if {![dict get $b ok]} { return "$c: [dict get $b why]" }
    if {![dict exists $a values $fig]} { return "$c: the bench printed no $fig" }
    if {![dict exists $b values indep_$fig]} { return "$c: the independent deck printed no indep_$fig" }
    set va [dict get $a values $fig]
    set vb [dict get $b values indep_$fig]
    set ok [expr {$leak ? [leak_close $va $vb] : [close_enough $unit $va $vb]}]
    if {!$ok} { return "$c: bench $va, independent $vb" }
    return ""
}
foreach view $CI_VIEWS {
    foreach f [cell_figures $CELL] {
        set fig [dict get $f figure]; set bench [dict get $f bench]; set unit [dict get $f unit]
        # an unmeasured figure has no bench yet; a derived one is compared below
        if {[dict get $f status] eq "unmeasured" || [dict get $f derive] ne {}} { continue }
        set ib [indep_deck_of $CELL $fig $bench]
        set cs [indep_corners $CELL $bench $ib]
        if {[deck_swept $CELL $ib]} {
            test "independent_${fig}_${view}_over_the_grid" [list apply {{view cs fig bench unit ib leak} {
                set bad {}
                foreach c $cs { set m [cmp_compare $view $c $fig $bench $unit $ib $leak]; if {$m ne ""} { lappend bad $m } }
                assert {![llength $bad]} "[llength $bad] of [llength $cs] points: [join [lrange $bad 0 9] {; }]"
            }} $view $cs $fig $bench $unit $ib [dict get $f leakage]]
            continue
        }
        foreach c $cs {
            test "independent_${fig}_${view}_$c" [list apply {{view c fig bench unit ib leak} {
                set m [cmp_compare $view $c $fig $bench $unit $ib $leak]
                assert {$m eq ""} $m
            }} $view $c $fig $bench $unit $ib [dict get $f leakage]]
        }
    }
}

# the derived residual (the checker's greatest |delay_k(c) - delay_k(tt 27)|
# over k) against the same taken here from the independent delays
foreach view $CI_VIEWS {
    test "independent_ramp_delay_residual_$view" [list apply {{view} {
        set ff [file join $::ROOT build $::CELL figures.tcl]
        source $ff
        set e [lsearch -inline -index 1 [lmap x [dict get $FIGURES($::CELL) figures] {list $x [dict get $x figure]}] ramp_delay_residual]
        set e [lindex $e 0]
        set ref [read_run [file join $::IND $view tt_27 indep_delay]]
        set c ff_85
        set run [read_run [file join $::IND $view $c indep_delay]]
        assert {[dict get $ref ok] && [dict get $run ok]}
        set worst 0
        for {set k 0} {$k < 8} {incr k} {
            set d [expr {abs([dict get [dict get $run values] indep_ramp_delay_k$k] - [dict get [dict get $ref values] indep_ramp_delay_k$k])}]
            set worst [expr {max($worst, $d)}]
        }
        set mine [dict get $e values $view $c]
        assert {[close_enough s $mine $worst]} "checker $mine, independent $worst"
    }} $view]
}

# the comparator's delays through the loop (model/cell_loop.tcl, run by make
# check) against the independent histogram check on the same weights, built
# here from the check's figures: interval 2^k T0 - delay_k(tt 27 °C) and
# overhead delay_k(corner), both buses, T0 nominal
source -encoding utf-8 [file join $ROOT spec budget.tcl]
source [file join $ROOT model weights.tcl]
source [file join $ROOT model mkweights.tcl]
foreach {view c} {pex ff_85 pex ss_85 pex ff_-40} {
    test "independent_cell_loop_${view}_$c" [list apply {{view c} {
        source [file join $::ROOT build $::CELL figures.tcl]
        set d {}
        foreach e [dict get $FIGURES($::CELL) figures] {
            if {[regexp {^ramp_delay_k([0-9])$} [dict get $e figure] -> k]} {
                dict set d $k [list [dict get $e values $view tt_27] [dict get $e values $view $c]]
            }
        }
        set w {}; set ov {}
        for {set k 0} {$k < 8} {incr k} {
            lassign [dict get $d $k] ref here
            set x [format %.6f [expr {-$ref * 1e9}]]
            lappend w S $k $x R $k $x
            lappend ov [format %.6f [expr {$here * 1e9}]]
        }
        set f [file join [tmpdir cloop] w.txt]
        weights::write_file $f [mkweights::make [list -weight $w -overhead_k $ov]] "comparator $view $c (tests/test_design.tcl)"
        set py [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
        set out [exec $py [file join $::TESTS_DIR indep stb_hist.py] $f]
        set bf [read_figs $out]
        foreach k {dnl_min dnl_max inl_min inl_max done_max} {
            if {![dict exists $bf $k]} { error "the independent check printed no $k" }
            set b($k) [dict get $bf $k]
        }
        set rpt [read_file [file join $::ROOT build $::CELL loop.rpt]]
        assert {[regexp -line "^$view +$c +(\\S+) +(\\S+) +(\\S+) +(\\S+) +(\\d+) +(\\S+)\$" $rpt -> a(dnl_min) a(dnl_max) a(inl_min) a(inl_max) miss a(done_max)]} "no line for $view $c in loop.rpt"
        foreach k {dnl_min dnl_max inl_min inl_max} { assert {abs($a($k) - $b($k)) <= 0.02} "$k: loop $a($k), independent $b($k)" }
        assert {abs($a(done_max) - $b(done_max)) <= 0.001} "done edge: loop $a(done_max), independent $b(done_max)"
    }} $view $c]
}
