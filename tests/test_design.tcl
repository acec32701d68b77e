# test_design.tcl: the design itself through every sign-off step, by the make
# targets of the README, in the work tree (it leaves build/ for the unmet
# list): layout, DRC, LVS, extraction, the benches at the CI corners in both
# views, and the figure check, whose table it prints. Then every reported
# figure against an independent simulation (tests/cases/independent: other
# decks, other sources, another measuring method, the current read at the
# other pin; one deck for the ramp and overdrive benches, one for supply, one
# for enable), in both views at tt 27 °C and ff 85 °C. The tolerances catch a
# factor of 2, a swapped edge or sense: 5 % (at least 20 ps) for delays, 5 %
# (at least 0.3 nA) for currents; the tolerance itself is checked on planted
# values.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

set CELL comparator
foreach s {gds drc lvs pex sim check} {
    test "${CELL}_make_$s" [list apply {{cell s} {
        lassign [run_in $::ROOT [list make -s $s CELL=$cell]] rc out
        if {$s eq "check"} { puts stderr $out }
        if {$rc} { error "make $s failed: [string range $out end-2000 end]" }
    }} $CELL $s]
}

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

# the independent decks, on the netlists the sign-off just used
set CORN {tt_27 ff_85}
set SIM [file join $ROOT build $CELL sim]
set IND [file join $ROOT build $CELL indep]
lassign [run_in $ROOT [list tclsh flow/sim.tcl $CELL {"sch pex"} [join $CORN ,] -out $IND -benches [file join $ROOT tests cases independent]]] rc o
test independent_runs_finished [list apply {{rc o} { assert {$rc == 0} $o }} $rc $o]
foreach view {sch pex} {
    foreach c $CORN {
        foreach f [cell_figures $CELL] {
            set fig [dict get $f figure]; set bench [dict get $f bench]; set unit [dict get $f unit]
            test "independent_${fig}_${view}_$c" [list apply {{view c fig bench unit} {
                set a [read_run [file join $::SIM $view $c $bench]]
                assert {[dict get $a ok]} [dict get $a why]
                set ib [dict get {ramp indep_delay overdrive indep_delay supply indep_current enable indep_enable} $bench]
                set b [read_run [file join $::IND $view $c $ib]]
                assert {[dict get $b ok]} [dict get $b why]
                set va [dict get [dict get $a values] $fig]
                set vb [dict get [dict get $b values] indep_$fig]
                assert {[close_enough $unit $va $vb]} "bench $va, independent $vb"
            }} $view $c $fig $bench $unit]
        }
    }
}
