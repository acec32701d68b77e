# test_judge_reference.tcl: the figure gate (flow/judge.tcl, flow/check.tcl)
# on the reference's figures, on planted results. The base case
# (tests/cases/judge/reference) holds the RESULT lines of a schematic run of
# the reference (benches dc, enable, mc) at the CI corners, copied into both
# views. Each case plants values into a fresh copy of it in which every
# judged figure is first set inside its limit (half of it; the derived ones
# from flat samples), so that a case does not hang on what the base run gave;
# then one figure is moved, at one corner at a time.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

set BASE [file join $TESTS_DIR cases judge reference]
set FIGS [cell_figures reference]
set CORN [corner_set ci]
# the corners a bench runs at (the mismatch bench: tt 27 °C alone, spec:
# bench_corners; the dc bench, swept, every point of the temperature grid
# at each process: spec bench_sweep), and those a figure is judged at
proc bench_corn {bench} { bench_corner_list reference $bench $::CORN }
proc judged_corn {f} {
    # read from the spec's -corners globs here, not through the judge's proc
    set g [dict get $f at_corners]
    set out {}
    foreach c [bench_corn [dict get $f bench]] {
        if {![llength $g]} { lappend out $c; continue }
        foreach p $g { if {[string match $p $c]} { lappend out $c; break } }
    }
    return $out
}
set MC_CORN [bench_corn mc]
# the corners a per-corner case is planted at: those a figure is judged at
# among the CI corners and, for a bench swept over the temperature grid, an
# inside point of the range at each process (the grid's other points are
# judged the same way: tests/test_sweep.tcl plants at every one of them)
set INSIDE_POINTS {tt_-20 ss_25 ff_50}
proc case_corn {f} {
    lmap c [judged_corn $f] { expr {$c in $::CORN || $c in $::INSIDE_POINTS ? $c : [continue]} }
}

proc fresh {} { copy_runs $::BASE judgeref }
proc judge {dir {corners {}}} {
    if {$corners eq {}} { set corners $::CORN }
    judge_cell reference $::FIGS {sch pex} pex $corners $dir
}
proc verdict_of {res fig} { dict get [entry_of $res $fig] verdict }
proc must_fail {dir} { set r [judge $dir]; if {[dict get $r pass]} { error "gate passed where it must fail" } ; return $r }
proc failing {res} {
    set out {}
    foreach e [dict get $res figures] { if {[dict get $e verdict] ne "PASS" && [dict get $e verdict] ne "reported"} { lappend out [dict get $e figure] } }
    return $out
}

# ---- the base case reads: every run, every figure, at every corner and view
set BASE_RES [judge [fresh]]
test judge_reference_base_reads_every_run_and_figure {
    assert {![llength [dict get $::BASE_RES problems]]} "[dict get $::BASE_RES problems]"
    foreach e [dict get $::BASE_RES figures] {
        assert {[dict get $e verdict] ne "MISSING"} "[dict get $e figure] missing"
        set f [fig_of [dict get $e figure]]
        foreach v {sch pex} { foreach c [bench_corn [dict get $f bench]] { assert {[dict exists $e values $v $c]} "[dict get $e figure] has no $v $c value" } }
    }
}
# the base run's own verdicts, printed (the first version of the reference
# need not meet its limits; the cases below set the figures they judge)
test judge_reference_base_verdict_printed {
    set t [format_judgement reference $::BASE_RES pex $::CORN]
    set last [lindex [split [string trim $t] \n] end]
    assert {[regexp {^CHECK reference (PASS|FAIL|NOT SIGNED OFF)} $last]} $last
    puts "# base case: $last; failing: [failing $::BASE_RES]"
}

