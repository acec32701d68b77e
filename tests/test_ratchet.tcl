# test_ratchet.tcl: the ratchet (flow/judge.tcl: a listed figure held to its
# best recorded value, a listed limit met now, the specification rows'
# verdicts), make best (flow/best.tcl), and the counts that hold CI's cost
# (flow/costs.tcl: the cost log, each cell's share, the hung-simulator
# guard of flow/sim.tcl), on planted inputs. Each side of each limit, one
# item at a time, and garbled inputs.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

set BASE [file join $TESTS_DIR cases judge base]
set FIGS [cell_figures comparator]
set CORN [corner_set ci]
set TOL $RATCHET_TOL
# the comparator's listed figures read from one bench line each (not derived)
set LISTED {}
foreach f $FIGS {
    if {[dict get $f status] eq "unmet" && [dict get $f derive] eq {} && [dict get $f kind] ne "report"} { lappend LISTED [dict get $f figure] }
}
test ratchet_has_listed_figures_to_hold { assert {[llength $::LISTED] >= 3} "listed: $::LISTED" }

# A copy of the base case in the design's state: every listed figure read
# from a bench line past its limit (1.5 times it) at every corner, both views
# (the base case's schematic run meets some of them, which would read as MET
# NOW); and the best values recorded as those of the copy itself.
proc listed_copy {} {
    set d [copy_runs $::BASE ratchet]
    foreach fig $::LISTED {
        set f [fig_of $fig]
        foreach v {sch pex} { foreach c $::CORN { plant $d $v $c [dict get $f bench] $fig [expr {1.5 * [dict get $f limit]}] } }
    }
    return $d
}
proc best_of {d} { best_values_of comparator $::FIGS $::CORN $d }
proc rjudge {d best} { judge_cell comparator $::FIGS {sch pex} pex $::CORN $d $best }

test ratchet_design_state_passes_not_signed_off {
    set d [listed_copy]
    set r [rjudge $d [best_of $d]]
    assert {[dict get $r pass]} "[dict get $r problems]"
    assert {![dict get $r signed_off]}
    assert_eq [dict get $r met_now] {}
    assert_eq [dict get $r worse] {}
}
# ---- ratchet_of: each sense, just past and just inside the tolerance, one
# corner at a time while the others sit at their best
foreach {kind sign} {le 1 lt 1 ge -1 gt -1} {
    foreach c $CORN {
        test "ratchet_of_${kind}_just_worse_at_${c}_alone_fails" [list apply {{kind sign c} {
            set best {}; set vals {}
            foreach x $::CORN { dict set best [list f pex $x] 2.0; dict set vals pex $x 2.0 }
            dict set vals pex $c [expr {2.0 * (1 + $sign * $::TOL * (1 + 1e-6))}]
            lassign [ratchet_of $kind $vals $best f pex $::CORN $::TOL] worse nobest
            assert_eq [lmap w $worse {lindex $w 0}] [list $c]
            assert_eq $nobest {}
            # just inside the tolerance, and better by far: not worse
            foreach v [list [expr {2.0 * (1 + $sign * $::TOL * (1 - 1e-6))}] [expr {2.0 * (1 - $sign * 0.5)}]] {
                dict set vals pex $c $v
                lassign [ratchet_of $kind $vals $best f pex $::CORN $::TOL] worse nobest
                assert_eq $worse {} "value $v"
            }
        }} $kind $sign $c]
    }
}
test ratchet_of_names_corners_without_a_best {
    set best [dict create [list f pex tt_27] 1.0]
    set vals [dict create pex [dict create tt_27 1.0 ff_85 9.0]]
    lassign [ratchet_of le $vals $best f pex {tt_27 ff_85} 0.02] worse nobest
    assert_eq $worse {}; assert_eq $nobest ff_85
}
test ratchet_of_unknown_kind_is_an_error { assert {[catch {ratchet_of report {} {} f pex tt_27 0.02}]} }

