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
lassign [run_in $ROOT [list tclsh flow/sim.tcl $CELL {"sch pex"} [join $CORN ,] -out $IND -benches [file join $ROOT tests cases independent $CELL]]] rc o
test independent_runs_finished [list apply {{rc o} { assert {$rc == 0} $o }} $rc $o]
foreach view {sch pex} {
    foreach c $CORN {
        foreach f [cell_figures $CELL] {
            set fig [dict get $f figure]; set bench [dict get $f bench]; set unit [dict get $f unit]
            # an unmeasured figure has no bench yet; a derived one is compared below
            if {[dict get $f status] eq "unmeasured" || [dict get $f derive] ne {}} { continue }
            test "independent_${fig}_${view}_$c" [list apply {{view c fig bench unit} {
                set a [read_run [file join $::SIM $view $c $bench]]
                assert {[dict get $a ok]} [dict get $a why]
                set ib [dict get {ramp indep_delay overdrive indep_delay supply indep_current enable indep_enable recovery indep_recovery} $bench]
                set b [read_run [file join $::IND $view $c $ib]]
                assert {[dict get $b ok]} [dict get $b why]
                set va [dict get [dict get $a values] $fig]
                set vb [dict get [dict get $b values] indep_$fig]
                assert {[close_enough $unit $va $vb]} "bench $va, independent $vb"
            }} $view $c $fig $bench $unit]
        }
    }
}

# the derived residual (the checker's greatest |delay_k(c) - delay_k(tt 27)|
# over k) against the same taken here from the independent delays
foreach view {sch pex} {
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
foreach {view c} {pex ff_85 pex ss_85 sch ff_-40} {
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
