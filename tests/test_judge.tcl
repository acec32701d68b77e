# test_judge.tcl: the figure gate (flow/judge.tcl, flow/check.tcl) on planted
# results. The base case (tests/cases/judge/base) holds the RESULT lines of a
# schematic run of the comparator at the CI corners, copied into both views
# (the out_before_crossing_* and out_while_below_after_enable lines come from
# a later schematic run of the overdrive and enable benches that read them, as
# the comment line above them says).
source [file join [file dirname [file normalize [info script]]] lib.tcl]

set BASE [file join $TESTS_DIR cases judge base]
set FIGS [cell_figures comparator]
set CORN [corner_set ci]

proc fresh {} { copy_runs $::BASE judge }
proc judge {dir} { judge_cell comparator $::FIGS {sch pex} pex $::CORN $dir }
proc verdict_of {res fig} {
    foreach e [dict get $res figures] { if {[dict get $e figure] eq $fig} { return [dict get $e verdict] } }
    error "no figure $fig"
}
proc must_pass {dir} { set r [judge $dir]; if {![dict get $r pass]} { error "gate failed: [dict get $r problems] [lmap e [dict get $r figures] {list [dict get $e figure] [dict get $e verdict]}]" } ; return $r }
proc must_fail {dir} { set r [judge $dir]; if {[dict get $r pass]} { error "gate passed where it must fail" } ; return $r }

test judge_base_passes { must_pass [fresh] }

# ---- each judged figure just past and just inside its limit, one corner at
# a time (the corners it is judged at). A gate figure just past fails the
# check; a listed unmet one fails its own verdict and takes the cell off the
# signed-off list while the check's pass holds.
proc past_inside {kind lim} {
    switch -- $kind {
        lt { return [list $lim [expr {$lim * (1 - 1e-6)}]] }
        le { return [list [expr {$lim * (1 + 1e-6)}] $lim] }
        default { error "no case for kind $kind" }
    }
}
foreach f $FIGS {
    set fig [dict get $f figure]; set kind [dict get $f kind]; set lim [dict get $f limit]; set bench [dict get $f bench]
    set status [dict get $f status]
    if {$kind eq "report" || $status eq "unmeasured" || [dict get $f derive] ne {}} { continue }
    lassign [past_inside $kind $lim] past inside
    set jc [figure_corners $f $CORN]
    foreach c $jc {
        if {$status eq "gate"} {
            test "${fig}_just_past_at_${c}_fails" [list apply {{fig bench c past} {
                set d [fresh]; plant $d pex $c $bench $fig $past
                set r [must_fail $d]; assert_eq [verdict_of $r $fig] FAIL
            }} $fig $bench $c $past]
            test "${fig}_just_inside_at_${c}_passes" [list apply {{fig bench c inside} {
                set d [fresh]; plant $d pex $c $bench $fig $inside; must_pass $d
            }} $fig $bench $c $inside]
        } else {
            test "${fig}_listed_just_past_at_${c}_fails_its_verdict" [list apply {{fig bench c past inside jc} {
                set d [fresh]
                foreach x $jc { plant $d pex $x $bench $fig $inside }
                set r [must_pass $d]; assert_eq [verdict_of $r $fig] PASS
                plant $d pex $c $bench $fig $past
                set r [must_pass $d]; assert_eq [verdict_of $r $fig] FAIL
                assert {$fig in [dict get $r unmet]} "not on the cell's unmet list"
                assert {![dict get $r signed_off]} "signed off with a listed limit failing"
            }} $fig $bench $c $past $inside $jc]
        }
    }
    # a corner the figure is not judged at is printed, not judged
    foreach c $CORN {
        if {$c in $jc} { continue }
        test "${fig}_far_past_at_unjudged_${c}_is_not_judged" [list apply {{fig bench c lim} {
            set d [fresh]; plant $d pex $c $bench $fig [expr {10 * $lim}]
            set r [judge $d]
            assert_eq [verdict_of $r $fig] PASS
        }} $fig $bench $c $lim]
    }
    # the schematic is printed, not judged: a schematic figure past the limit
    # leaves the gate to the extracted one, and the report shows it
    if {$status eq "gate"} {
        test "${fig}_past_in_schematic_only_is_printed" [list apply {{fig bench past c} {
            set d [fresh]; plant $d sch $c $bench $fig $past
            set r [must_pass $d]
            set t [format_judgement comparator $r pex $::CORN]
            assert {[string match "*sch FAIL*" $t]} "report does not flag the schematic figure"
        }} $fig $bench $past [lindex $jc end]]
    }
}
# a figure judged at tt only, with no tt corner in the set: it cannot be judged
test figure_with_no_judged_corner_fails {
    set d [fresh]
    set r [judge_cell comparator $::FIGS {sch pex} pex {ss_85 ff_85} $d]
    assert {![dict get $r pass]} "passed with no corner to judge the energy share at"
}

