# test_cases.tcl: the cases that issues name (tests/fixtures/cases/c-ID,
# copied by make fixtures: each a fixed input, its expected answer and where
# the answer comes from), run through the project's own method, in a copy
# of the repository (its own build folder), so that they run beside the
# sign-off of test_design.tcl.
#  c-001: the comparator's idle current read at the devices' leakage, not
#         at gmin: the supply bench (its '*@leakage' readings, spec/spec.tcl
#         LEAKAGE) on the case's extracted netlist at the five CI corners,
#         each figure within the case's tolerance of its expected value, and
#         the checker's leakage gate passing on those runs. The same with
#         the method at ngspice's default gmin (a planted patch,
#         tests/cases/c001_default_gmin.patch) must fail.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

set CASES [file join $TESTS_DIR fixtures cases]

# The expected lines of c-001: {corner inp value tol} (tol a fraction);
# any other line than a comment, a blank or such a row is an error
proc c001_expected {} {
    set out {}
    foreach l [split [read_file [file join $::CASES c-001 expected.txt]] \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} { continue }
        if {![regexp {^(\S+)\s+(0V|VDD)\s+(\S+)\s+([0-9.]+)%$} $l -> c inp v tol] || ![string is double -strict $v]} { error "c-001 expected.txt: a line does not parse: $l" }
        lappend out [list $c $inp $v [expr {$tol / 100.0}]]
    }
    if {[llength $out] != 10} { error "c-001 expected.txt: [llength $out] rows, not 10" }
    return $out
}

# The copy with the reference extracted (the supply bench takes VREF and IB
# from it), optionally patched; returns its folder
proc case_copy {tag {patch ""}} {
    set d [repo_copy $tag]
    if {$patch ne ""} { apply_patch $d $patch }
    lassign [run_in $d [list make -s pex CELL=reference]] rc out
    if {$rc} { error "make pex CELL=reference failed in the copy: [string range $out end-800 end]" }
    return $d
}
# The supply bench on c-001's netlist in copy D at the CI corners, then the
# check of its figures; returns {simdir checkrc checkout}
proc c001_run {d} {
    set sim [file join $d build case-c001 sim]
    set net [file join $::CASES c-001 comparator_extracted.spice]
    lassign [run_in $d [list tclsh flow/sim.tcl comparator pex ci -only supply -dut $net -out $sim]] rc out
    if {$rc} { error "sim.tcl on the case's netlist failed: [string range $out end-800 end]" }
    lassign [run_in $d [list tclsh flow/check.tcl comparator ci -views pex -judged pex -only supply -sim $sim -report [file join $d build case-c001 check.rpt]]] crc cout
    return [list $sim $crc $cout]
}
# The misses of c-001's figures in SIM against the expected values: a list
# of texts, empty when every figure is within its tolerance
proc c001_misses {sim} {
    set miss {}
    foreach row [c001_expected] {
        lassign $row c inp v tol
        set fig [expr {$inp eq "0V" ? "idle_current_inp_low" : "idle_current_inp_high"}]
        set r [read_run [file join $sim pex $c supply]]
        if {![dict get $r ok]} { lappend miss "$c: [dict get $r why]"; continue }
        if {![dict exists $r values $fig]} { lappend miss "$c: no $fig"; continue }
        set got [dict get $r values $fig]
        if {abs($got - $v) > $tol * abs($v)} { lappend miss "$c $fig: [eng $got A] against [eng $v A] (within [expr {100 * $tol}] %)" }
    }
    return $miss
}

test case_c001_expected_values_parse { c001_expected }

test case_c001_idle_current_at_the_leakage {
    set d [case_copy c001]
    lassign [c001_run $d] sim crc cout
    set miss [c001_misses $sim]
    assert {![llength $miss]} [join $miss {; }]
    assert {$crc == 0} "the check of the case's supply runs failed: [string range $cout end-1500 end]"
    assert {![string match "*gmin carries*" $cout]} $cout
}

# the method at the default gmin: the case must fail, by its values and by
# the leakage gate
test case_c001_fails_at_the_default_gmin {
    set d [case_copy c001gmin tests/cases/c001_default_gmin.patch]
    lassign [c001_run $d] sim crc cout
    set miss [c001_misses $sim]
    assert {[llength $miss]} "the case passed with the method at gmin 1e-12"
    assert {[string match "*ss_-40 idle_current_inp_low*" [join $miss |]]} "ss -40 °C is not among the misses: $miss"
    assert {$crc != 0 && [string match "*gmin carries*" $cout]} "the leakage gate passed at gmin 1e-12: [string range $cout end-1500 end]"
}

# the '*@leakage' line: one that does not parse fails the run set before
# any simulation
test leakage_line_that_does_not_parse_fails_sim {
    set d [repo_copy leakbad]
    set b [file join $d cells comparator bench supply.spice]
    set t [read_file $b]
    assert {[regsub -line {^\*@leakage idle_current_inp_low .*$} $t {*@leakage idle_current_inp_low} t]} "no leakage line in the supply bench"
    write_file $b $t
    lassign [run_in $d [list make -s pex CELL=reference]] rc out
    assert {$rc == 0} $out
    lassign [run_in $d [list tclsh flow/sim.tcl comparator pex tt_27 -only supply -dut [file join $::CASES c-001 comparator_extracted.spice] -out [file join $d build x]]] rc out
    assert {$rc != 0 && [string match "*does not parse*" $out]} $out
}
