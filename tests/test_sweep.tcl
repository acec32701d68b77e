# test_sweep.tcl: the temperature grid (spec/spec.tcl: temp_grid,
# bench_sweep, bench_corner_list), the split of a swept run into a run a
# corner (flow/lib.tcl: split_sweep_run, called by flow/sim.tcl), and the
# judge over the grid on planted results: every point of the grid, not the
# corners of the set alone, is judged.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

set GRID [temp_grid]
set CORN [corner_set ci]

# ---- the grid covers the specification's range
test temp_grid_covers_the_range_in_steps_with_27 {
    assert_eq [lindex $::GRID 0] [tcl::mathfunc::min {*}$::temps]
    assert_eq [lindex $::GRID end] [tcl::mathfunc::max {*}$::temps]
    foreach t $::temps { assert {$t in $::GRID} "$t °C, a temperature of the specification's corners, is not on the grid" }
    assert_eq $::GRID [lsort -integer -unique $::GRID]
    # no gap wider than the step
    foreach a [lrange $::GRID 0 end-1] b [lrange $::GRID 1 end] { assert {$b - $a <= $::TEMP_STEP} "a gap from $a to $b °C" }
    assert {$::TEMP_STEP <= 5} "a step of $::TEMP_STEP °C"
}
test bench_corner_list_of_a_swept_bench_is_the_grid_at_each_process {
    set cs [bench_corner_list reference dc $::CORN]
    assert_eq [llength $cs] [expr {3 * [llength $::GRID]}]
    foreach c $::CORN { assert {$c in $cs} "$c is not among the swept bench's corners" }
    foreach p {tt ss ff} t {-20 25 50} { assert {"${p}_$t" in $cs} "${p}_$t is not among them" }
    # a corner set of one process: that process's grid alone
    assert_eq [bench_corner_list reference dc {ss_85}] [lmap t $::GRID { string cat ss_ $t }]
    # a bench that is not swept: the set's corners it runs at
    assert_eq [bench_corner_list reference mc $::CORN] {tt_27}
    assert_eq [bench_corner_list comparator ramp $::CORN] $::CORN
}
# each bench holds the token @TEMPS@ if and only if the spec declares it
# swept: a swept deck whose spec says otherwise would be judged at the
# corners of the set alone, and a declared one without the token would
# leave the grid's runs missing
foreach cell {reference comparator} {
    foreach b [lsort [glob -directory [file join $ROOT cells $cell bench] *.spice]] {
        set bench [file rootname [file tail $b]]
        test "sweep_declared_as_the_deck_says_${cell}_$bench" [list apply {{cell bench b} {
            set has [string match *@TEMPS@* [read_file $b]]
            assert_eq $has [bench_swept $cell $bench] "(deck holds @TEMPS@: $has)"
        }} $cell $bench $b]
    }
}
test swept_benches_are_the_operating_point_benches {
    assert {[bench_swept reference dc] && [bench_swept comparator supply]}
    assert {![bench_swept reference enable] && ![bench_swept comparator ramp]}
}
test bench_both_swept_and_restricted_is_an_error {
    set d [repo_copy sweepspec]
    set f [file join $d spec cells reference.tcl]
    write_file $f "[read_file $f]\nbench_sweep reference mc\n"
    lassign [run_in $d {tclsh flow/check.tcl reference ci}] rc out
    assert {$rc != 0 && [string match "*restricted to some corners*" $out]} $out
}