# ---- the derived residual: each corner and each side, one item at a time
proc flatten_ramp {d} {
    foreach v {sch pex} {
        foreach c $::CORN {
            for {set k 0} {$k < 8} {incr k} { plant $d $v $c ramp ramp_delay_k$k [expr {(1 + $k) * 1e-9}] }
        }
    }
}
set RES [lindex [lmap f $FIGS { expr {[dict get $f figure] eq "ramp_delay_residual" ? $f : [continue]} }] 0]
set RLIM [dict get $RES limit]
test residual_zero_when_every_corner_equals_the_reference {
    set d [fresh]; flatten_ramp $d
    set r [judge $d]; assert_eq [verdict_of $r ramp_delay_residual] PASS
}
foreach c $CORN {
    if {$c eq "tt_27"} { continue }
    foreach side {1 -1} {
        set sname [expr {$side > 0 ? "slower" : "faster"}]
        test "residual_just_past_${sname}_at_${c}_fails" [list apply {{c side} {
            set d [fresh]; flatten_ramp $d
            plant $d pex $c ramp ramp_delay_k3 [expr {4e-9 + $side * $::RLIM * (1 + 1e-5)}]
            set r [must_pass $d]; assert_eq [verdict_of $r ramp_delay_residual] FAIL
            assert {![dict get $r signed_off]}
        }} $c $side]
        test "residual_just_inside_${sname}_at_${c}_passes" [list apply {{c side} {
            set d [fresh]; flatten_ramp $d
            plant $d pex $c ramp ramp_delay_k3 [expr {4e-9 + $side * $::RLIM * (1 - 1e-5)}]
            set r [judge $d]; assert_eq [verdict_of $r ramp_delay_residual] PASS
        }} $c $side]
    }
}
test residual_reference_corner_moved_fails {
    set d [fresh]; flatten_ramp $d
    plant $d pex tt_27 ramp ramp_delay_k5 [expr {6e-9 + $RLIM * 1.01}]
    set r [judge $d]; assert_eq [verdict_of $r ramp_delay_residual] FAIL
}
test residual_without_the_reference_corner_cannot_be_judged {
    set d [fresh]
    set r [judge_cell comparator $::FIGS {sch pex} pex {ss_85 ff_85} $d]
    assert {![dict get $r pass]}
    foreach e [dict get $r figures] { if {[dict get $e figure] eq "ramp_delay_residual"} { assert_eq [dict get $e verdict] MISSING } }
}
# the greatest over k, and over corners, in both orders
test residual_greatest_over_k_both_orders {
    foreach {ka va kb vb} {1 5e-11 6 1e-10  1 1e-10 6 5e-11} {
        set vals [dict create tt_27 [dict create] ss_85 [dict create]]
        for {set k 0} {$k < 8} {incr k} { dict set vals tt_27 ramp_delay_k$k 1e-9; dict set vals ss_85 ramp_delay_k$k 1e-9 }
        dict set vals ss_85 ramp_delay_k$ka [expr {1e-9 + $va}]
        dict set vals ss_85 ramp_delay_k$kb [expr {1e-9 - $vb}]
        set got [derived_value {residual ramp_delay_k 0 7 tt_27} $vals ss_85]
        assert {abs($got - max($va, $vb)) < 1e-15} "got $got"
    }
}
test residual_worst_corner_named_both_orders {
    foreach {c1 v1 c2 v2} {ss_85 1e-10 ff_85 2e-10  ss_85 2e-10 ff_85 1e-10} {
        set d [fresh]; flatten_ramp $d
        plant $d pex $c1 ramp ramp_delay_k2 [expr {3e-9 + $v1}]
        plant $d pex $c2 ramp ramp_delay_k6 [expr {7e-9 - $v2}]
        set r [judge $d]
        foreach e [dict get $r figures] {
            if {[dict get $e figure] ne "ramp_delay_residual"} continue
            set w [dict get $e worst pex]
            assert_eq [lindex $w 0] [expr {$v1 > $v2 ? $c1 : $c2}]
            assert {abs([lindex $w 1] - max($v1, $v2)) < 1e-15}
        }
    }
}
# ---- the other derivations (the reference's figures): unequal inputs in
# both orders, and what cannot be read
test relspread_greatest_over_suffixes_both_orders {
    foreach {a b} {1.03 0.95  0.95 1.03} {
        set vals [dict create tt_27 [dict create r_1v80 2.0] ss_85 [dict create r_1v62 [expr {2.0 * $a}] r_1v80 2.0 r_1v98 [expr {2.0 * $b}]]]
        set got [derived_value {relspread r_ {1v62 1v80 1v98} tt_27 1v80} $vals ss_85]
        assert {abs($got - 0.05) < 1e-12} "got $got for $a $b"
    }
    # the reference is the named corner and suffix, not the corner's own
    set vals [dict create tt_27 [dict create r_1v80 2.0] ss_85 [dict create r_1v62 2.2 r_1v80 2.2 r_1v98 2.2]]
    assert {abs([derived_value {relspread r_ {1v62 1v80 1v98} tt_27 1v80} $vals ss_85] - 0.1) < 1e-12}
}
test relspread_missing_values_cannot_be_judged {
    set vals [dict create ss_85 [dict create r_1v62 1 r_1v80 1 r_1v98 1]]
    assert {[catch {derived_value {relspread r_ {1v62 1v80 1v98} tt_27 1v80} $vals ss_85}]} "no reference corner passed"
    set vals [dict create tt_27 [dict create r_1v80 1] ss_85 [dict create r_1v62 1 r_1v80 1]]
    assert {[catch {derived_value {relspread r_ {1v62 1v80 1v98} tt_27 1v80} $vals ss_85}]} "a missing suffix passed"
    set vals [dict create tt_27 [dict create r_1v80 0] ss_85 [dict create r_1v62 1 r_1v80 1 r_1v98 1]]
    assert {[catch {derived_value {relspread r_ {1v62 1v80 1v98} tt_27 1v80} $vals ss_85}]} "a zero reference passed"
}
test relsigma_of_known_samples {
    # samples 1, 2, 3, 4: mean 2.5, sample sigma sqrt(5/3)
    set vals [dict create tt_27 [dict create s1 1 s2 2 s3 3 s4 4]]
    set got [derived_value {relsigma s 1 4} $vals tt_27]
    assert {abs($got - sqrt(5.0/3) / 2.5) < 1e-12} "got $got"
    # a factor of 2 in the spread doubles it; the order of the samples does not matter
    set vals [dict create tt_27 [dict create s1 4 s2 3 s3 2 s4 1]]
    assert {abs([derived_value {relsigma s 1 4} $vals tt_27] - sqrt(5.0/3) / 2.5) < 1e-12}
    set vals [dict create tt_27 [dict create s1 -0.5 s2 1.5 s3 3.5 s4 5.5]]
    assert {abs([derived_value {relsigma s 1 4} $vals tt_27] - 2 * sqrt(5.0/3) / 2.5) < 1e-12}
}
test relsigma_missing_sample_cannot_be_judged {
    set vals [dict create tt_27 [dict create s1 1 s2 2 s4 4]]
    assert {[catch {derived_value {relsigma s 1 4} $vals tt_27}]} "a missing sample passed"
    set vals [dict create tt_27 [dict create s1 1]]
    assert {[catch {derived_value {relsigma s 1 1} $vals tt_27}]} "one sample passed"
    set vals [dict create tt_27 [dict create s1 -1 s2 1]]
    assert {[catch {derived_value {relsigma s 1 2} $vals tt_27}]} "a zero mean passed"
}