# ---- each judged figure just past and just inside its limit, one corner at
# a time (the corners it is judged at). First every judged figure of the
# base is set to half its limit at every corner (all meet their limits: the
# check passes); then the one figure is moved at the one corner.
proc past_inside {kind lim} {
    switch -- $kind {
        lt { return [list $lim [expr {$lim * (1 - 1e-6)}]] }
        le { return [list [expr {$lim * (1 + 1e-6)}] $lim] }
        default { error "no case for kind $kind" }
    }
}
# a copy whose judged figures all meet their limits (plain figures at half
# the limit; the derived ones from flat samples), both views; made once and
# copied for each case
proc inside_copy {} {
    if {![info exists ::INSIDE_TEMPLATE]} { set ::INSIDE_TEMPLATE [make_inside_copy] }
    set d [tmpdir judgerefin]
    foreach v {sch pex} { file copy [file join $::INSIDE_TEMPLATE $v] [file join $d $v] }
    return $d
}
proc make_inside_copy {} {
    set d [fresh]
    foreach f $::FIGS {
        if {[dict get $f kind] eq "report" || [dict get $f derive] ne {}} { continue }
        foreach v {sch pex} { foreach c [bench_corn [dict get $f bench]] { plant $d $v $c [dict get $f bench] [dict get $f figure] [expr {0.5 * [dict get $f limit]}] } }
    }
    foreach v {sch pex} {
        foreach c [bench_corn dc] { flatten_ratio $d $v $c }
        foreach c $::MC_CORN { plant_sigma $d $v $c t0_s 3.9e-9 0.01; plant_sigma $d $v $c leg_s 1.0 0.01 }
    }
    return $d
}
# ratio_S = 1 at every supply: the spread is zero
proc flatten_ratio {d v c} { foreach s {1v62 1v80 1v98} { plant $d $v $c dc ratio_$s 1.0 } }
# samples PREFIX1..40 with mean m and relative sample sigma a: m (1 +- a z),
# z = sqrt(39/40) alternating in sign (mean 0, sample sigma 1 over 40)
proc plant_sigma {d v c prefix m a} {
    set z [expr {sqrt(39.0 / 40)}]
    for {set k 1} {$k <= 40} {incr k} {
        set s [expr {$k % 2 ? 1 : -1}]
        plant $d $v $c mc $prefix$k [expr {$m * (1 + $s * $a * $z)}]
    }
}
test judge_reference_all_inside_passes {
    set r [judge [inside_copy]]
    assert {[dict get $r pass] && [dict get $r signed_off]} "[dict get $r problems] failing: [failing $r]"
}
foreach f $FIGS {
    set fig [dict get $f figure]; set kind [dict get $f kind]; set lim [dict get $f limit]; set bench [dict get $f bench]
    if {$kind eq "report" || [dict get $f status] eq "unmeasured" || [dict get $f derive] ne {}} { continue }
    set status [dict get $f status]
    if {$status ni {gate unmet}} { error "figure $fig: status $status has no case here" }
    lassign [past_inside $kind $lim] past inside
    set jc [judged_corn $f]
    foreach c [case_corn $f] {
        if {$status eq "gate"} {
            test "${fig}_just_past_at_${c}_fails" [list apply {{fig bench c past} {
                set d [inside_copy]; plant $d pex $c $bench $fig $past
                set r [must_fail $d]; assert_eq [verdict_of $r $fig] FAIL
                assert_eq [failing $r] [list $fig]
            }} $fig $bench $c $past]
        } else {
            # a listed unmet limit: its own verdict fails and the cell is not
            # signed off, while the check's pass holds
            test "${fig}_listed_just_past_at_${c}_fails_its_verdict" [list apply {{fig bench c past} {
                set d [inside_copy]; plant $d pex $c $bench $fig $past
                set r [judge $d]; assert {[dict get $r pass]} "[dict get $r problems] failing: [failing $r]"
                assert_eq [verdict_of $r $fig] FAIL
                assert_eq [failing $r] [list $fig]
                assert {$fig in [dict get $r unmet]} "not on the cell's unmet list"
                assert {![dict get $r signed_off]} "signed off with a listed limit failing"
            }} $fig $bench $c $past]
        }
        test "${fig}_just_inside_at_${c}_passes" [list apply {{fig bench c inside} {
            set d [inside_copy]; plant $d pex $c $bench $fig $inside
            set r [judge $d]; assert {[dict get $r pass] && [dict get $r signed_off]} "failing: [failing $r]"
            assert_eq [verdict_of $r $fig] PASS
        }} $fig $bench $c $inside]
    }
    # a corner the figure is not judged at: printed, not judged
    foreach c [bench_corn $bench] {
        if {$c in $jc || ($c ni $::CORN && $c ni $::INSIDE_POINTS)} { continue }
        test "${fig}_far_past_at_unjudged_${c}_is_printed_not_judged" [list apply {{fig bench c lim} {
            set d [inside_copy]; set v [expr {10 * $lim}]
            plant $d pex $c $bench $fig $v
            set r [judge $d]
            assert {[dict get $r pass]} "failing: [failing $r]"
            assert_eq [verdict_of $r $fig] PASS
            assert {$c ni [dict get [entry_of $r $fig] judged_corners]}
            set t [format_judgement reference $r pex $::CORN]
            # printed: at a corner of the set on the figure's per-corner line,
            # at a point of the grid inside the range as the greatest over it
            if {$c in $::CORN} {
                assert {[regexp -line "^$fig .* $c: [eng $v [dict get [fig_of $fig] unit]] /" $t]} "the value at $c is not printed"
            } else {
                assert {[string first "pex: least" $t] >= 0 && [string first "greatest [eng $v [dict get [fig_of $fig] unit]] at $c;" $t] >= 0} "the value at $c is not printed as the greatest over the grid"
            }
            set limline [lsearch -inline -regexp [split $t \n] "^$fig "]
            assert {[string first " at [join [dict get [fig_of $fig] at_corners] ,] " $limline] >= 0} "the judged corners are not printed: $limline"
        }} $fig $bench $c $lim]
    }
    # the schematic is printed, not judged
    test "${fig}_past_in_schematic_only_is_printed" [list apply {{fig bench past c} {
        set d [inside_copy]; plant $d sch $c $bench $fig $past
        set r [judge $d]; assert {[dict get $r pass]} "failing: [failing $r]"
        assert {[string match "*sch FAIL*" [format_judgement reference $r pex $::CORN]]} "report does not flag the schematic figure"
    }} $fig $bench $past [lindex $jc end]]
}
# active_current is judged at tt only: with no tt corner it cannot be judged
test active_current_with_no_judged_corner_fails {
    set r [judge [inside_copy] {ss_85 ff_85}]
    assert {![dict get $r pass]} "passed with no corner to judge the active current at"
    assert_eq [verdict_of $r active_current] MISSING
    assert {[lsearch -glob [dict get $r problems] "figure active_current: none of the corners*"] >= 0} "[dict get $r problems]"
}