# ---- the split of a swept run (flow/lib.tcl, split_sweep_run)
proc swept_text {temps {extra {}}} {
    set t "Circuit: a swept deck\nnote: a line of the start\n"
    foreach x $temps {
        append t "TEMP $x\nDoing analysis at TEMP = $x\nRESULT fig [expr {$x + 100}]\n"
        if {[dict exists $extra $x]} { append t "[dict get $extra $x]\n" }
    }
    return $t
}
proc split_into {text {rc 0} {temps {}}} {
    if {$temps eq {}} { set temps $::GRID }
    set d [tmpdir split]
    split_sweep_run $text $rc $d b tt $temps
    return $d
}
test split_gives_each_corner_its_section_and_the_start {
    set d [split_into [swept_text $::GRID]]
    foreach t $::GRID {
        set r [read_run [file join $d tt_$t b]]
        assert {[dict get $r ok]} [dict get $r why]
        assert_eq [dict get $r values fig] [expr {double($t + 100)}]
        assert {[string match "*a line of the start*" [read_file [file join $d tt_$t b out.txt]]]}
    }
}
test split_with_a_temperature_missing_fails_that_corner_alone {
    set d [split_into [swept_text [lsearch -all -inline -not -exact $::GRID 25]]]
    assert {![dict get [read_run [file join $d tt_25 b]] ok]} "a corner with no section read clean"
    foreach t {20 27} { assert {[dict get [read_run [file join $d tt_$t b]] ok]} }
}
test split_error_in_one_section_fails_that_corner_alone {
    set d [split_into [swept_text $::GRID {-30 {Warning: source stepping failed}}]]
    assert {![dict get [read_run [file join $d tt_-30 b]] ok]} "an error printed at -30 °C was not that corner's"
    foreach t {-35 -25 85} { assert {[dict get [read_run [file join $d tt_$t b]] ok]} }
}
test split_error_before_the_first_section_fails_every_corner {
    set d [split_into "Error: unknown subckt\n[swept_text $::GRID]"]
    foreach t $::GRID { assert {![dict get [read_run [file join $d tt_$t b]] ok]} "$t °C read clean" }
}
test split_duplicate_section_fails_that_corner {
    set d [split_into "[swept_text $::GRID][swept_text {40}]"]
    assert {![dict get [read_run [file join $d tt_40 b]] ok]}
    assert {[dict get [read_run [file join $d tt_45 b]] ok]}
}
test split_section_off_the_grid_fails_every_corner {
    set d [split_into [swept_text [concat $::GRID 26]]]
    foreach t {-40 27 85} { assert {![dict get [read_run [file join $d tt_$t b]] ok]} "$t °C read clean" }
}
test split_carries_the_exit_code_to_every_corner {
    set d [split_into [swept_text $::GRID] 124]
    foreach t $::GRID { assert_eq [string trim [read_file [file join $d tt_$t b rc]]] 124 }
}
# flow/sim.tcl runs a swept deck once a process and splits what it printed
test sim_runs_a_swept_deck_once_a_process_and_splits_it {
    set d [repo_copy simsweep]
    set out [swept_text $::GRID]
    set fake [fake_bin ngspice "cat <<'EOF'\n$out\nEOF\nexit 0"]
    lassign [with_path $fake { run_in $d [list tclsh flow/sim.tcl reference sch ci -only dc -jobs 2] }] rc o
    assert {$rc == 0} $o
    assert {[regexp -line {^sim: 3 runs} $o]} $o
    foreach p {tt ss ff} {
        set deck [read_file [file join $d build reference sim sch ${p}_sweep dc deck.spice]]
        assert {[regexp -line "^\\.lib \"\[^\"\]+\" $p\$" $deck]} "the $p run does not read $p"
        assert {[string first "foreach tc [join $::GRID { }]" $deck] >= 0} "the grid is not in the deck"
        foreach t {-40 25 85} { assert {[dict get [read_run [file join $d build reference sim sch ${p}_$t dc]] ok]} }
    }
}