# ---- the judge with the ratchet: each listed figure, each judged corner,
# just worse than its best (fails the check: WORSE) and just inside
foreach fig $LISTED {
    set f [fig_of $fig]
    foreach c [figure_corners $f $CORN] {
        test "${fig}_worse_than_best_at_${c}_fails" [list apply {{fig bench c} {
            set d [listed_copy]; set best [best_of $d]
            set b [dict get $best [list $fig pex $c]]
            set tol [dict get [fig_of $fig] ratchet_tol]
            plant $d pex $c $bench $fig [expr {$b * (1 + $tol * (1 + 1e-4))}]
            set r [rjudge $d $best]
            assert {![dict get $r pass]} "passed worse than its best"
            assert_eq [dict get [entry_of $r $fig] verdict] WORSE
            assert_eq [dict get $r worse] [list $fig]
            assert {[lsearch -glob [dict get $r problems] "figure $fig: worse than its best recorded at $c (pex)*"] >= 0} [dict get $r problems]
        }} $fig [dict get $f bench] $c]
        test "${fig}_within_tolerance_of_best_at_${c}_passes" [list apply {{fig bench c} {
            set d [listed_copy]; set best [best_of $d]
            set b [dict get $best [list $fig pex $c]]
            set tol [dict get [fig_of $fig] ratchet_tol]
            plant $d pex $c $bench $fig [expr {$b * (1 + $tol * (1 - 1e-4))}]
            set r [rjudge $d $best]
            assert {[dict get $r pass]} [dict get $r problems]
            assert_eq [dict get [entry_of $r $fig] verdict] FAIL
        }} $fig [dict get $f bench] $c]
    }
}
# the schematic is not held in a run judged on the extraction (and is in one
# judged on the schematic: the planted faults of sim_sch)
test ratchet_holds_the_judged_view_alone {
    set d [listed_copy]; set best [best_of $d]
    set fig [lindex $::LISTED 0]; set bench [dict get [fig_of $fig] bench]
    plant $d sch ss_85 $bench $fig [expr {[dict get $best [list $fig sch ss_85]] * 3}]
    assert {[dict get [rjudge $d $best] pass]} "a worse schematic figure failed a check judged on the extraction"
    set r [judge_cell comparator $::FIGS {sch pex} sch $::CORN $d $best]
    assert {![dict get $r pass]} "a worse schematic figure passed a check judged on the schematic"
}
# a derived listed figure (the delay residual), worse at one corner
test ramp_delay_residual_worse_than_best_fails {
    set d [listed_copy]; set best [best_of $d]
    set b [dict get $best [list ramp_delay_residual pex ff_85]]
    # ff_85's k = 3 delay moved away from tt_27's by more than the best residual
    set t [read_run [file join $d pex tt_27 ramp]]
    set ref [dict get [dict get $t values] ramp_delay_k3]
    set tol [dict get [fig_of ramp_delay_residual] ratchet_tol]
    plant $d pex ff_85 ramp ramp_delay_k3 [expr {$ref + $b * (1 + $tol * 1.01)}]
    set r [rjudge $d $best]
    assert_eq [dict get [entry_of $r ramp_delay_residual] verdict] WORSE
    assert {![dict get $r pass]}
    # just inside its own tolerance
    plant $d pex ff_85 ramp ramp_delay_k3 [expr {$ref + $b * (1 + $tol * 0.99)}]
    assert_eq [dict get [entry_of [rjudge $d $best] ramp_delay_residual] verdict] FAIL
}
test ratchet_tolerance_of_a_figure_is_its_own {
    assert {[dict get [fig_of ramp_delay_residual] ratchet_tol] != $::TOL} "the residual has the default tolerance"
    foreach fig $::LISTED { assert {[dict get [fig_of $fig] ratchet_tol] == $::TOL} "$fig" }
}
# ---- a listed limit met now: inside at every judged corner fails the
# check with MET NOW (printed); inside at all but one does not
foreach fig $LISTED {
    set f [fig_of $fig]
    test "${fig}_met_now_fails_until_made_a_gate" [list apply {{fig bench lim kind jc} {
        set d [listed_copy]; set best [best_of $d]
        set in [expr {$kind eq "lt" ? 0.999 * $lim : $lim}]
        foreach c [lrange $jc 0 end-1] { plant $d pex $c $bench $fig $in }
        set r [rjudge $d $best]
        assert_eq [dict get $r met_now] {} "met at all but one corner read as met"
        plant $d pex [lindex $jc end] $bench $fig $in
        set r [rjudge $d $best]
        assert {![dict get $r pass]} "a listed limit met passed the check"
        assert_eq [dict get $r met_now] [list $fig]
        assert {[string match "*\nMET NOW: comparator $fig, make it a gate\n*" [format_judgement comparator $r pex $::CORN]]} "no MET NOW line"
    }} $fig [dict get $f bench] [dict get $f limit] [dict get $f kind] [figure_corners $f $CORN]]
}
test ratchet_without_a_best_fails {
    set d [listed_copy]
    set r [rjudge $d {}]
    assert {![dict get $r pass]}
    foreach fig $::LISTED { assert {[lsearch -glob [dict get $r problems] "figure $fig: listed, with no best value recorded*"] >= 0} "$fig" }
}
test ratchet_with_a_best_at_some_corners_judges_those {
    set d [listed_copy]; set best [best_of $d]
    set fig [lindex $::LISTED 0]; set bench [dict get [fig_of $fig] bench]
    dict unset best [list $fig pex tt_27]
    assert {[dict get [rjudge $d $best] pass]}
    plant $d pex ss_85 $bench $fig [expr {[dict get $best [list $fig pex ss_85]] * 2}]
    assert {![dict get [rjudge $d $best] pass]}
}

