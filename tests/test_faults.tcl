# test_faults.tcl: every planted fault of tests/faults/list.tcl, each applied
# as a patch to a fresh copy of the repository and run through the gate that
# must catch it. Writes the fault table to build/faults/table.txt (printed by
# the unmet list). A gate that did not run to a verdict (a crash, a missing
# report) is never counted as catching the fault.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $TESTS_DIR faults list.tcl]

set TABLE {}
proc note {line} { lappend ::TABLE $line }

# ---- the gates, run in a copy; each returns {ran caught detail}
# The figure gates: the benches named in "only", at the CI corners, on the
# patched schematic (sim_sch) or on the patched layout's extraction (sim_pex:
# make pex first), judged in that view. A named figure catches the fault only
# if it fails in the patched copy and passes in an unpatched copy run the
# same way (a limit the design already misses cannot tell a fault apart); a
# reported figure passes as "reported", and fails only when it is a delay
# judged positive (spec -positive) that reads zero or less.
proc sim_figures {dir cell view only} {
    if {$view eq "pex"} {
        lassign [run_in $dir [list make -s pex CELL=$cell]] rc out
        if {$rc} { return [list 0 "make pex failed: [string range $out end-400 end]" {}] }
    }
    lassign [run_in $dir [list make -s uses CELL=$cell]] rc out
    if {$rc} { return [list 0 "make uses failed: [string range $out end-400 end]" {}] }
    lassign [run_in $dir [list tclsh flow/sim.tcl $cell $view ci -only $only]] rc out
    if {$rc} { return [list 0 "sim did not finish: [string range $out end-400 end]" {}] }
    lassign [run_in $dir [list tclsh flow/check.tcl $cell ci -views $view -judged $view -only $only]] rc out
    # a PROBLEM line is a run that could not be read, except a delay judged
    # positive that read zero or less: that is a verdict on the figure
    foreach l [split $out \n] {
        if {[regexp {^PROBLEM (.*)$} $l -> p] && ![regexp {^figure \S+: not positive at } $p]} { return [list 0 "check could not read the runs: $p" {}] }
    }
    if {![regexp -line {^CHECK \S+ (PASS|FAIL|NOT SIGNED OFF)} $out -> v]} { return [list 0 "no verdict line from check" {}] }
    set ff [file join $dir build $cell figures.tcl]
    if {![file exists $ff]} { return [list 0 "check wrote no figures" {}] }
    source $ff
    set figs {}
    foreach e [dict get $FIGURES($cell) figures] {
        set w [dict get $e worst $view]
        dict set figs [dict get $e figure] [list [dict get $e verdict] $w [dict get $e unit]]
    }
    return [list 1 "check $v" $figs]
}
array set BASELINE {}
proc baseline {cell view only} {
    if {![info exists ::BASELINE($cell,$view,$only)]} {
        set d [repo_copy base]
        set ::BASELINE($cell,$view,$only) [sim_figures $d $cell $view $only]
        file delete -force $d
    }
    return $::BASELINE($cell,$view,$only)
}
proc sim_gate {view dir cell shows only} {
    lassign [sim_figures $dir $cell $view $only] ran what figs
    if {!$ran} { return [list 0 0 $what] }
    lassign [baseline $cell $view $only] bran bwhat bfigs
    if {!$bran} { return [list 0 0 "the unpatched copy did not run: $bwhat"] }
    set hit 0; set vals {}
    foreach f $shows {
        if {![dict exists $figs $f] || ![dict exists $bfigs $f]} { return [list 0 0 "no figure $f"] }
        lassign [dict get $figs $f] v w u
        lassign [dict get $bfigs $f] bv bw
        lappend vals "$f [eng [lindex $w 1] $u] at [lindex $w 0] ($v; unpatched [eng [lindex $bw 1] $u], $bv)"
        if {$v in {FAIL MISSING} && $bv in {PASS reported}} { set hit 1 }
    }
    set failing [lmap {f x} $figs { expr {[lindex $x 0] in {FAIL MISSING} ? $f : [continue]} }]
    if {$shows eq {}} { set hit [expr {[llength $failing] > 0}] }
    return [list 1 $hit "$what; failing: [expr {[llength $failing] ? [join $failing {, }] : {none}}]; [join $vals {; }]"]
}
proc gate_sim_sch {dir cell shows only} { sim_gate sch $dir $cell $shows $only }
proc gate_sim_pex {dir cell shows only} { sim_gate pex $dir $cell $shows $only }
proc gate_lvs {dir cell shows only} {
    # the make target, as a designer runs it (it draws the layout first)
    lassign [run_in $dir [list make -s lvs CELL=$cell]] rc out
    set rpt [file join $dir build $cell lvs.rpt]
    if {![file exists $rpt]} { return [list 0 0 "no lvs.rpt"] }
    set t [read_file $rpt]
    if {![regexp -line {^netgen_result (\S+)} $t -> res] || $res eq "missing"} { return [list 0 0 "netgen gave no result"] }
    if {![regexp -line {^port_order (.*)$} $t -> po]} { return [list 0 0 "no port_order line"] }
    if {![regexp -line {^LVS (PASS|FAIL)} $t -> v]} { return [list 0 0 "no LVS verdict"] }
    set caught 0
    switch -- [lindex $shows 0] {
        netgen_result { set want [lindex $shows 1]; set caught [expr {$v eq "FAIL" && $res ne "match" && ($want eq "" || $res eq $want)}] }
        port_order    { set caught [expr {$v eq "FAIL" && [string match differs* $po]}] }
    }
    if {$rc == 0 && $v eq "FAIL"} { return [list 0 0 "make lvs exited 0 on a FAIL report"] }
    return [list 1 $caught "LVS $v; netgen_result $res; port_order $po"]
}
proc gate_drc {dir cell shows only} {
    lassign [run_in $dir [list make -s drc CELL=$cell]] rc out
    set rpt [file join $dir build $cell drc.rpt]
    if {![file exists $rpt]} { return [list 0 0 "no drc.rpt"] }
    set t [read_file $rpt]
    foreach k {magic_drc_errors klayout_drc_errors guard_ring_errors} {
        if {![regexp -line "^$k (\[0-9\]+)\$" $t -> n($k)]} { return [list 0 0 "no count for $k"] }
    }
    if {![regexp -line {^DRC (PASS|FAIL)} $t -> v]} { return [list 0 0 "no DRC verdict"] }
    if {$rc == 0 && $v eq "FAIL"} { return [list 0 0 "make drc exited 0 on a FAIL report"] }
    switch -- [lindex $shows 0] {
        drc_errors        { set caught [expr {$v eq "FAIL" && ($n(magic_drc_errors) > 0 || $n(klayout_drc_errors) > 0)}] }
        guard_ring_errors { set caught [expr {$v eq "FAIL" && $n(guard_ring_errors) > 0}] }
    }
    return [list 1 $caught "DRC $v; magic $n(magic_drc_errors), klayout $n(klayout_drc_errors), guard ring $n(guard_ring_errors)"]
}

