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
#  c-002: the reference's T0, whose worst lies inside the temperature
#         range: the dc bench on the case's extracted netlist at the CI
#         corners (swept over the temperature grid, spec/spec.tcl
#         bench_sweep) and the check of its figures; the greatest T0 excess
#         the check judges and reports over the three supplies must be the
#         case's +4.475 % within 0.05 percentage points, its greatest
#         shortfall 5.294 % within the same, each at the corner the case
#         names, and the points on the way within the same. With the dc
#         bench judged at the CI corners alone (a planted patch,
#         tests/cases/c002_no_sweep.patch) the case must fail.
#  c-003: the extracted layout keeps its parasitic capacitance: the
#         project's extraction (flow/pex.tcl, what make pex runs) on the
#         case's GDS (rebuilt from the commit the case names, its digest
#         the case's), put where flow/gds.tcl hands its GDS over; the device
#         count of its report must be the case's exactly and each of the
#         case's net totals (cap_total_fF) within its tolerance. The same
#         with the capacitors under 0.5 fF dropped (a planted patch,
#         tests/cases/c003_cthresh_half_fF.patch) must fail, INP and INN
#         among the misses, and so must pex.tcl's own check of the
#         capacitance (flow/capcheck.tcl); so must the GDS cut to half its bytes, and a
#         copy of expected.txt with a line garbled must not parse.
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
# A cell's bench on a case's netlist NET in copy D at the CI corners, as
# the extracted view, then the check of that bench's figures; returns
# {simdir checkrc checkout}, the check's report and figures in build/TAG
proc case_bench_run {d cell bench net tag} {
    set sim [file join $d build $tag sim]
    lassign [run_in $d [list tclsh flow/sim.tcl $cell pex ci -only $bench -dut $net -out $sim]] rc out
    if {$rc} { error "sim.tcl on the case's netlist failed: [string range $out end-800 end]" }
    lassign [run_in $d [list tclsh flow/check.tcl $cell ci -views pex -judged pex -only $bench -sim $sim -report [file join $d build $tag check.rpt]]] crc cout
    return [list $sim $crc $cout]
}
# The supply bench on c-001's netlist in copy D
proc c001_run {d} { case_bench_run $d comparator supply [file join $::CASES c-001 comparator_extracted.spice] case-c001 }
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