# the final line: listed limits failing -> NOT SIGNED OFF (exit 0), a gate
# failing -> FAIL; unmeasured figures keep the cell off the signed-off list
test verdict_line_not_signed_off_and_fail {
    set d [fresh]
    set r [judge $d]
    set last [lindex [split [string trim [format_judgement comparator $r pex $::CORN]] \n] end]
    assert {[string match "CHECK comparator NOT SIGNED OFF:*offset_sigma*" $last]} $last
    plant $d pex tt_27 supply active_current_below 1e-5
    set r [judge $d]
    set last [lindex [split [string trim [format_judgement comparator $r pex $::CORN]] \n] end]
    assert_eq $last "CHECK comparator FAIL"
}
test unmeasured_figures_are_listed_not_passed {
    set r [judge [fresh]]
    foreach fig {offset_sigma ramp_delay_residual_supply} {
        assert_eq [verdict_of $r $fig] "NOT MEASURED"
        assert {$fig in [dict get $r unmet]}
    }
}

# ---- worst over corners: unequal inputs in both orders
foreach {kind a b want} {le 1.0 5.0 5.0  lt 2.0 -1.0 2.0  report 3.0 7.0 7.0  ge 1.0 5.0 1.0  gt 4.0 2.0 2.0  abs_le -5.0 3.0 -5.0} {
    test "worst_of_${kind}_both_orders" [list apply {{kind a b want} {
        assert_eq [lindex [worst_of $kind [list [list x $a] [list y $b]]] 1] $want
        assert_eq [lindex [worst_of $kind [list [list y $b] [list x $a]]] 1] $want
    }} $kind $a $b $want]
}
foreach fig {ramp_delay_k0 idle_current_inp_low enable_settle out_before_crossing_50mV out_before_crossing_k0_after_enable out_while_below_after_enable} bench {ramp supply enable overdrive enable enable} {
    test "${fig}_worst_corner_named_in_both_orders" [list apply {{fig bench} {
        foreach {c1 v1 c2 v2} {tt_27 1e-10 ff_85 2e-10  tt_27 2e-10 ff_85 1e-10} {
            set d [fresh]
            foreach c [bench_corner_list comparator $bench $::CORN] { plant $d pex $c $bench $fig 5e-11 }
            plant $d pex $c1 $bench $fig $v1; plant $d pex $c2 $bench $fig $v2
            set r [judge $d]
            foreach e [dict get $r figures] {
                if {[dict get $e figure] ne $fig} continue
                set w [dict get $e worst pex]
                set exp [expr {$v1 > $v2 ? [list $c1 $v1] : [list $c2 $v2]}]
                assert_eq [lindex $w 0] [lindex $exp 0]
                assert {[lindex $w 1] == [lindex $exp 1]}
            }
        }
    }} $fig $bench]
}