# ---- the best file: its reader, and check.tcl with it
test load_best_reads_what_it_is_given {
    set d [listed_copy]; set best [best_of $d]
    set p [file join $d best.tcl]; write_file $p [best_text comparator $best]
    assert_eq [lsort [dict keys [load_best comparator $p]]] [lsort [dict keys $best]]
    assert_eq [load_best comparator [file join $d none.tcl]] {}
}
foreach {name garble} {
    unparsed_value  {best comparator recovery_delay_k1 pex tt_27 5ns}
    short_line      {best comparator recovery_delay_k1 pex 5e-9}
    other_cell      {best reference recovery_delay_k1 pex tt_27 5e-9}
    not_a_best_line {set x 1}
} {
    test "load_best_garbled_${name}_fails" [list apply {{garble} {
        set p [file join [tmpdir best] b.tcl]
        write_file $p "# planted\nbest comparator recovery_delay_k7 pex tt_27 5e-9\n$garble\n"
        assert {[catch {load_best comparator $p}]} "a garbled best file was read"
    }} $garble]
}
test load_best_value_given_twice_fails {
    set p [file join [tmpdir best] b.tcl]
    write_file $p "best comparator recovery_delay_k7 pex tt_27 5e-9\nbest comparator recovery_delay_k7 pex tt_27 6e-9\n"
    assert {[catch {load_best comparator $p}]}
}
test check_script_applies_the_ratchet {
    set ck [file join $ROOT flow check.tcl]
    set d [listed_copy]; set best [best_of $d]
    set p [file join $d best.tcl]; write_file $p [best_text comparator $best]
    set rc [catch {exec tclsh $ck comparator ci -sim $d -report [file join $d r.txt] -best $p} o]
    assert {$rc == 0} "the design's state failed: $o"
    assert {[string match "*CHECK comparator NOT SIGNED OFF*" $o]}
    set fig [lindex $::LISTED 0]; set bench [dict get [fig_of $fig] bench]
    # worse
    plant $d pex ff_85 $bench $fig [expr {[dict get $best [list $fig pex ff_85]] * 1.5}]
    set rc [catch {exec tclsh $ck comparator ci -sim $d -report [file join $d r.txt] -best $p} o]
    assert {$rc != 0} "a worse listed figure passed"
    assert {[regexp -line "^PROBLEM figure $fig: worse than its best recorded at ff_85" $o]} $o
    # garbled and missing best files
    plant $d pex ff_85 $bench $fig [dict get $best [list $fig pex ff_85]]
    write_file [file join $d bad.tcl] "best comparator $fig pex\n"
    assert {[catch {exec tclsh $ck comparator ci -sim $d -report [file join $d r.txt] -best [file join $d bad.tcl]}]} "a garbled best file passed"
    assert {[catch {exec tclsh $ck comparator ci -sim $d -report [file join $d r.txt] -best [file join $d none.tcl]}]} "no best file passed"
    # met now
    set f [fig_of $fig]
    foreach c [figure_corners $f $::CORN] { plant $d pex $c $bench $fig [expr {0.5 * [dict get $f limit]}] }
    set rc [catch {exec tclsh $ck comparator ci -sim $d -report [file join $d r.txt] -best $p} o]
    assert {$rc != 0} "a listed limit met passed"
    assert {[regexp -line "^MET NOW: comparator $fig, make it a gate$" $o]} $o
}
test committed_best_files_parse_and_cover_every_listed_figure_at_the_ci_corners {
    foreach cell {reference comparator} {
        set b [load_best $cell]
        foreach f [cell_figures $cell] {
            if {[dict get $f status] ne "unmet"} { continue }
            foreach v {sch pex} {
                foreach c [figure_corners $f [lmap c $::CORN { expr {[bench_runs_at $cell [dict get $f bench] $c] ? $c : [continue]} }]] {
                    assert {[dict exists $b [list [dict get $f figure] $v $c]]} "spec/best/$cell.tcl has no [dict get $f figure] $v $c"
                }
            }
        }
    }
}

