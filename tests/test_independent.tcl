# test_independent.tcl: every reported figure of the comparator against an
# independent simulation (tests/cases/independent: other decks, other sources,
# another measuring method, the current read at the other pin; one deck for the
# ramp and overdrive benches, one for supply, one for enable), in both views
# at tt 27 °C and at ff 85 °C. The tolerances catch a factor of 2, a swapped
# edge or sense: 5 % (at least 20 ps) for delays, 5 % (at least 0.3 nA) for
# currents. The tolerance test itself is checked on planted values.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

set CORN {tt_27 ff_85}
proc close_enough {unit a b} {
    if {$unit eq "s"} { set floor 20e-12 } else { set floor 0.3e-9 }
    return [expr {abs($a - $b) <= max(0.05 * abs($b), $floor)}]
}
test independent_tolerance_catches_factor_2_and_sign {
    foreach {u v} {s 1.3e-9 s 4e-9 A 2.8e-6 A 94e-9 A 1.2e-9} {
        assert {[close_enough $u $v $v]}
        assert {![close_enough $u [expr {2 * $v}] $v]} "factor 2 passes for $v"
        assert {![close_enough $u [expr {$v / 2}] $v]} "factor 1/2 passes for $v"
        assert {![close_enough $u [expr {-$v}] $v]} "sign swap passes for $v"
    }
}

set D [repo_copy indep]
set ok 1
foreach s {gds pex} {
    lassign [run_in $D [list tclsh flow/$s.tcl comparator]] rc out
    if {$rc} { set ok 0; test independent_setup_$s [list error "flow/$s.tcl failed: [string range $out end-800 end]"] }
}
if {$ok} {
    lassign [run_in $D [list tclsh flow/sim.tcl comparator {"sch pex"} [join $CORN ,] -out $D/sim]] rc1 o1
    lassign [run_in $D [list tclsh flow/sim.tcl comparator {"sch pex"} [join $CORN ,] -out $D/indep -benches [file join $ROOT tests cases independent]]] rc2 o2
    test independent_runs_finished [list apply {{rc1 rc2 o1 o2} {
        assert {$rc1 == 0} $o1; assert {$rc2 == 0} $o2
    }} $rc1 $rc2 $o1 $o2]
    set figs [cell_figures comparator]
    foreach view {sch pex} {
        foreach c $CORN {
            foreach f $figs {
                set fig [dict get $f figure]; set bench [dict get $f bench]; set unit [dict get $f unit]
                test "independent_${fig}_${view}_$c" [list apply {{D view c fig bench unit} {
                    set a [read_run [file join $D sim $view $c $bench]]
                    assert {[dict get $a ok]} [dict get $a why]
                    set ib [dict get {ramp indep_delay overdrive indep_delay supply indep_current enable indep_enable} $bench]
                    set b [read_run [file join $D indep $view $c $ib]]
                    assert {[dict get $b ok]} [dict get $b why]
                    set va [dict get [dict get $a values] $fig]
                    set vb [dict get [dict get $b values] indep_$fig]
                    assert {[close_enough $unit $va $vb]} "bench $va, independent $vb"
                }} $D $view $c $fig $bench $unit]
            }
        }
    }
}