# ---- a check that can't run fails
proc garble {name script} {
    test "garbled_$name" [list apply {{script} {
        set d [fresh]; apply [list {d} $script] $d; must_fail $d
    }} $script]
}
garble missing_rc          { file delete [file join $d pex tt_27 ramp rc] }
garble nonzero_rc          { write_file [file join $d pex ss_85 ramp rc] "1\n" }
garble timeout_rc          { write_file [file join $d pex ss_85 supply rc] "124\n" }
garble empty_rc            { write_file [file join $d sch ff_85 ramp rc] "" }
garble missing_output      { file delete [file join $d pex ff_-40 supply out.txt] }
garble empty_output        { write_file [file join $d pex ff_-40 supply out.txt] "" }
garble unparsed_value      { plant $d pex tt_27 ramp ramp_delay_k0 1.2ns }
garble unparsed_line       { set f [file join $d pex tt_27 ramp out.txt]; write_file $f "[read_file $f]RESULT ramp_delay_k0\n" }
garble duplicated_figure   { set f [file join $d pex tt_27 ramp out.txt]; write_file $f "[read_file $f]RESULT ramp_delay_k0 1e-9\n" }
garble missing_figure      { set f [file join $d pex ss_-40 supply out.txt]; set t [read_file $f]; regsub -line {^RESULT idle_current_inp_high .*$} $t {} t; write_file $f $t }
garble missing_report_fig  { set f [file join $d pex ss_-40 ramp out.txt]; set t [read_file $f]; regsub -line {^RESULT ramp_delay_k7 .*$} $t {} t; write_file $f $t }
garble missing_corner      { file delete -force [file join $d pex ff_85] }
garble missing_view        { file delete -force [file join $d sch] }
garble missing_bench       { file delete -force [file join $d pex tt_27 overdrive] }
garble aborted_run         { set f [file join $d pex ss_85 ramp out.txt]; write_file $f "[read_file $f]doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n" }
garble ngspice_error       { set f [file join $d pex ss_85 supply out.txt]; write_file $f "Error: unknown subckt: x0 inp inn en out vdd 0 comparator\n[read_file $f]" }
garble meas_failed         { plant $d pex tt_27 ramp ramp_delay_k3 {$&d3} }
garble recovery_missing    { file delete -force [file join $d pex ss_85 recovery] }
garble recovery_meas_failed { plant $d pex ff_-40 recovery recovery_delay_k1 {$&ra} }
garble recovery_aborted    { set f [file join $d pex tt_27 recovery out.txt]; write_file $f "[read_file $f]doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n" }
garble residual_source_missing { set f [file join $d pex ss_-40 ramp out.txt]; set t [read_file $f]; regsub -line {^RESULT ramp_delay_k6 .*$} $t {} t; write_file $f $t }