# ---- the derived figures: planted samples just past and just inside, each
# judged corner and side, one at a time
set RATIO [fig_of ratio_spread]
set RLIM [dict get $RATIO limit]
test ratio_spread_zero_when_flat {
    set r [judge [inside_copy]]
    foreach c $::CORN { assert {[dict get [entry_of $r ratio_spread] values pex $c] == 0} }
}
foreach c $CORN {
    foreach s {1v62 1v98} {
        foreach side {1 -1} {
            set sname [expr {$side > 0 ? "above" : "below"}]
            test "ratio_spread_just_past_${sname}_at_${s}_${c}_fails" [list apply {{c s side} {
                set d [inside_copy]
                plant $d pex $c dc ratio_$s [expr {1 + $side * $::RLIM * (1 + 1e-5)}]
                set r [must_fail $d]; assert_eq [verdict_of $r ratio_spread] FAIL
                assert_eq [failing $r] ratio_spread
            }} $c $s $side]
            test "ratio_spread_just_inside_${sname}_at_${s}_${c}_passes" [list apply {{c s side} {
                set d [inside_copy]
                plant $d pex $c dc ratio_$s [expr {1 + $side * $::RLIM * (1 - 1e-5)}]
                set r [judge $d]; assert {[dict get $r pass]} "failing: [failing $r]"
            }} $c $s $side]
        }
    }
}
# the reference point (tt 27 °C, 1.8 V) moved: every other corner's spread
# moves with it (1 / (1 + x) - 1 is past -RLIM for x = 1.1 RLIM)
test ratio_spread_reference_point_moved_fails {
    set d [inside_copy]
    plant $d pex tt_27 dc ratio_1v80 [expr {1 + $RLIM * 1.1}]
    set r [must_fail $d]; assert_eq [verdict_of $r ratio_spread] FAIL
    foreach c $::CORN { assert {[dict get [entry_of $r ratio_spread] values pex $c] > $::RLIM} "spread at $c" }
}
test ratio_spread_without_tt_27_cannot_be_judged {
    set r [judge [inside_copy] {ss_85 ff_85}]
    assert {![dict get $r pass]}
    assert_eq [verdict_of $r ratio_spread] MISSING
}
foreach fig {t0_sigma leg_sigma} prefix {t0_s leg_s} m {3.9e-9 1.0} {
    set lim [dict get [fig_of $fig] limit]
    foreach c $MC_CORN {
        # a gate just past fails the check; a listed (unmet) one fails its own
        # verdict and keeps the cell off the signed-off list, the check passing
        test "${fig}_just_past_at_${c}_fails" [list apply {{fig prefix m lim c st} {
            set d [inside_copy]; plant_sigma $d pex $c $prefix $m [expr {$lim * (1 + 1e-5)}]
            if {$st eq "gate"} {
                set r [must_fail $d]
            } else {
                set r [judge $d]; assert {[dict get $r pass]} "a listed figure failing failed the check"
                assert {$fig in [dict get $r unmet]} "not on the cell's unmet list"
                assert {![dict get $r signed_off]} "signed off with a listed limit failing"
            }
            assert_eq [verdict_of $r $fig] FAIL
            assert_eq [failing $r] [list $fig]
        }} $fig $prefix $m $lim $c [dict get [fig_of $fig] status]]
        test "${fig}_just_inside_at_${c}_passes" [list apply {{fig prefix m lim c} {
            set d [inside_copy]; plant_sigma $d pex $c $prefix $m [expr {$lim * (1 - 1e-5)}]
            set r [judge $d]; assert {[dict get $r pass]} "failing: [failing $r]"
            set v [dict get [entry_of $r $fig] values pex $c]
            assert {abs($v / $lim - 1) < 2e-5} "planted sigma read as $v"
        }} $fig $prefix $m $lim $c]
    }
}
# the printed sigmas are printed, not judged
test vref_and_ichg_sigma_far_out_are_printed {
    set d [inside_copy]
    foreach c $::MC_CORN { plant_sigma $d pex $c vref_s 0.9 0.5; plant_sigma $d pex $c ichg_s 2e-6 0.5 }
    set r [judge $d]; assert {[dict get $r pass]} "failing: [failing $r]"
    foreach fig {vref_sigma ichg_sigma} { assert_eq [verdict_of $r $fig] reported }
}