# ---- c-002
# The expected lines of c-002: greatest and least, {value corner-process
# temperature supply}, and the points on the way at 1.62 V {process temp
# value}, values in percent; any other line than these, a comment or a
# blank is an error
proc c002_expected {} {
    set out [dict create points {}]
    foreach l [split [read_file [file join $::CASES c-002 expected.txt]] \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} { continue }
        if {[regexp {^(greatest|least)\s+([-+0-9.]+) %\s+(tt|ss|ff)\s+(-?[0-9]+) C\s+([0-9.]+) V} $l -> k v p t vdd]} {
            dict set out $k [list $v $p $t $vdd]; continue
        }
        if {[regexp {^(tt|ss|ff) -?[0-9]+ [-+][0-9.]+( \| (tt|ss|ff) -?[0-9]+ [-+][0-9.]+)*$} $l]} {
            foreach part [split $l |] {
                lassign [string trim $part] p t v
                dict lappend out points [list $p $t $v]
            }
            continue
        }
        error "c-002 expected.txt: a line does not parse: $l"
    }
    foreach k {greatest least} { if {![dict exists $out $k]} { error "c-002 expected.txt: no $k line" } }
    if {[llength [dict get $out points]] < 5} { error "c-002 expected.txt: [llength [dict get $out points]] points on the way" }
    return $out
}
# The dc bench on c-002's netlist in copy D at the CI corners and the check
# of its figures; returns the check's figures of the reference (a dict
# figure -> entry)
proc c002_run {d} {
    lassign [case_bench_run $d reference dc [file join $::CASES c-002 reference_extracted.spice] case-c002] sim crc cout
    set rd [file join $d build case-c002]
    if {![regexp -line {^CHECK reference (PASS|FAIL|NOT SIGNED OFF)} $cout]} { error "no verdict from the check: [string range $cout end-800 end]" }
    if {[regexp -line {^PROBLEM (.*)$} $cout -> p]} { error "the check could not read the runs: $p" }
    source [file join $rd figures.tcl]
    set out {}
    foreach e [dict get $FIGURES(reference) figures] { dict set out [dict get $e figure] $e }
    return $out
}
# The misses of the check's figures against c-002: a list of texts
proc c002_misses {figs} {
    set x [c002_expected]; set tol 0.05
    set miss {}
    # the greatest excess judged over the three supplies, and the greatest
    # shortfall, each with its corner
    set best {}
    foreach k {high low} {
        set w {}
        foreach s {1v62 1v80 1v98} {
            set e [dict get $figs t0_${k}_$s]
            lassign [dict get $e worst pex] c v
            if {$w eq {} || $v > [lindex $w 1]} { set w [list $c $v $s] }
        }
        dict set best $k [list [lindex $w 0] [expr {100.0 * [lindex $w 1]}] [lindex $w 2]]
    }
    lassign [dict get $x greatest] gv gp gt gvdd
    lassign [dict get $best high] c v s
    if {abs($v - $gv) > $tol} { lappend miss "greatest T0 excess judged [format %+.3f $v] % at $c $s, expected $gv %" }
    if {![string match ${gp}_* $c] || abs([lindex [split $c _] 1] - $gt) > 2} { lappend miss "greatest T0 excess at $c, expected near ${gp}_$gt" }
    lassign [dict get $x least] lv lp lt lvdd
    lassign [dict get $best low] c v s
    if {abs(-$v - $lv) > $tol} { lappend miss "greatest T0 shortfall judged [format %+.3f [expr {-$v}]] % at $c $s, expected $lv %" }
    if {$c ne "${lp}_$lt"} { lappend miss "greatest T0 shortfall at $c, expected ${lp}_$lt" }
    # the points on the way, at 1.62 V
    set e [dict get $figs t0_high_1v62]
    foreach pt [dict get $x points] {
        lassign $pt p t v
        if {![dict exists $e values pex ${p}_$t]} { lappend miss "no T0 excess at ${p}_$t"; continue }
        set got [expr {100.0 * [dict get $e values pex ${p}_$t]}]
        if {abs($got - $v) > $tol} { lappend miss "T0 excess at ${p}_$t 1.62 V: [format %+.3f $got] %, expected $v %" }
    }
    return $miss
}

test case_c002_expected_values_parse { c002_expected }

test case_c002_worst_t0_inside_the_range {
    set d [repo_copy c002]
    set miss [c002_misses [c002_run $d]]
    assert {![llength $miss]} [join $miss {; }]
}

# the dc bench judged at the CI corners alone: the case must fail
test case_c002_fails_judged_at_the_ci_corners_alone {
    set d [repo_copy c002ns]
    apply_patch $d tests/cases/c002_no_sweep.patch
    set miss [c002_misses [c002_run $d]]
    assert {[string match "*greatest T0 excess judged +3.2*" [join $miss |]]} "the case did not fail on the greatest excess: $miss"
}