# the figures of OUT before the crossing: a line missing, a value that does
# not parse, a measurement that failed (ngspice leaves the $& unexpanded)
garble out_before_crossing_missing   { unplant $d pex ss_85 overdrive out_before_crossing_20mV }
garble out_before_crossing_unparsed  { plant $d pex ff_-40 overdrive out_before_crossing_100mV 0.1V }
garble out_before_crossing_meas_failed { plant $d pex tt_27 overdrive out_before_crossing_5mV {$&ob5} }
garble out_before_crossing_k0_missing { unplant $d pex ff_85 enable out_before_crossing_k0_after_enable }
garble out_before_crossing_k0_unparsed { plant $d pex ss_-40 enable out_before_crossing_k0_after_enable 1e-3x }
garble out_while_below_missing       { unplant $d pex tt_27 enable out_while_below_after_enable }
garble out_while_below_meas_failed   { plant $d pex ss_85 enable out_while_below_after_enable {$&oh} }
garble out_while_below_in_schematic_missing { unplant $d sch ff_85 enable out_while_below_after_enable }

# ---- delays judged positive (spec -positive): at every corner, zero and a
# tiny negative value fail the check whatever the figure's kind and status,
# a tiny positive one does not; a listed figure (its limit known unmet), a
# reported one and gated ones
foreach {fig bench} {recovery_delay_k1 recovery od_delay_50mV overdrive rise_before_reset_k1 recovery enable_settle enable out_fall_time recovery} {
    test "${fig}_is_marked_positive" [list apply {{fig} { assert {[dict get [fig_of $fig] positive] == 1} }} $fig]
    foreach c $CORN {
        foreach {name v} {zero 0 tiny_negative -1e-15} {
            test "${fig}_${name}_at_${c}_fails" [list apply {{fig bench c v} {
                set d [fresh]; plant $d pex $c $bench $fig $v
                set r [must_fail $d]
                assert_eq [verdict_of $r $fig] FAIL
                assert {[lsearch -glob [dict get $r problems] "figure $fig: not positive at $c (pex)*"] >= 0} "no problem line naming $c: [dict get $r problems]"
                assert {$fig ni [dict get $r unmet]} "a non-positive delay put on the unmet list instead of failing"
            }} $fig $bench $c $v]
        }
        test "${fig}_tiny_positive_at_${c}_passes" [list apply {{fig bench c} {
            set d [fresh]; plant $d pex $c $bench $fig 1e-15
            set r [must_pass $d]
            assert {![llength [dict get $r problems]]} [dict get $r problems]
        }} $fig $bench $c]
    }
}
# the figures of a kind that may not be negative in any sense are not marked:
# the residual (a magnitude, zero at its reference corner by construction)
# and the voltages
test positive_marks_only_times {
    foreach f $FIGS {
        if {[dict get $f positive]} { assert_eq [dict get $f unit] s "[dict get $f figure] marked positive" }
    }
    assert {![dict get [fig_of ramp_delay_residual] positive]}
    assert {[catch {cell_limit comparator x_test_v overdrive lt 1 V DNL "a voltage marked positive, which the spec refuses" -positive}]}
}
# a non-positive value in the schematic alone is printed, not judged
test od_delay_50mV_zero_in_schematic_only_is_printed {
    set d [fresh]; plant $d sch ss_85 overdrive od_delay_50mV 0
    set r [must_pass $d]
    assert {[string match "*sch FAIL*" [format_judgement comparator $r pex $::CORN]]} "report does not flag the schematic figure"
}
# positivity is at every corner the bench ran at, not only at the corners the
# figure is judged at: the figure judged at tt alone (-corners tt_*), a
# negative value at ss 85 °C alone still fails
foreach fig {od_delay_50mV recovery_delay_k1} bench {overdrive recovery} {
    test "${fig}_negative_at_an_unjudged_corner_fails" [list apply {{fig bench} {
        set figs [lmap f $::FIGS { expr {[dict get $f figure] eq $fig ? [dict replace $f at_corners {tt_*}] : $f} }]
        set d [fresh]
        set r [judge_cell comparator $figs {sch pex} pex $::CORN $d]
        assert {[dict get $r pass]} "the base case fails with $fig judged at tt alone: [dict get $r problems]"
        plant $d pex ss_85 $bench $fig -1e-12
        set r [judge_cell comparator $figs {sch pex} pex $::CORN $d]
        assert {![dict get $r pass]} "a negative $fig at an unjudged corner passed"
        assert {[lsearch -glob [dict get $r problems] "figure $fig: not positive at ss_85 (pex)*"] >= 0} [dict get $r problems]
    }} $fig $bench]
}