# ---- make best (flow/best.tcl): the better of the recorded and the new
# value, for each sense, in both orders; -reset takes the new; a check at
# other corners or on uncommitted sources is refused
proc best_copy {figs_best run} {
    set d [repo_copy bestmk]
    set r [judge_cell comparator $::FIGS {sch pex} pex $::CORN [listed_copy]]
    # the planted check: every listed value set to the one given
    set figs {}
    foreach e [dict get $r figures] {
        set fig [dict get $e figure]
        if {[dict exists $figs_best $fig]} {
            foreach v {sch pex} { foreach c $::CORN { dict set e values $v $c [dict get $figs_best $fig] } }
        }
        lappend figs $e
    }
    dict set r figures $figs
    write_file [file join $d build comparator figures.tcl] "[list set FIGURES(comparator) $r]\n[list set FIGURES_RUN(comparator) $run]\n"
    return $d
}
set RUN [dict create commit abc1234 corners $CORN views {sch pex} judged pex command {tclsh flow/check.tcl comparator ci}]
foreach {old new want} {2e-9 3e-9 2e-9  3e-9 2e-9 2e-9} {
    test "make_best_keeps_the_better_${old}_then_${new}" [list apply {{old new want} {
        set fig recovery_delay_k1
        set d [best_copy [dict create $fig $old] $::RUN]
        lassign [run_in $d {tclsh flow/best.tcl comparator}] rc o; assert {$rc == 0} $o
        set d2 [best_copy [dict create $fig $new] $::RUN]
        file mkdir [file join $d2 spec best]
        file copy -force [file join $d spec best comparator.tcl] [file join $d2 spec best comparator.tcl]
        lassign [run_in $d2 {tclsh flow/best.tcl comparator}] rc o; assert {$rc == 0} $o
        set b [load_best comparator [file join $d2 spec best comparator.tcl]]
        foreach v {sch pex} { foreach c $::CORN { assert {[dict get $b [list $fig $v $c]] == $want} "$v $c: [dict get $b [list $fig $v $c]]" } }
        lassign [run_in $d2 {tclsh flow/best.tcl comparator -reset}] rc o; assert {$rc == 0} $o
        set b [load_best comparator [file join $d2 spec best comparator.tcl]]
        assert {[dict get $b [list $fig pex tt_27]] == $new} "-reset kept [dict get $b [list $fig pex tt_27]]"
    }} $old $new $want]
}
test make_best_refuses_other_corners_and_uncommitted_runs {
    set d [best_copy {} [dict replace $::RUN corners {tt_27 ff_85}]]
    lassign [run_in $d {tclsh flow/best.tcl comparator}] rc o; assert {$rc != 0} "a check at two corners was recorded"
    set d [best_copy {} [dict replace $::RUN commit "abc1234 with uncommitted changes"]]
    lassign [run_in $d {tclsh flow/best.tcl comparator}] rc o; assert {$rc != 0} "a check of uncommitted sources was recorded"
    set d [repo_copy bestmk]
    lassign [run_in $d {tclsh flow/best.tcl comparator}] rc o; assert {$rc != 0} "make best ran with no check"
}