# ---- the judge over the grid, on the reference's planted base case
# (tests/cases/judge/reference, its dc runs swept): a value just past the
# limit at any one point of the grid fails the figure, naming that point,
# while every other point is inside; just inside passes. The upper limit
# (t0_high, the excess) and the other side of T0 (t0_low, the shortfall),
# each at every point of the grid; the active current, judged at tt alone
# (the energy row's corners), at every tt point, and not at an ss or ff
# point inside the range.
set FIGS [cell_figures reference]
set BASE [file join $TESTS_DIR cases judge reference]
set D [copy_runs $BASE sweepjudge]
proc value_at {d c fig} { dict get [read_run [file join $d pex $c dc]] values $fig }
proc verdict_at {d fig} {
    set r [judge_cell reference [lmap f $::FIGS { expr {[dict get $f bench] eq "dc" ? $f : [continue]} }] {sch pex} pex $::CORN $d]
    return [entry_of $r $fig]
}
foreach fig {t0_high_1v62 t0_low_1v98 active_current} {
    set f [fig_of $fig]
    set lim [dict get $f limit]
    set pts [figure_corners $f [bench_corner_list reference dc $CORN]]
    # the base case is inside at every point it is judged at
    test "sweep_judge_${fig}_base_inside_everywhere" [list apply {{fig pts lim} {
        foreach c $pts { assert {[value_at $::D $c $fig] <= $lim} "$fig at $c: [value_at $::D $c $fig]" }
        assert_eq [dict get [verdict_at $::D $fig] verdict] PASS
    }} $fig $pts $lim]
    test "sweep_judge_${fig}_just_past_at_every_point_of_the_grid_fails_there" [list apply {{fig pts lim} {
        set bad {}
        foreach c $pts {
            set old [value_at $::D $c $fig]
            plant $::D pex $c dc $fig [expr {$lim * (1 + 1e-6)}]
            set e [verdict_at $::D $fig]
            if {[dict get $e verdict] ne "FAIL" || [lindex [dict get $e worst pex] 0] ne $c} { lappend bad "$c: [dict get $e verdict], worst at [lindex [dict get $e worst pex] 0]" }
            plant $::D pex $c dc $fig [expr {$lim * (1 - 1e-6)}]
            set e [verdict_at $::D $fig]
            if {[dict get $e verdict] ne "PASS"} { lappend bad "$c just inside: [dict get $e verdict]" }
            plant $::D pex $c dc $fig $old
        }
        assert {![llength $bad]} "[llength $bad] of [llength $pts] points: [join [lrange $bad 0 5] {; }]"
    }} $fig $pts $lim]
}
test sweep_judge_active_current_past_inside_the_range_at_ss_is_not_judged {
    set old [value_at $::D ss_25 active_current]
    plant $::D pex ss_25 dc active_current [expr {10 * [dict get [fig_of active_current] limit]}]
    set e [verdict_at $::D active_current]
    plant $::D pex ss_25 dc active_current $old
    assert_eq [dict get $e verdict] PASS
}
# the greatest over the grid, from unequal values at two points inside the
# range, in both orders
test sweep_judge_worst_between_two_inside_points_in_both_orders {
    foreach {c1 v1 c2 v2} {ss_25 0.05 ss_30 0.06  ss_25 0.06 ss_30 0.05} {
        set o1 [value_at $::D $c1 t0_high_1v62]; set o2 [value_at $::D $c2 t0_high_1v62]
        plant $::D pex $c1 dc t0_high_1v62 $v1; plant $::D pex $c2 dc t0_high_1v62 $v2
        set w [dict get [verdict_at $::D t0_high_1v62] worst pex]
        plant $::D pex $c1 dc t0_high_1v62 $o1; plant $::D pex $c2 dc t0_high_1v62 $o2
        assert_eq [lindex $w 0] [expr {$v1 > $v2 ? $c1 : $c2}]
        assert {[lindex $w 1] == max($v1, $v2)}
    }
}
# a point of the grid whose run is missing fails the check
test sweep_judge_missing_point_fails {
    set d [copy_runs $::BASE sweepmiss]
    file delete -force [file join $d pex ss_25 dc]
    set r [judge_cell reference $::FIGS {sch pex} pex $::CORN $d]
    assert {![dict get $r pass]} "passed with the ss 25 °C run missing"
    assert {[string match "*pex ss_25 dc: missing run folder*" [join [dict get $r problems] |]]} [dict get $r problems]
}