# a figure whose name holds 'error' is a figure, not an ngspice message; the
# same word on any other line still fails the run
test result_line_named_error_is_read_as_a_figure {
    set d [fresh]
    set f [file join $d pex tt_27 supply out.txt]; write_file $f "[read_file $f]RESULT settle_error 1e-3\n"
    must_pass $d
    write_file $f "[read_file $f]settle_error: 1e-3\n"
    must_fail $d
}

# ---- the script itself: its exit code follows the verdict
# (the base case's schematic run meets two listed limits, which the ratchet
# of check.tcl reads as MET NOW: they are set past their limits first, as
# the design has them, and the planted runs' own values are the best file)
test check_script_exit_codes {
    set d [fresh]
    foreach f $::FIGS {
        if {[dict get $f status] ne "unmet" || [dict get $f derive] ne {}} { continue }
        foreach v {sch pex} { foreach c $::CORN { plant $d $v $c [dict get $f bench] [dict get $f figure] [expr {1.5 * [dict get $f limit]}] } }
    }
    set b [best_file_of comparator $::FIGS $::CORN $d]
    set r1 [catch {exec tclsh [file join $ROOT flow check.tcl] comparator ci -sim $d -report [file join $d r.txt] -best $b} o1]
    assert {$r1 == 0} "clean case: $o1"
    plant $d pex ss_85 supply idle_current_inp_low 1.000001e-6
    set r2 [catch {exec tclsh [file join $ROOT flow check.tcl] comparator ci -sim $d -report [file join $d r.txt] -best $b} o2]
    assert {$r2 != 0} "planted failure passed"
    file delete -force $d
    set r3 [catch {exec tclsh [file join $ROOT flow check.tcl] comparator ci -sim $d -report [file join [tmpdir j] r.txt] -best $b} o3]
    assert {$r3 != 0} "missing results passed"
}

# ---- -only (fault runs of one bench): the named benches' figures alone, and
# an unknown bench name is an error, not an empty pass
test check_only_judges_the_named_bench {
    set d [fresh]
    file delete -force {*}[glob [file join $d * * ramp]]
    set ck [file join $ROOT flow check.tcl]
    assert {[catch {exec tclsh $ck comparator ci -sim $d -report [file join $d r.txt]}]} "full check passed without ramp runs"
    # (the supply bench has no listed figure: the ratchet has nothing to hold)
    set rc [catch {exec tclsh $ck comparator ci -sim $d -report [file join $d r.txt] -only supply} o]
    assert {$rc == 0} $o
    plant $d pex ff_85 supply idle_current_inp_high 1.000001e-6
    assert {[catch {exec tclsh $ck comparator ci -sim $d -report [file join $d r.txt] -only supply}]} "a failing supply figure passed under -only supply"
    assert {[catch {exec tclsh $ck comparator ci -sim $d -report [file join $d r.txt] -only nosuchbench}]} "an unknown bench passed"
}
test sim_only_unknown_bench_fails {
    assert {[catch {exec tclsh [file join $ROOT flow sim.tcl] comparator sch tt_27 -out [tmpdir only] -only nosuchbench 2>@1}]}
}