# ---- the rows: row_verdict for each state and sense
proc rd {row} { dict get $::SPEC_READING $row }
foreach {name row status fig gated best want} {
    unbuilt_listed        DNL binding {} 0 {} unbuilt
    gated_without_figure  DNL binding {} 1 {} fail
    binding_met_not_gated DNL binding 0.5 0 {} met_now
    binding_met_negative  DNL binding -0.9 0 {} met_now
    binding_met_gated     DNL binding 0.89 1 {} met
    binding_missed_gated  DNL binding -0.91 1 {} fail
    binding_missed_listed DNL binding 0.95 0 {} unmet
    binding_worse_le      {Energy per full-scale conversion at tt} binding 60e-12 0 55e-12 worse
    binding_inside_tol_le {Energy per full-scale conversion at tt} binding 56e-12 0 55e-12 unmet
    binding_worse_abs     INL binding -1.9 0 1.8 worse
    binding_worse_ge      {Monte Carlo samples with no missing code} binding 30 0 34 worse
    binding_inside_tol_ge {Monte Carlo samples with no missing code} binding 33.5 0 34 unmet
    binding_better_ge     {Monte Carlo samples with no missing code} binding 35 0 34 unmet
    ge_met_not_gated      {Monte Carlo samples with no missing code} binding 36 0 {} met_now
    done_edge_met         {Done edge} binding 0.099 0 {} met_now
    done_edge_missed      {Done edge} binding 0.101 1 {} fail
    stretch_met           {Core area} stretch 0.07e-6 0 {} met
    stretch_missed        {Core area} stretch 0.09e-6 0 0.08e-6 unmet
    pattern_passed        {SRAM retention at 1.2 V} stretch 1 0 {} met
    pattern_failed        {SRAM retention at 1.2 V} stretch 0 0 {} unmet
} {
    test "row_verdict_$name" [list apply {{row status fig gated best want} {
        lassign [row_verdict [rd $row] $status $fig $gated $best $::TOL] state text
        assert_eq $state $want $text
    }} $row $status $fig $gated $best $want]
}
test row_verdict_garbled_inputs_fail {
    assert {[catch {row_verdict [rd DNL] binding 0.5x 0 {} 0.02}]} "an unparsed figure was judged"
    assert {[catch {row_verdict [rd DNL] optional 0.5 0 {} 0.02}]} "an unknown status was judged"
}
test unmet_list_has_no_gated_rows_yet { assert_eq $ROWS_GATED {} }

