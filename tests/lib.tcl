# tests/lib.tcl: the test procs. Each test file runs in its own tclsh and
# prints one line a case: PASS name, FAIL name: why, or MISS name: why (a case
# that fails and is kept as a listed miss; it does not fail CI).
set ::TESTS_DIR [file dirname [file normalize [info script]]]
source [file join $::TESTS_DIR .. flow lib.tcl]
source [file join $::TESTS_DIR .. flow judge.tcl]
source [file join $::TESTS_DIR .. flow costs.tcl]
load_spec

# The test file's name; every ngspice run started inside a test case is
# tagged FILE:CASE in the cost log (flow/costs.tcl), the rest FILE:-.
set ::TEST_FILE [file tail [info script]]
if {[info exists ::argv0]} { set ::TEST_FILE [file tail $::argv0] }
# A test file run inside another's test case (a planted fault's model gate
# runs a test file in its copy) is part of that case: its runs keep the
# outer tag and its cases are not logged on their own.
set ::COST_NESTED [expr {[info exists ::env(UXBAL_COSTTAG)] && ![string match *:- $::env(UXBAL_COSTTAG)] && $::env(UXBAL_COSTTAG) ne ""}]
if {!$::COST_NESTED} { set ::env(UXBAL_COSTTAG) $::TEST_FILE:- }
# Runs BODY at global level as the cost log's item NAME: its ngspice runs
# are tagged with it and its wall time is logged. Returns {rc err}.
proc costed {name body} {
    if {$::COST_NESTED} {
        set rc [catch {uplevel #0 $body} err]
        return [list $rc $err]
    }
    set ::env(UXBAL_COSTTAG) $::TEST_FILE:$name
    set t0 [clock milliseconds]
    set rc [catch {uplevel #0 $body} err]
    costs::log test $::TEST_FILE $name [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set ::env(UXBAL_COSTTAG) $::TEST_FILE:-
    return [list $rc $err]
}
proc test {name body} {
    lassign [costed $name $body] rc err
    if {$rc} {
        puts "FAIL $name: [string map {\n { | }} $err]"
    } else {
        puts "PASS $name"
    }
    flush stdout
}
# A case known to fail, kept as a listed miss. If it starts passing it reports
# PASS and should be turned into a plain test.
proc known_miss {name reason body} {
    lassign [costed $name $body] rc err
    if {$rc} {
        puts "MISS $name: $reason ([string map {\n { | }} $err])"
    } else {
        puts "PASS $name (listed as a miss, now passes: make it a plain test)"
    }
    flush stdout
}
proc assert {cond {msg ""}} {
    if {![uplevel 1 [list expr $cond]]} { error "assertion failed: $cond $msg" }
}
proc assert_eq {a b {msg ""}} {
    if {$a ne $b} { error "expected '$b', got '$a' $msg" }
}
# Runs a command line (list) in dir; returns {rc output}. Never raises.
proc run_in {dir cmd} {
    set rc [catch {exec sh -c "cd '$dir' && [join $cmd { }] 2>&1"} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set rc [lindex $ec 2] } else { set rc 1 }
    }
    return [list $rc $out]
}
# A fresh temp folder
proc tmpdir {tag} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set d [file join $base "uxbal-$tag-[pid]-[clock clicks]"]
    file mkdir $d
    return $d
}
# A copy of the repository's tracked files in a fresh temp folder (the work
# tree's build/ is not copied; the reference documents the tests read are in
# tests/fixtures/references, so they come with it).
proc repo_copy {tag} {
    set d [tmpdir $tag]
    set files [split [string trim [exec git -C $::ROOT ls-files]] \n]
    foreach f $files {
        set src [file join $::ROOT $f]
        if {![file exists $src]} { continue }
        file mkdir [file join $d [file dirname $f]]
        file copy -force $src [file join $d $f]
    }
    return $d
}
# The figure lines of the behavioural loop's report and of the independent
# check (tests/indep/stb_hist.py) as a dict: transition,K dnl,K inl,K, the
# extremes, done_max, q_ns, bits, and missing (the list of missing codes).
proc read_figs {text} {
    set d [dict create]
    foreach l [split [string trim $text] \n] {
        set f [regexp -all -inline {\S+} $l]
        switch -- [lindex $f 0] {
            transition - dnl - inl { dict set d [lindex $f 0],[lindex $f 1] [lindex $f 2] }
            dnl_min - dnl_max - inl_min - inl_max - done_max - q_ns - bits { dict set d [lindex $f 0] [lindex $f 1] }
            missing { dict set d missing [lrange $f 2 end] }
        }
    }
    return $d
}
# Applies a fault patch to a copy; fails the test if it does not apply.
proc apply_patch {dir patch} {
    lassign [run_in $dir [list patch -p1 --no-backup-if-mismatch -i [file join $::ROOT $patch]]] rc out
    if {$rc != 0} { error "patch $patch does not apply: $out" }
}
# Bisection over an integer x in [lo, hi]: ok(lo) true, ok(hi) false; returns
# the greatest x with ok(x) true (ok: a command prefix taking x). Used to put
# test cases one step either side of a limit.
proc boundary {ok lo hi} {
    if {![{*}$ok $lo]} { error "boundary: the low end $lo does not pass" }
    if {[{*}$ok $hi]} { error "boundary: the high end $hi passes" }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[{*}$ok $mid]} { set lo $mid } else { set hi $mid }
    }
    return $lo
}
# The judge's planted-result cases (tests/test_judge*.tcl): a fresh copy of a
# base case's two views (BASE/sch, BASE/pex) in a temp folder. A swept run
# kept there (VIEW/PROCESS_sweep/BENCH, spec/spec.tcl bench_sweep) is split
# into a run a corner of the grid, by the proc flow/sim.tcl splits with
# (flow/lib.tcl, split_sweep_run)
proc copy_runs {base tag} {
    set d [tmpdir $tag]
    foreach v {sch pex} {
        file copy [file join $base $v] [file join $d $v]
        foreach sw [glob -nocomplain -directory [file join $d $v] -type d *_sweep] {
            set proc [string range [file tail $sw] 0 end-6]
            foreach bd [glob -nocomplain -directory $sw -type d *] {
                split_sweep_run [read_file [file join $bd out.txt]] [string trim [read_file [file join $bd rc]]] [file join $d $v] [file tail $bd] $proc [temp_grid]
            }
        }
    }
    return $d
}
# Sets one figure's value in one run's out.txt (it must be there already).
# A leakage figure's second reading (FIG_at_step_gmin, spec/spec.tcl
# LEAKAGE), where the run has one, is scaled with it, so that gmin's share
# stays what it was; plant that line itself to change the share.
proc plant {dir view corner bench fig value} {
    set f [file join $dir $view $corner $bench out.txt]
    set t [read_file $f]
    if {![regexp -line "^RESULT $fig (\\S+)\\s*\$" $t -> old]} { error "no $fig in $f" }
    if {![regsub -line "^RESULT $fig .*\$" $t "RESULT $fig $value" t]} { error "no $fig in $f" }
    if {[regexp -line "^RESULT ${fig}_at_step_gmin (\\S+)\\s*\$" $t -> comp] && [string is double -strict $old] && $old != 0 && [string is double -strict $value]} {
        regsub -line "^RESULT ${fig}_at_step_gmin .*\$" $t "RESULT ${fig}_at_step_gmin [expr {$value * $comp / $old}]" t
    }
    write_file $f $t
}
# Removes one figure's line from one run's out.txt
proc unplant {dir view corner bench fig} {
    set f [file join $dir $view $corner $bench out.txt]
    set t [read_file $f]
    if {![regsub -line "^RESULT $fig .*\n" $t {} t]} { error "no $fig in $f" }
    write_file $f $t
}
# The best recorded values (flow/judge.tcl's ratchet) of a cell's listed
# figures as a planted run set DIR gives them: a dict {figure view corner}
# -> value; best_text writes such a dict as a best file's text; best_file_of
# writes it as a best file in DIR for check.tcl -best and returns its path
proc best_values_of {cell figs corners dir} {
    set r [judge_cell $cell $figs {sch pex} pex $corners $dir]
    set b {}
    foreach e [dict get $r figures] {
        if {[dict get $e status] ne "unmet" || ![dict exists $e values]} { continue }
        dict for {v cs} [dict get $e values] { dict for {c x} $cs { dict set b [list [dict get $e figure] $v $c] $x } }
    }
    return $b
}
proc best_text {cell best} {
    set t "# best values of planted runs (tests/lib.tcl)\n"
    dict for {k v} $best { lassign $k fig view c; append t "best $cell $fig $view $c $v\n" }
    return $t
}
proc best_file_of {cell figs corners dir} {
    set p [file join $dir best.tcl]
    write_file $p [best_text $cell [best_values_of $cell $figs $corners $dir]]
    return $p
}
# A cell's figure by name (from the spec's figures in ::FIGS, which each
# judge test file sets), and a figure's entry in a judge_cell result
proc fig_of {name} {
    foreach f $::FIGS { if {[dict get $f figure] eq $name} { return $f } }
    error "no figure $name"
}
proc entry_of {res fig} {
    foreach e [dict get $res figures] { if {[dict get $e figure] eq $fig} { return $e } }
    error "no figure $fig"
}
# A folder holding a stand-in TOOL (a shell script) to put first on PATH
proc fake_bin {tool script} {
    set d [tmpdir fakebin]
    write_file [file join $d $tool] "#!/bin/sh\n$script\n"
    file attributes [file join $d $tool] -permissions 0755
    return $d
}
# Runs BODY (in the caller) with DIR first on PATH. A stand-in tool's runs
# are no simulation: they are kept out of CI's cost log (flow/costs.tcl),
# or logged to LOG when one is given (a test of the log itself).
proc with_path {dir body {log ""}} {
    set old $::env(PATH)
    set ::env(PATH) "$dir:$old"
    set ci [expr {[info exists ::env(UXBAL_COSTLOG)] ? $::env(UXBAL_COSTLOG) : ""}]
    if {$log ne ""} { set ::env(UXBAL_COSTLOG) $log } else { unset -nocomplain ::env(UXBAL_COSTLOG) }
    set rc [catch {uplevel 1 $body} r]
    set ::env(PATH) $old
    if {$ci ne ""} { set ::env(UXBAL_COSTLOG) $ci } else { unset -nocomplain ::env(UXBAL_COSTLOG) }
    if {$rc} { error $r }
    return $r
}
# The leakage gate (flow/judge.tcl; spec/spec.tcl, -leakage and LEAKAGE) on
# planted runs of CELL: for each leakage figure of FIGS and each corner of
# CORNERS, gmin's share of the reading (planted through its second reading,
# FIG_at_step_gmin) just past the share fails the check and just inside
# passes, on each side (a share above +share and below -share), one corner
# at a time; a reading of zero fails; a missing second reading fails; a
# listed figure fails the check all the same; the schematic's share past is
# printed, not judged. FRESH and JUDGE: the test file's procs (a fresh copy
# of its base case; judge_cell on a folder).
proc leakage_gate_cases {cell figs corners fresh judge} {
    set st [dict get $::LEAKAGE step]; set smax [dict get $::LEAKAGE share]
    set leaks [lmap f $figs { expr {[dict get $f leakage] ? $f : [continue]} }]
    if {![llength $leaks]} { error "leakage_gate_cases: $cell has no leakage figure" }
    foreach f $leaks {
        set fig [dict get $f figure]; set bench [dict get $f bench]
        foreach c $corners {
            if {![bench_runs_at $cell $bench $c]} { continue }
            foreach side {1 -1} sname {above below} {
                foreach k {1.001 0.999} kname {past inside} {
                    test "leakage_${fig}_gmin_share_just_${kname}_${sname}_at_${c}" [list apply {{fig bench c share kname fresh judge st} {
                        set d [$fresh]
                        set v 2e-12
                        plant $d pex $c $bench $fig $v
                        plant $d pex $c $bench ${fig}_at_step_gmin [expr {$v * (1 + ($st - 1) * $share)}]
                        set r [$judge $d]
                        set e [entry_of $r $fig]
                        if {$kname eq "past"} {
                            assert {![dict get $r pass]} "passed with gmin's share at [expr {100 * $share}] %"
                            assert_eq [dict get $e verdict] FAIL
                            assert {[string match "*figure $fig (pex) $c: gmin carries*" [join [dict get $r problems] |]]} "no problem names the corner: [dict get $r problems]"
                        } else {
                            assert {![string match "*gmin carries*" [join [dict get $r problems] |]]} "[dict get $r problems]"
                            assert {[dict get $e verdict] ne "FAIL"} "failed with gmin's share at [expr {100 * $share}] %"
                        }
                    }} $fig $bench $c [expr {$side * $k * $smax}] $kname $fresh $judge $st]
                }
            }
            test "leakage_${fig}_zero_at_${c}_fails" [list apply {{fig bench c fresh judge} {
                set d [$fresh]
                plant $d pex $c $bench $fig 0
                set r [$judge $d]
                assert {![dict get $r pass]} "passed with a leakage reading of zero"
            }} $fig $bench $c $fresh $judge]
            test "leakage_${fig}_second_reading_missing_at_${c}_fails" [list apply {{fig bench c fresh judge} {
                set d [$fresh]
                unplant $d pex $c $bench ${fig}_at_step_gmin
                set r [$judge $d]
                assert {![dict get $r pass]} "passed without the reading at step x gmin"
                assert_eq [dict get [entry_of $r $fig] verdict] FAIL
            }} $fig $bench $c $fresh $judge]
        }
        # the last corner: a listed figure fails the check all the same; the
        # schematic's share past is printed, not judged
        set c [lindex [lmap x $corners { expr {[bench_runs_at $cell $bench $x] ? $x : [continue]} }] end]
        test "leakage_${fig}_gmin_share_past_fails_a_listed_figure_too" [list apply {{cell figs fig bench c fresh st smax corners} {
            set d [$fresh]
            plant $d pex $c $bench $fig 2e-12
            plant $d pex $c $bench ${fig}_at_step_gmin [expr {2e-12 * (1 + ($st - 1) * 1.5 * $smax)}]
            set lf [lmap f $figs { expr {[dict get $f figure] eq $fig ? [dict replace $f status unmet] : $f} }]
            set r [judge_cell $cell $lf {sch pex} pex $corners $d]
            assert {![dict get $r pass]} "a listed leakage figure with gmin's share past passed the check"
        }} $cell $figs $fig $bench $c $fresh $st $smax $corners]
        test "leakage_${fig}_gmin_share_past_in_schematic_only_is_printed" [list apply {{cell fig bench c fresh judge st smax corners} {
            set d [$fresh]
            plant $d sch $c $bench $fig 2e-12
            plant $d sch $c $bench ${fig}_at_step_gmin [expr {2e-12 * (1 + ($st - 1) * 1.5 * $smax)}]
            set r [$judge $d]
            assert {![string match "*gmin carries*" [join [dict get $r problems] |]]} "the schematic's share is judged: [dict get $r problems]"
            assert_eq [dict get [entry_of $r $fig] view_verdict sch] FAIL
        }} $cell $fig $bench $c $fresh $judge $st $smax $corners]
    }
}