# ---- the cell's loop (model/cell_loop.tcl) and its README table
# (flow/cell_readme.tcl) on the figures of the base case, and on garbled ones
proc base_figures {{corners {}}} {
    if {$corners eq {}} { set corners $::CORN }
    set d [fresh]
    set r [judge_cell comparator $::FIGS {sch pex} pex $corners $d]
    set f [file join $d figures.tcl]
    write_file $f "[list set FIGURES(comparator) $r]\n[list set FIGURES_RUN(comparator) [dict create commit abc1234 corners $corners views {sch pex} judged pex command {tclsh flow/check.tcl comparator ci}]]\n"
    return $f
}
proc cell_loop_rc {figfile} {
    set out [file join [file dirname $figfile] loop.rpt]
    set rc [catch {exec tclsh [file join $::ROOT model cell_loop.tcl] comparator -figures $figfile -out $out 2>@1} o]
    return [list $rc $o $out]
}
test cell_loop_runs_on_the_base_figures {
    lassign [cell_loop_rc [base_figures]] rc o out
    assert {$rc == 0} $o
    foreach v {pex sch} { foreach c $::CORN { assert {[regexp -line "^$v +$c " [read_file $out]]} "no line for $v $c" } }
}
test cell_loop_garbled_inputs_fail {
    lassign [cell_loop_rc [file join [tmpdir cl] none.tcl]] rc o
    assert {$rc != 0} "a missing figures file ran"
    set f [base_figures]
    write_file $f [string map {ramp_delay_k4 ramp_delay_kx} [read_file $f]]
    lassign [cell_loop_rc $f] rc o
    assert {$rc != 0} "figures without ramp_delay_k4 ran"
    lassign [cell_loop_rc [base_figures {ss_85 ff_85}]] rc o
    assert {$rc != 0} "figures without the compensation corner ran"
    set f [base_figures]; write_file $f "set FIGURES(comparator) \{\n"
    lassign [cell_loop_rc $f] rc o
    assert {$rc != 0} "an unparsed figures file ran"
}
test cell_readme_writes_between_its_markers_and_fails_without_them {
    set f [base_figures]
    lassign [cell_loop_rc $f] rc o lp
    set rd [file join [file dirname $f] README.md]
    write_file $rd "# x\nabove\n<!-- figures: generated by make readme from the run named below; do not edit -->\nold\n<!-- end of the generated figures -->\nbelow\n"
    set rc [catch {exec tclsh [file join $::ROOT flow cell_readme.tcl] comparator -figures $f -loop $lp -readme $rd 2>@1} o]
    assert {$rc == 0} $o
    set t [read_file $rd]
    assert {[string match "*above*at commit abc1234*ramp_delay_residual*below*" $t]} "the table or the run's commit is missing"
    assert {![string match "*\nold\n*" $t]} "the old section was kept"
    write_file $rd "# x\nno markers\n"
    assert {[catch {exec tclsh [file join $::ROOT flow cell_readme.tcl] comparator -figures $f -loop $lp -readme $rd 2>@1}]} "a README without markers was written"
    assert {[catch {exec tclsh [file join $::ROOT flow cell_readme.tcl] comparator -figures [file join [tmpdir cr] none.tcl] -loop $lp -readme $rd 2>@1}]} "missing figures passed"
}