# ---- the cost log and the cells' shares
proc log_of {lines} {
    set p [file join [tmpdir costs] log.txt]
    write_file $p "[join $lines \n]\n"
    return [costs::read $p]
}
set SH {a {runs 3 iterations 1000} b {runs 2 iterations 500}}
proc share_ok {log} { set o {}; foreach v [costs::judge_shares $log $::SH] { dict set o [lindex $v 0] [lindex $v 1] }; return $o }
test costs_shares_at_the_count_pass {
    set l [log_of {{run t a sch tt_27 x 1.0 400 0} {run t a sch tt_27 y 1.0 300 0} {run t a pex tt_27 x 1.0 300 0} {run t b sch tt_27 x 1.0 500 0} {test f.tcl n 3.0} {file f.tcl 4}}]
    assert_eq [share_ok $l] {ci_share_a 1 ci_share_b 1}
}
# one cell over while the other is under, each term, in both orders
foreach {name lines want} {
    a_one_run_over      {{run t a sch tt_27 x 1 1 0} {run t a sch tt_27 x 1 1 0} {run t a sch tt_27 x 1 1 0} {run t a sch tt_27 x 1 1 0} {run t b sch tt_27 x 1 1 0}} {ci_share_a 0 ci_share_b 1}
    b_one_run_over      {{run t b sch tt_27 x 1 1 0} {run t b sch tt_27 x 1 1 0} {run t b sch tt_27 x 1 1 0} {run t a sch tt_27 x 1 1 0}} {ci_share_a 1 ci_share_b 0}
    a_iterations_over   {{run t a sch tt_27 x 1 1001 0} {run t b sch tt_27 x 1 500 0}} {ci_share_a 0 ci_share_b 1}
    b_iterations_over   {{run t a sch tt_27 x 1 1000 0} {run t b sch tt_27 x 1 501 0}} {ci_share_a 1 ci_share_b 0}
    a_uncounted_run     {{run t a sch tt_27 x 1 - 0} {run t b sch tt_27 x 1 5 0}} {ci_share_a 0 ci_share_b 1}
    a_failed_run_counts {{run t a sch tt_27 x 1 - 124} {run t a sch tt_27 x 1 - 1} {run t a sch tt_27 x 1 - 139} {run t a sch tt_27 x 1 5 0} {run t b sch tt_27 x 1 5 0}} {ci_share_a 0 ci_share_b 1}
    a_failed_run_within {{run t a sch tt_27 x 1 - 124} {run t a sch tt_27 x 1 5 0} {run t b sch tt_27 x 1 5 0}} {ci_share_a 1 ci_share_b 1}
    cell_without_share  {{run t a sch tt_27 x 1 5 0} {run t c sch tt_27 x 1 5 0}} {ci_share_a 1 ci_share_b 1 ci_share_c 0}
} {
    test "costs_share_$name" [list apply {{lines want} { assert_eq [share_ok [log_of $lines]] $want }} $lines $want]
}
foreach {name line} {
    short_run_line     {run t a sch tt_27 x 1.0 400}
    bad_seconds        {run t a sch tt_27 x 1.0s 400 0}
    bad_iterations     {run t a sch tt_27 x 1.0 4e2 0}
    unknown_line       {sim t a sch tt_27 x 1.0 400 0}
    bad_test_line      {test f.tcl n}
} {
    test "costs_log_garbled_${name}_fails" [list apply {{line} {
        assert {[catch {log_of [list {run t a sch tt_27 x 1.0 400 0} $line]}]} "a garbled cost log was read"
    }} $line]
}
test costs_log_missing_fails { assert {[catch {costs::read [file join [tmpdir costs] none.txt]}]} }
test costs_share_without_a_count_is_an_error { assert {[catch {costs::judge_shares [log_of {{run t a sch tt_27 x 1 1 0}}] {a {runs 3}}}]} }
test costs_table_names_the_costliest_first {
    set l [log_of {{run test_design.tcl:comparator_make_sim comparator sch tt_27 ramp 10.0 400 0} {run test_design.tcl:comparator_make_sim comparator pex ff_85 overdrive 30.0 300 0} {test test_design.tcl comparator_make_sim 41.0} {test test_faults.tcl fault_x 7.0} {file test_design.tcl 50} {file test_faults.tcl 9}}]
    set t [costs::table $l]
    assert {[regexp {overdrive +pex +ff_85 +30.0 +300\n +ramp +sch +tt_27 +10.0 +400} $t]} $t
    assert {[regexp -line {^ +make sim +41 +2$} $t]} $t
    assert {[regexp -line {^ +x +7 +0$} $t]} $t
    assert {[string match "*2 ngspice runs, 40 s of ngspice wall time, 700 iterations*" $t]} $t
}
# flow/sim.tcl logs each run with ngspice's own count, and "-" for a run
# that printed none; the guard kills a hung run and names its bench
proc fake_ngspice {script} { fake_bin ngspice $script }
proc sim_with {fake args} {
    set d [repo_copy simcost]
    set log [file join $d costs.txt]
    set r [with_path $fake { run_in $d [concat [list tclsh flow/sim.tcl reference sch tt_27 -only dc -jobs 1] $args] } $log]
    return [list $d $log {*}$r]
}
test sim_logs_each_run_with_its_iterations {
    lassign [sim_with [fake_ngspice {echo "Total iterations = 4242"; exit 0}]] d log rc o
    assert {$rc == 0} $o
    set l [costs::read $log]
    assert_eq [llength [dict get $l runs]] 1
    set r [lindex [dict get $l runs] 0]
    # (the dc bench is swept over the temperature grid: one run for process tt)
    assert_eq [list [dict get $r cell] [dict get $r view] [dict get $r corner] [dict get $r bench] [dict get $r iter] [dict get $r rc]] {reference sch tt_sweep dc 4242 0}
    assert_eq [dict get $r tag] "test_ratchet.tcl:sim_logs_each_run_with_its_iterations"
    # the deck sim.tcl wrote asks ngspice for the count after the bench's own control block
    assert {[regexp {\n\.control\nrusage totiter\n\.endc\n\.end\n$} [read_file [file join $d build reference sim sch tt_sweep dc deck.spice]]]} "no rusage block at the deck's end"
}
test sim_run_without_a_count_is_uncounted {
    lassign [sim_with [fake_ngspice {exit 0}]] d log rc o
    set r [lindex [dict get [costs::read $log] runs] 0]
    assert_eq [dict get $r iter] -
    assert {![lindex [lindex [costs::judge_shares [costs::read $log] {reference {runs 10 iterations 10}}] 0] 1]} "an uncounted run passed its share"
}
test sim_guard_kills_a_hung_run_and_names_it {
    set fake [fake_ngspice {sleep 30; exit 0}]
    set d [repo_copy simguard]
    set f [file join $d spec ci.tcl]
    set t [read_file $f]
    assert {[regsub -line {^set SIM_TIMEOUT .*$} $t {set SIM_TIMEOUT 2} t]} "no SIM_TIMEOUT line in spec/ci.tcl"
    write_file $f $t
    lassign [with_path $fake { run_in $d {tclsh flow/sim.tcl reference sch tt_27 -only dc -jobs 1} }] rc o
    assert {$rc != 0} "a hung run passed"
    assert {[regexp -line {^TIME-OUT: bench dc of reference, view sch, corner tt_sweep \(process tt over the temperature grid\): killed by the hung-simulator guard after 2 s$} $o]} $o
    assert {[regexp -line {hung-simulator guard 2 s a run} $o]} "the guard's value is not printed: $o"
    lassign [run_in $d {tclsh flow/check.tcl reference tt_27 -views sch -judged sch -only dc}] rc o
    assert {$rc != 0} "the check passed a timed-out run"
    # every point of the grid carries the swept run's exit code
    foreach c {tt_-40 tt_27 tt_85} { assert {[regexp -line "^PROBLEM sch $c dc: ngspice exit code 124 \\(time-out\\)\$" $o]} $o }
}
test ci_shares_and_guard_are_set {
    source -encoding utf-8 [file join $ROOT spec ci.tcl]
    assert {[string is integer -strict $SIM_TIMEOUT] && $SIM_TIMEOUT > 0}
    foreach c {reference comparator} {
        assert {[dict exists $CI_SHARES $c runs] && [dict exists $CI_SHARES $c iterations]} "no share for $c"
    }
}