# The behavioural model's gate: one of its test files, run in the copy; every
# test named in "shows" must print FAIL (a test that does not print at all
# did not run).
proc gate_model {dir cell shows file} {
    lassign [run_in $dir [list tclsh [file join tests $file]]] rc out
    set failing {}; set seen {}
    foreach l [split $out \n] {
        if {[regexp {^(PASS|FAIL|MISS) ([^ :]+)} $l -> v name]} {
            lappend seen $name
            if {$v eq "FAIL"} { lappend failing $name }
        }
    }
    if {![llength $seen]} { return [list 0 0 "$file printed no test lines: [string range $out 0 300]"] }
    set caught 1; set notrun {}
    foreach t $shows {
        if {$t ni $seen} { lappend notrun $t; set caught 0 } elseif {$t ni $failing} { set caught 0 }
    }
    if {[llength $notrun]} { return [list 0 0 "$file did not run [join $notrun {, }]"] }
    return [list 1 $caught "$file: [llength $failing] of [llength $seen] tests fail; named: [join [lmap t $shows {expr {$t in $failing ? "$t FAIL" : "$t PASS"}}] {, }]"]
}

foreach {patch cell gate shows expect benches} $FAULTS {
    set body [list apply {{patch cell gate shows expect benches} {
        set pf [file join tests faults $patch.patch]
        set first [lindex [split [read_file [file join $::ROOT $pf]] \n] 0]
        if {![string match "DELIBERATE TEST BUG*" $first]} { error "$pf does not say in its first line that it is a deliberate test bug" }
        set dir [repo_copy fault]
        apply_patch $dir $pf
        if {$gate eq "record"} {
            set parts {}
            foreach g {sim_sch lvs drc} s {{} {netgen_result} {drc_errors}} {
                lassign [gate_$g $dir $cell [expr {$g eq "sim_sch" ? {ramp_delay_k0 od_delay_5mV} : $s}] $benches] ran caught detail
                if {!$ran} { note "$patch | record | $g did not run: $detail | ERROR"; error "$g did not run: $detail" }
                lappend parts "$g: $detail"
            }
            note "$patch | record | [join $parts { || }] | RECORDED"
        } else {
            lassign [gate_$gate $dir $cell $shows $benches] ran caught detail
            if {!$ran} { note "$patch | $gate | did not run: $detail | ERROR"; error "gate $gate did not run: $detail" }
            if {$caught} {
                note "$patch | $gate | $detail | CAUGHT"
            } else {
                note "$patch | $gate | $detail | [expr {$expect eq {miss} ? {MISS (listed)} : {MISS}}]"
                error "not caught by $gate: $detail"
            }
        }
        file delete -force $dir
    }} $patch $cell $gate $shows $expect $benches]
    if {$expect eq "miss"} {
        known_miss "fault_$patch" "the $gate gate does not catch it" $body
    } else {
        test "fault_$patch" $body
    }
}
set ft [file join $ROOT build faults table.txt]
write_file $ft "fault | gate | what the gate printed | verdict\n[join $TABLE \n]\n"