# ---- the README held to the run (flow/readme_check.tcl): a README written
# by make readme from the base figures (one view, as CI runs) and the
# reports of a layout run (planted report files) passes; each planted
# difference in what the run simulated fails, one at a time; the view the
# run did not simulate is not compared
proc readme_case {} {
    set f [base_figures]
    # the run's views: the extracted one alone, as CI's short form
    source $f
    set run $FIGURES_RUN(comparator); dict set run views pex
    write_file $f "[list set FIGURES(comparator) $FIGURES(comparator)]\n[list set FIGURES_RUN(comparator) $run]\n"
    lassign [cell_loop_rc $f] rc o lp
    if {$rc} { error "cell_loop: $o" }
    set d [file dirname $f]
    write_file [file join $d drc.rpt] "magic_drc_errors 0\nklayout_drc_errors 0\nguard_ring_errors 0\nDRC PASS\n"
    write_file [file join $d lvs.rpt] "netgen_result match\nport_order ok\nLVS PASS\n"
    write_file [file join $d pex.rpt] "pex_mode c\nsubckt_ports INP INN EN IB OUT VDD VSS\ndevices 17\ncapacitors 70\nresistors 0\ncap_total_fF a 3.520\ncap_total_fF INP 2.331\ncap_found_fF a 3.521\ncap_found_fF INP 2.331\ncap_estimate_fF a 3.535 0.996\ncap_estimate_fF INP 2.221 1.049\ncap_estimate_least a 0.996\ncap_estimate_greatest INP 1.049\nCAPS PASS\ncaps_time_s 3.3\nsim ok (3.5 s)\nPEX PASS\n"
    set rd [file join $d README.md]
    write_file $rd "# x\n<!-- figures: generated by make readme from the run named below; do not edit -->\n<!-- end of the generated figures -->\nmiddle\n<!-- layout: generated by make readme from the reports named below; do not edit -->\n<!-- end of the generated layout figures -->\nbelow\n"
    set rc [catch {exec tclsh [file join $::ROOT flow cell_readme.tcl] comparator -figures $f -loop $lp -readme $rd -reports $d 2>@1} o]
    if {$rc} { error "cell_readme: $o" }
    return [list $f $lp $d $rd]
}
proc readme_check_rc {case} {
    lassign $case f lp d rd
    set rc [catch {exec tclsh [file join $::ROOT flow readme_check.tcl] comparator -figures $f -loop $lp -readme $rd -reports $d 2>@1} o]
    return [list $rc $o]
}
test readme_check_passes_on_the_readme_of_the_same_run {
    set c [readme_case]
    lassign [readme_check_rc $c] rc o
    assert {$rc == 0} $o
    assert {[string match "*| extracted devices | 17 |*" [read_file [lindex $c 3]]]} "no layout figures written"
}
# each planted change to the README: {what, a regsub on the README's text}
foreach {name re sub} {
    pex_value_changed          {(\| `active_current_below` \|[^|]*\|[^|]*\| )[0-9.]+( µA)} {\1 9.999\2}
    worst_corner_changed       {(\| `ramp_delay_k0` \|(?:[^|]*\|){7} [0-9.]+ ns \()[a-z]+_-?[0-9]+(\))} {\1zz_99\2}
    verdict_changed            {(\| `enable_settle` \|.*\| )PASS( \|)} {\1FAIL\2}
    verdict_line_changed       {(Verdict: `CHECK comparator )} {\1X }
    row_removed                {\n\| `od_delay_20mV` [^\n]*} {}
    limit_changed              {(\| `enable_settle` \| [^|]*)250\.000 ns} {\1251.000 ns}
    loop_line_changed          {(\npex +ss_85 +)[-+0-9.]+} {\1+9.999}
    layout_device_count        {(\| extracted devices \| )17} {\118}
    layout_capacitance         {(INP )2\.331} {\12.031}
    layout_estimate            {(INP )2\.221} {\12.521}
    layout_estimate_greatest   {(greatest \(net, ratio\) \| INP )1\.049} {\11.149}
    layout_caps_verdict        {(\| capacitance held [^|]*\| )PASS} {\1FAIL}
    layout_markers_removed     {<!-- layout: [^\n]*\n} {}
} {
    test "readme_check_fails_on_$name" [list apply {{re sub} {
        set c [readme_case]
        set rd [lindex $c 3]
        set t [read_file $rd]
        assert {[regsub $re $t $sub t]} "the planted change does not apply"
        write_file $rd $t
        lassign [readme_check_rc $c] rc o
        assert {$rc != 0} "passed: $o"
    }} $re $sub]
}
# a value just past the tolerance (0.1 % of it, more than one unit of its
# last printed digit for a delay of some ns) fails on each side; just inside
# passes
foreach {k want} {1.0012 fail 0.9988 fail 1.0008 pass 0.9992 pass} {
    test "readme_check_delay_times_${k}_[expr {$want eq {fail} ? {fails} : {passes}}]" [list apply {{k want} {
        set c [readme_case]
        set rd [lindex $c 3]
        set t [read_file $rd]
        assert {[regexp {\| `ramp_delay_k3` \|[^|]*\|[^|]*\| ([0-9.]+) ns /} $t all v]} "no ramp_delay_k3 at the first corner"
        set nv [format %.3f [expr {$v * $k}]]
        set rel [expr {abs($nv / $v - 1)}]
        if {$want eq "fail"} { assert {$rel > 1e-3} "the planted value is not past 0.1 %" } else { assert {$rel < 1e-3} "the planted value is past 0.1 %" }
        set t [string map [list $all [string map [list "$v ns /" "$nv ns /"] $all]] $t]
        write_file $rd $t
        lassign [readme_check_rc $c] rc o
        if {$want eq "fail"} { assert {$rc != 0} "passed with $v ns written as $nv ns: $o" } else { assert {$rc == 0} "failed with $v ns written as $nv ns: $o" }
    }} $k $want]
}
# the schematic's half of a cell (a view this run did not simulate) is not
# compared; a change within the last printed digit is the same value
test readme_check_leaves_the_view_the_run_did_not_simulate {
    set c [readme_case]
    set rd [lindex $c 3]
    set t [read_file $rd]
    # the base figures have both views: write another schematic value
    assert {[regsub {(\| `active_current_below` \|[^|]*\|[^|]*\| [^/]*/ )[0-9.]+( µA)} $t {\1 7.777\2} t]} "no schematic value to change"
    write_file $rd $t
    lassign [readme_check_rc $c] rc o
    assert {$rc == 0} $o
}
test readme_check_missing_inputs_fail {
    set c [readme_case]
    lassign $c f lp d rd
    file delete [file join $d pex.rpt]
    lassign [readme_check_rc $c] rc o
    assert {$rc != 0} "passed without the pex report: $o"
    set c [readme_case]
    write_file [lindex $c 3] "# no markers\n"
    lassign [readme_check_rc $c] rc o
    assert {$rc != 0} "passed without the generated sections: $o"
}

# ---- the leakage gate (spec/spec.tcl, LEAKAGE): the idle currents
leakage_gate_cases comparator $FIGS $CORN fresh judge