# ---- c-003
# The expected lines of c-003 (PATH, by default the case's expected.txt): a
# dict of devices (the exact count) and nets (NET -> {value-fF tol}, tol a
# fraction); any other line than a comment, a blank, `devices N` or
# `cap_total_fF NET VALUE TOL%` is an error, as are a second devices line, a
# net given twice, no devices line and fewer than 13 nets
proc c003_expected {{path ""}} {
    if {$path eq ""} { set path [file join $::CASES c-003 expected.txt] }
    set out [dict create nets {}]
    foreach l [split [read_file $path] \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} { continue }
        if {[regexp {^devices\s+([0-9]+)$} $l -> n]} {
            if {[dict exists $out devices]} { error "c-003 expected.txt: a second devices line: $l" }
            dict set out devices [scan $n %d]; continue
        }
        if {[regexp {^cap_total_fF\s+(\S+)\s+([0-9]+(?:\.[0-9]+)?)\s+([0-9]+(?:\.[0-9]+)?)%$} $l -> net v tol]} {
            if {[dict exists $out nets $net]} { error "c-003 expected.txt: net $net given twice" }
            dict set out nets $net [list $v [expr {$tol / 100.0}]]; continue
        }
        error "c-003 expected.txt: a line does not parse: $l"
    }
    if {![dict exists $out devices]} { error "c-003 expected.txt: no devices line" }
    if {[dict size [dict get $out nets]] < 13} { error "c-003 expected.txt: [dict size [dict get $out nets]] nets, not 13 or more" }
    return $out
}
# The case's GDS is not in the repository (a GDS is never committed): its
# README names the commit whose `make gds CELL=comparator` wrote it, and the
# fixture holds its digest with the time stamps zeroed (comparator.gds.sha256,
# written by make fixtures). The GDS is rebuilt from that commit's sources
# (git archive, then flow/gds.tcl in a temp folder) and must have that
# digest; a clone without that commit, a build that fails or another digest
# is an error, never a pass.
set C003_COMMIT 3428457
proc c003_digest {{path ""}} {
    if {$path eq ""} { set path [file join $::CASES c-003 comparator.gds.sha256] }
    set t [string trim [read_file $path]]
    if {![regexp {^([0-9a-f]{64})  comparator\.gds } $t -> dg]} { error "c-003 comparator.gds.sha256 does not parse: $t" }
    return $dg
}
proc c003_rebuild {commit} {
    if {[catch {exec git -C $::ROOT cat-file -e $commit^{commit}} e]} { error "commit $commit (the case's GDS) is not in this clone's history: $e" }
    set d [tmpdir c003src]
    if {[catch {exec sh -c "git -C '$::ROOT' archive $commit | tar -x -C '$d'"} e]} { error "git archive $commit: $e" }
    lassign [run_in $d [list tclsh flow/gds.tcl comparator]] rc out
    set g [file join $d build comparator comparator.gds]
    if {$rc || ![file exists $g]} { error "flow/gds.tcl comparator at $commit failed: [string range $out end-600 end]" }
    return $g
}
proc c003_gds {} {
    if {[info exists ::C003_GDS]} { return $::C003_GDS }
    set g [c003_rebuild $::C003_COMMIT]
    set got [gds_masked_digest $g]
    if {$got ne [c003_digest]} { error "the GDS rebuilt from $::C003_COMMIT is not the case's: digest $got, the case's [c003_digest]" }
    set ::C003_GDS $g
    return $g
}

# The project's extraction of c-003's GDS (or of the file GDS) in a fresh
# copy, optionally patched: the GDS at build/comparator/comparator.gds in the
# copy, then `tclsh flow/pex.tcl comparator` there (what make pex runs on the
# GDS it hands over); returns {rc output report-text}, the report "" when
# pex.tcl wrote none
proc c003_run {tag {patch ""} {gds ""}} {
    if {$gds eq ""} { set gds [c003_gds] }
    set d [repo_copy $tag]
    if {$patch ne ""} { apply_patch $d $patch }
    set b [file join $d build comparator]
    file mkdir $b
    file copy -force $gds [file join $b comparator.gds]
    lassign [run_in $d [list tclsh flow/pex.tcl comparator]] rc out
    set rpt [file join $b pex.rpt]
    return [list $rc $out [expr {[file exists $rpt] ? [read_file $rpt] : ""}]]
}
# The misses of a pex.rpt's text against c-003: the device count exact, each
# expected net's cap_total_fF present once and within its tolerance of the
# expected value; a list of texts (no report, or a missing line, is a miss)
proc c003_misses {rpt} {
    set x [c003_expected]
    if {[string trim $rpt] eq ""} { return [list "no pex.rpt"] }
    set dev {}; set caps {}
    foreach l [split $rpt \n] {
        if {[regexp {^devices\s+(\S+)$} $l -> n]} { lappend dev $n }
        if {[regexp {^cap_total_fF\s+(\S+)\s+(\S+)$} $l -> net v]} { dict lappend caps $net $v }
    }
    set miss {}
    if {[llength $dev] != 1} {
        lappend miss "devices: [llength $dev] lines in pex.rpt, not 1"
    } elseif {![string is integer -strict [lindex $dev 0]] || [lindex $dev 0] != [dict get $x devices]} {
        lappend miss "devices: [lindex $dev 0] against [dict get $x devices]"
    }
    dict for {net e} [dict get $x nets] {
        lassign $e v tol
        if {![dict exists $caps $net]} { lappend miss "cap_total_fF $net: no line in pex.rpt"; continue }
        set g [dict get $caps $net]
        if {[llength $g] != 1} { lappend miss "cap_total_fF $net: [llength $g] lines in pex.rpt"; continue }
        set g [lindex $g 0]
        if {![string is double -strict $g]} { lappend miss "cap_total_fF $net: '$g' is no number"; continue }
        if {abs($g - $v) > $tol * abs($v)} { lappend miss "cap_total_fF $net: $g fF against $v fF (within [expr {100 * $tol}] %)" }
    }
    return $miss
}

