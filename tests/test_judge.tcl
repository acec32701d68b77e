# test_judge.tcl: the figure gate (flow/judge.tcl, flow/check.tcl) on planted
# results. The base case (tests/cases/judge/base) holds the RESULT lines of a
# schematic run of the comparator at the CI corners, copied into both views.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

set BASE [file join $TESTS_DIR cases judge base]
set FIGS [cell_figures comparator]
set CORN [corner_set ci]

proc fresh {} {
    set d [tmpdir judge]
    foreach v {sch pex} { file copy [file join $::BASE $v] [file join $d $v] }
    return $d
}
# Sets one figure's value in one run's out.txt
proc plant {dir view corner bench fig value} {
    set f [file join $dir $view $corner $bench out.txt]
    set t [read_file $f]
    if {![regsub -line "^RESULT $fig .*\$" $t "RESULT $fig $value" t]} { error "no $fig in $f" }
    write_file $f $t
}
proc judge {dir} { judge_cell comparator $::FIGS {sch pex} pex $::CORN $dir }
proc verdict_of {res fig} {
    foreach e [dict get $res figures] { if {[dict get $e figure] eq $fig} { return [dict get $e verdict] } }
    error "no figure $fig"
}
proc must_pass {dir} { set r [judge $dir]; if {![dict get $r pass]} { error "gate failed: [dict get $r problems] [lmap e [dict get $r figures] {list [dict get $e figure] [dict get $e verdict]}]" } ; return $r }
proc must_fail {dir} { set r [judge $dir]; if {[dict get $r pass]} { error "gate passed where it must fail" } ; return $r }

test judge_base_passes { must_pass [fresh] }

# ---- each gated figure just past and just inside its limit, one corner at a time
foreach f $FIGS {
    set fig [dict get $f figure]; set kind [dict get $f kind]; set lim [dict get $f limit]; set bench [dict get $f bench]
    if {$kind eq "report"} { continue }
    switch -- $kind {
        lt { set past $lim;                     set inside [expr {$lim * (1 - 1e-6)}] }
        le { set past [expr {$lim * (1 + 1e-6)}]; set inside $lim }
        default { error "no case for kind $kind" }
    }
    foreach c $CORN {
        test "${fig}_just_past_at_${c}_fails" [list apply {{fig bench c past} {
            set d [fresh]; plant $d pex $c $bench $fig $past
            set r [must_fail $d]; assert_eq [verdict_of $r $fig] FAIL
        }} $fig $bench $c $past]
        test "${fig}_just_inside_at_${c}_passes" [list apply {{fig bench c inside} {
            set d [fresh]; plant $d pex $c $bench $fig $inside; must_pass $d
        }} $fig $bench $c $inside]
    }
    # the schematic is printed, not judged: a schematic figure past the limit
    # leaves the gate to the extracted one, and the report shows it
    test "${fig}_past_in_schematic_only_is_printed" [list apply {{fig bench past} {
        set d [fresh]; plant $d sch ss_85 $bench $fig $past
        set r [must_pass $d]
        set t [format_judgement comparator $r pex $::CORN]
        assert {[string match "*sch FAIL*" $t]} "report does not flag the schematic figure"
    }} $fig $bench $past]
}

# ---- worst over corners: unequal inputs in both orders
foreach {kind a b want} {le 1.0 5.0 5.0  lt 2.0 -1.0 2.0  report 3.0 7.0 7.0  ge 1.0 5.0 1.0  gt 4.0 2.0 2.0  abs_le -5.0 3.0 -5.0} {
    test "worst_of_${kind}_both_orders" [list apply {{kind a b want} {
        assert_eq [lindex [worst_of $kind [list [list x $a] [list y $b]]] 1] $want
        assert_eq [lindex [worst_of $kind [list [list y $b] [list x $a]]] 1] $want
    }} $kind $a $b $want]
}
foreach fig {ramp_delay_k0 idle_current_inp_low enable_settle} bench {ramp supply enable} {
    test "${fig}_worst_corner_named_in_both_orders" [list apply {{fig bench} {
        foreach {c1 v1 c2 v2} {tt_27 1e-10 ff_85 2e-10  tt_27 2e-10 ff_85 1e-10} {
            set d [fresh]
            foreach c $::CORN { plant $d pex $c $bench $fig 5e-11 }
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

# ---- the script itself: its exit code follows the verdict
test check_script_exit_codes {
    set d [fresh]
    set r1 [catch {exec tclsh [file join $ROOT flow check.tcl] comparator ci -sim $d -report [file join $d r.txt]} o1]
    assert {$r1 == 0} "clean case: $o1"
    plant $d pex ss_85 supply idle_current_inp_low 1.000001e-6
    set r2 [catch {exec tclsh [file join $ROOT flow check.tcl] comparator ci -sim $d -report [file join $d r.txt]} o2]
    assert {$r2 != 0} "planted failure passed"
    file delete -force $d
    set r3 [catch {exec tclsh [file join $ROOT flow check.tcl] comparator ci -sim $d -report [file join [tmpdir j] r.txt]} o3]
    assert {$r3 != 0} "missing results passed"
}

# ---- -only (fault runs of one bench): the named benches' figures alone, and
# an unknown bench name is an error, not an empty pass
test check_only_judges_the_named_bench {
    set d [fresh]
    file delete -force {*}[glob [file join $d * * ramp]]
    set ck [file join $ROOT flow check.tcl]
    assert {[catch {exec tclsh $ck comparator ci -sim $d -report [file join $d r.txt]}]} "full check passed without ramp runs"
    set rc [catch {exec tclsh $ck comparator ci -sim $d -report [file join $d r.txt] -only supply} o]
    assert {$rc == 0} $o
    plant $d pex ff_85 supply idle_current_inp_high 1.000001e-6
    assert {[catch {exec tclsh $ck comparator ci -sim $d -report [file join $d r.txt] -only supply}]} "a failing supply figure passed under -only supply"
    assert {[catch {exec tclsh $ck comparator ci -sim $d -report [file join $d r.txt] -only nosuchbench}]} "an unknown bench passed"
}
test sim_only_unknown_bench_fails {
    assert {[catch {exec tclsh [file join $ROOT flow sim.tcl] comparator sch tt_27 -out [tmpdir only] -only nosuchbench 2>@1}]}
}