# ---- the worst corner named, unequal inputs in both orders
foreach fig {t0_high_1v62 t0_low_1v98 idle_current settle_worst} {
    set f [fig_of $fig]
    test "${fig}_worst_corner_named_in_both_orders" [list apply {{fig bench lim} {
        set pairs [list ss_-40 [expr {0.2 * $lim}] ff_85 [expr {0.4 * $lim}]  ss_-40 [expr {0.4 * $lim}] ff_85 [expr {0.2 * $lim}]]
        # a swept bench: a point inside the range against a corner of the set
        if {[bench_swept reference $bench]} { lappend pairs ss_25 [expr {0.2 * $lim}] ss_85 [expr {0.4 * $lim}]  ss_25 [expr {0.4 * $lim}] ss_85 [expr {0.2 * $lim}] }
        foreach {c1 v1 c2 v2} $pairs {
            set d [inside_copy]
            foreach c [bench_corn $bench] { plant $d pex $c $bench $fig [expr {0.1 * $lim}] }
            plant $d pex $c1 $bench $fig $v1; plant $d pex $c2 $bench $fig $v2
            set w [dict get [entry_of [judge $d] $fig] worst pex]
            assert_eq [lindex $w 0] [expr {$v1 > $v2 ? $c1 : $c2}]
            assert {[lindex $w 1] == max($v1, $v2)}
        }
    }} $fig [dict get $f bench] [dict get $f limit]]
}
test ratio_spread_worst_corner_named_in_both_orders {
    foreach {c1 a1 c2 a2} {tt_27 0.004 ss_85 0.006  tt_27 0.006 ss_85 0.004} {
        set d [inside_copy]
        # the spread from 1v98 at each of the two corners (tt 27's own 1v80 stays 1)
        plant $d pex $c1 dc ratio_1v98 [expr {1 + $a1}]; plant $d pex $c2 dc ratio_1v98 [expr {1 - $a2}]
        set w [dict get [entry_of [judge $d] ratio_spread] worst pex]
        assert_eq [lindex $w 0] [expr {$a1 > $a2 ? $c1 : $c2}]
        assert {abs([lindex $w 1] - max($a1, $a2)) < 1e-9} "worst [lindex $w 1]"
    }
}
# the mismatch bench runs at its own corners alone: its figures are judged
# there, and no run is looked for at the others
test mismatch_figures_judged_at_the_mismatch_corners_alone {
    set r [judge [inside_copy]]
    foreach fig {t0_sigma vref_sigma ichg_sigma leg_sigma} {
        assert_eq [dict get [entry_of $r $fig] judged_corners] $::MC_CORN
        assert_eq [lsort [dict keys [dict get [entry_of $r $fig] values pex]]] [lsort $::MC_CORN]
    }
}
# ---- a check that can't run fails
proc garble {name script} {
    test "garbled_reference_$name" [list apply {{script} {
        set d [inside_copy]; apply [list {d} $script] $d
        set r [judge $d]
        if {[dict get $r pass]} { error "gate passed on a garbled input" }
    }} $script]
}
garble missing_run            { file delete -force [file join $d pex tt_27 dc] }
garble missing_rc             { file delete [file join $d pex ss_85 enable rc] }
garble nonzero_rc             { write_file [file join $d pex ff_-40 enable rc] "1\n" }
garble mc_missing             { file delete -force [file join $d pex [lindex $::MC_CORN 0] mc] }
garble mc_nonzero_rc          { write_file [file join $d sch [lindex $::MC_CORN 0] mc rc] "124\n" }
garble missing_corner         { file delete -force [file join $d pex ss_-40] }
garble missing_sample_line    { unplant $d pex [lindex $::MC_CORN 0] mc t0_s17 }
garble missing_leg_sample     { unplant $d pex [lindex $::MC_CORN 0] mc leg_s40 }
garble missing_vref_sample    { unplant $d pex [lindex $::MC_CORN 0] mc vref_s1 }
garble missing_ratio_line     { unplant $d pex ff_-40 dc ratio_1v62 }
garble missing_ratio_at_tt    { unplant $d pex tt_27 dc ratio_1v80 }
garble missing_figure         { unplant $d pex tt_27 dc idle_current }
garble missing_report_figure  { unplant $d pex ss_-40 dc vref_1v98 }
garble unparsed_value         { plant $d pex tt_27 dc t0_high_1v80 8e-2x }
garble empty_value            { plant $d pex ff_85 enable t0_first_s {} }
garble meas_failed            { plant $d pex ss_85 enable settle_worst {$&worst} }
garble settle_time_not_known  { set f [file join $d pex ss_-40 enable out.txt]; unplant $d pex ss_-40 enable settle_tshare; write_file $f "[read_file $f]ERROR: T0 is still 0.00106636 from its operating point 88 us after EN: settle_tshare not known\n" }
garble window_too_few_points  { set f [file join $d pex tt_27 enable out.txt]; write_file $f "[read_file $f]ERROR: only 12 points of the window read\n" }
garble unparsed_sample        { plant $d pex [lindex $::MC_CORN 0] mc t0_s3 1.2ns }
garble duplicated_figure      { set f [file join $d pex tt_27 dc out.txt]; write_file $f "[read_file $f]RESULT active_current 1e-6\n" }
garble ngspice_error          { set f [file join $d pex ss_85 dc out.txt]; write_file $f "Error: unknown subckt: xref en vref pb pbc ibk1 ibk2 vdd 0 reference\n[read_file $f]" }
garble ngspice_meas_error     { set f [file join $d pex ff_85 enable out.txt]; write_file $f "[read_file $f]Error: measure  tc  when(WHEN) : out of interval\n" }
garble aborted_run            { set f [file join $d pex ff_-40 enable out.txt]; write_file $f "[read_file $f]doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n" }
garble zero_mean_samples      { for {set k 1} {$k <= 40} {incr k} { plant $d pex [lindex $::MC_CORN 0] mc leg_s$k [expr {$k % 2 ? 1 : -1}] } }