test case_c003_expected_values_parse { c003_expected }

# the case's input rebuilt from the commit it names has the case's digest;
# the digest sees a changed coordinate and not a changed time stamp; a
# commit not in the history, and a garbled digest file, are errors
test case_c003_input_rebuilt_from_its_commit {
    set g [c003_gds]
    assert_eq [gds_masked_digest $g] [c003_digest]
    set f [open $g rb]; set d [read $f]; close $f
    # the first BOUNDARY's XY record: one coordinate byte changed
    set i [string first "\x00\x2c\x10\x03" $d]
    if {$i < 0} { set i [string first "\x10\x03" $d]; incr i -2 }
    assert {$i > 0} "no XY record in the rebuilt GDS"
    set k [expr {$i + 7}]
    binary scan [string index $d $k] cu b
    set x [file join [tmpdir c003byte] x.gds]
    set f [open $x wb]; puts -nonewline $f "[string range $d 0 [expr {$k - 1}]][binary format c [expr {($b + 1) % 256}]][string range $d [expr {$k + 1}] end]"; close $f
    assert {[gds_masked_digest $x] ne [c003_digest]} "a changed coordinate kept the digest"
    # BGNLIB's first time stamp (bytes 4.. of the second record) changed
    binary scan $d @0Su hl
    set k [expr {$hl + 5}]
    set f [open $x wb]; puts -nonewline $f "[string range $d 0 [expr {$k - 1}]]\x07[string range $d [expr {$k + 1}] end]"; close $f
    assert_eq [gds_masked_digest $x] [c003_digest] "a changed time stamp moved the digest"
    assert {[catch {c003_rebuild 0000000000000000000000000000000000000000} e]} "a commit not in the history was rebuilt"
    set p [file join [tmpdir c003dg] comparator.gds.sha256]
    write_file $p "3d4b60b4  comparator.gds\n"
    assert {[catch {c003_digest $p} e] && [string match "*does not parse*" $e]} "a garbled digest parsed"
}

test case_c003_extraction_keeps_the_capacitance {
    lassign [c003_run c003] rc out rpt
    set miss [c003_misses $rpt]
    assert {![llength $miss]} [join $miss {; }]
    assert {$rc == 0} "pex.tcl failed on the case's GDS: [string range $out end-1500 end]"
}

# the extraction with the capacitors under 0.5 fF dropped: the case must
# fail on its totals, INP and INN among the misses
test case_c003_fails_with_capacitors_under_half_fF_dropped {
    lassign [c003_run c003ct tests/cases/c003_cthresh_half_fF.patch] rc out rpt
    set miss [c003_misses $rpt]
    assert {[llength $miss]} "the case passed with ext2spice cthresh 0.5"
    foreach n {INP INN} {
        assert {[lsearch -glob $miss "cap_total_fF $n: * against *"] >= 0} "$n's total is not among the misses: [join $miss {; }]"
    }
    # and the extraction's own check (flow/capcheck.tcl) fails the step
    assert {$rc != 0 && [string match "*CAPS FAIL*the netlist keeps*" $rpt]} "pex.tcl passed with ext2spice cthresh 0.5 (rc $rc)"
}

# the case's GDS truncated to half its bytes: pex.tcl fails and so does the
# comparison
test case_c003_truncated_gds_fails {
    set f [open [c003_gds] rb]; set g [read $f]; close $f
    set half [file join [tmpdir c003half] comparator.gds]
    set f [open $half wb]; puts -nonewline $f [string range $g 0 [expr {[string length $g] / 2 - 1}]]; close $f
    lassign [c003_run c003half "" $half] rc out rpt
    assert {$rc != 0} "pex.tcl exited 0 on a GDS cut to half its bytes: [string range $out end-800 end]"
    assert {[llength [c003_misses $rpt]]} "the comparison passed on a GDS cut to half its bytes"
}

# a copy of expected.txt with one line garbled: the parse fails
test case_c003_garbled_expected_fails {
    set t [read_file [file join $::CASES c-003 expected.txt]]
    assert {[regsub -line {^(cap_total_fF INP \S+) 2%$} $t {\1 two percent} t]} "no INP line in expected.txt"
    set p [file join [tmpdir c003garbled] expected.txt]
    write_file $p $t
    assert {[catch {c003_expected $p} err]} "the garbled line parsed"
    assert {[string match "*does not parse*" $err]} $err
}