# ---- the script: its exit code follows the verdict
# The script runs the ratchet (flow/judge.tcl) with a best file: with every
# figure inside, each listed limit is met now and fails the check until it
# is made a gate; with every listed figure past its limit (as the design
# has them) and at its best, the check passes, not signed off.
proc listed_past {d} {
    foreach f $::FIGS {
        if {[dict get $f status] ne "unmet"} { continue }
        set dv [dict get $f derive]
        foreach c [judged_corn $f] {
            if {[lindex $dv 0] eq "relsigma"} {
                plant_sigma $d pex $c [lindex $dv 1] 1.0 [expr {[dict get $f limit] * 1.01}]
            } else {
                plant $d pex $c [dict get $f bench] [dict get $f figure] [expr {[dict get $f limit] * 1.01}]
            }
        }
    }
}
test check_script_exit_codes_reference {
    set d [inside_copy]
    set ck [file join $ROOT flow check.tcl]
    set b [best_file_of reference $::FIGS $::CORN $d]
    set r1 [catch {exec tclsh $ck reference ci -sim $d -report [file join $d r.txt] -best $b} o1]
    assert {$r1 != 0} "all inside, listed limits met, passed: $o1"
    foreach f $::FIGS {
        if {[dict get $f status] eq "unmet"} { assert {[regexp -line "^MET NOW: reference [dict get $f figure], make it a gate$" $o1]} "no MET NOW line for [dict get $f figure]" }
    }
    # the listed figures past their limits, at their best: not signed off, exit 0
    listed_past $d
    set b [best_file_of reference $::FIGS $::CORN $d]
    set r2 [catch {exec tclsh $ck reference ci -sim $d -report [file join $d r.txt] -best $b} o2]
    assert {$r2 == 0} "listed unmet figures failing made the check fail: $o2"
    foreach f $::FIGS {
        if {[dict get $f status] eq "unmet"} { assert {[string match "*CHECK reference NOT SIGNED OFF:*[dict get $f figure]*" $o2]} "no NOT SIGNED OFF line" }
    }
    plant $d pex ss_85 dc idle_current [expr {[dict get [fig_of idle_current] limit] * 1.000001}]
    assert {[catch {exec tclsh $ck reference ci -sim $d -report [file join $d r.txt] -best $b}]} "a planted failure passed"
    set e [tmpdir judgeref]
    assert {[catch {exec tclsh $ck reference ci -sim $e -report [file join $e r.txt] -best $b}]} "missing results passed"
}

# ---- the leakage gate (spec/spec.tcl, LEAKAGE): the idle current
leakage_gate_cases reference $FIGS $CORN fresh judge
