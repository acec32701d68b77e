# test_model.tcl: the behavioural model of the STB algorithm (model/stb.tcl)
# and the facts of the dissertation's section 4.1 recomputed from it
# (model/facts.tcl, requirement 1 of the request, issue items 2a to 2e).
# Also: its command line, the worked conversion of section 3.4, the copied
# table 5.5, and the unmet list's reading of the facts.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $ROOT model stb.tcl]
set FACTS [file join $ROOT build model facts.txt]
set DISS [file join $ROOT tests fixtures references clockless-stb-tdc-dissertation.txt]

# ---- the facts, through the make target (it leaves build/model/facts.txt for
# the unmet list) ---------------------------------------------------------------
lassign [run_in $ROOT [list make -s facts]] facts_rc facts_out
foreach id {2a 2b 2c 2d 2e} {
    test model_fact_$id [list apply {{id} {
        set l [lsearch -inline -all [split $::facts_out \n] "fact $id *"]
        if {[llength $l] != 1} { error "no single 'fact $id' line in the facts output (make facts rc $::facts_rc)" }
        if {![string match "fact $id PASS *" [lindex $l 0]]} { error [lindex $l 0] }
    }} $id]
}
test model_facts_exit_code_and_file {
    assert {$facts_rc == 0} "make facts exited $facts_rc"
    assert_eq [string trim [read_file $FACTS]] [string trim $facts_out]
}
# 2d: the table has one row per n = 1..12, under 1 % from 7 up, over below
test model_fact_2d_table {
    set rows [lsearch -inline -all [split $facts_out \n] "table2d *"]
    assert_eq [llength $rows] 12
    foreach r $rows {
        lassign $r - n eq mod uo
        assert {abs($eq - 100.0 / (1 << $n)) < 1e-6 * 100} "n=$n gap $eq % is not T0/T"
        assert {$eq == $mod} "n=$n: eq. 4.13 and the model differ ($eq, $mod)"
        assert_eq $uo [expr {$n >= 7 ? "under" : "over"}]
    }
}
# the criteria of 2d and 2e, one step either side of each limit
source [file join $ROOT model facts.tcl]
test model_fact_criteria_just_past {
    # 2d: a gap of 1 % of T (T = 100000 ticks, doubled gap 2000) is not under 1 %
    assert {[facts::under_one_percent 1999 100000]}
    assert {![facts::under_one_percent 2000 100000]}
    # 2e: within one T0 (10) below a limit of 500, each side
    assert {[facts::within_one_below 500 500 10] && [facts::within_one_below 490 500 10]}
    assert {![facts::within_one_below 501 500 10]} "one above the limit passed"
    assert {![facts::within_one_below 489 500 10]} "one more than T0 below passed"
}

# (Planted faults in the model, tests/faults/model_*.patch, are run by
# tests/test_faults.tcl from the one fixed fault list.)

# ---- the command line ------------------------------------------------------------
proc cli {args} { run_in $::ROOT [concat [list tclsh model/stb.tcl] $args] }
proc code_line {out} {
    set l [lsearch -inline -all [split $out \n] "code *"]
    if {[llength $l] != 1 || ![regexp {^code ([0-9]+)$} [lindex $l 0] -> c]} { error "no single 'code N' line in: $out" }
    return $c
}
test model_cli_code_line {
    lassign [cli -bits 8 -tin 31.9] rc out
    assert {$rc == 0} $out
    # 31.9 ns over T0 = 1000/256 ns
    assert_eq [code_line $out] 8
    foreach w {TR_ns TS_ns TC_ns word} { assert {[regexp -line "^$w \\S+$" $out]} "no $w line" }
    assert {[regexp -line {^bit b7 0 decided at 31.9 ns by bus S} $out]} "b7 not decided by S's trailing edge"
    assert {[regexp -line {^event 0 R leading edge} $out]} "no trace"
}
test model_cli_code_edges_8bit {
    foreach {tin want} {0 0 3.90625 1 3.9062 0 500 128 499.999 127 996.09375 255 999.999 255 1000 255 1500 255} {
        lassign [cli -bits 8 -tin $tin -trace 0] rc out
        assert {$rc == 0} $out
        assert_eq [code_line $out] $want "at TIn = $tin ns"
    }
}
test model_cli_bits_1_and_16 {
    lassign [cli -bits 1 -tin 500] rc out; assert_eq [code_line $out] 1
    lassign [cli -bits 1 -tin 499.9] rc out; assert_eq [code_line $out] 0
    lassign [cli -bits 16 -tin 500 -trace 0] rc out; assert_eq [code_line $out] 32768
    lassign [cli -bits 16 -tin 0.0152587890625 -trace 0] rc out; assert_eq [code_line $out] 1
    lassign [cli -bits 16 -tin 0.01525878 -trace 0] rc out; assert_eq [code_line $out] 0
}
# bad arguments: one line on stderr, exit 2
foreach {name argl} {
    negative_tin {-bits 8 -tin -1}
    negative_zero_tin {-bits 8 -tin -0.0}
    text_tin {-bits 8 -tin abc}
    empty_tin {-bits 8 -tin {""}}
    tin_with_unit {-bits 8 -tin 5ns}
    bits_0 {-bits 0 -tin 5}
    bits_17 {-bits 17 -tin 5}
    bits_text {-bits x -tin 5}
    bits_fraction {-bits 8.5 -tin 5}
    no_tin {-bits 8}
    no_bits {-tin 5}
    unknown_option {-bits 8 -tin 5 -colour red}
    odd_options {-bits 8 -tin}
    missing_weights_file {-tin 5 -weights /nonexistent/w.txt}
} {
    test model_cli_rejects_$name [list apply {{argl} {
        set rc [catch {exec tclsh [file join $::ROOT model stb.tcl] {*}$argl} out opts]
        assert {$rc != 0} "accepted: $out"
        assert_eq [lindex [dict get $opts -errorcode] 2] 2 "exit code"
        assert_eq [llength [split [string trim $out] \n]] 1 "not one line: $out"
    }} $argl]
}

# ---- the worked conversion of section 3.4 ----------------------------------------
test model_worked_conversion_section_3_4 {
    set t [read_file [file join $TESTS_DIR cases model worked_conversion.txt]]
    foreach k {tin_ns t0_ns bits code word} {
        if {![regexp -line "^$k (\\S+)" $t -> v($k)]} { error "no $k in the case" }
    }
    lassign [cli -bits $v(bits) -tin $v(tin_ns) -t0 $v(t0_ns)] rc out
    assert {$rc == 0} $out
    assert_eq [code_line $out] $v(code)
    assert {[regexp -line "^word $v(word)$" $out]} "word differs: $out"
}

# ---- exact arithmetic ------------------------------------------------------------
test model_ns_to_ticks_exact {
    assert_eq [stb::ns_to_ticks 1] 65536000000
    assert_eq [stb::ns_to_ticks 3.90625] [expr {65536000000 * 390625 / 100000}]
    assert_eq [stb::ns_to_ticks 1e3] [stb::ns_to_ticks 1000]
    assert_eq [stb::ns_to_ticks 010] [stb::ns_to_ticks 10]
    assert_eq [stb::ticks_to_ns [stb::ns_to_ticks 31.9]] 31.9
    assert_eq [stb::ticks_to_ns [expr {[stb::ns_to_ticks 1000] >> 16}]] 0.0152587890625
    # finer than a tick: rounded half to even
    assert_eq [stb::round_half_even 5 2] 2
    assert_eq [stb::round_half_even 7 2] 4
    assert_eq [stb::round_half_even -5 2] -2
    foreach bad {"" . e5 1.2.3 0x10 1,5 inf nan} { assert {[catch {stb::parse_rational $bad}]} "'$bad' parsed" }
}

# ---- table 5.5 of the dissertation, copied by command ------------------------------
test model_fixture_is_what_make_fixtures_makes {
    set out [file join [tmpdir fix] t.txt]
    exec tclsh [file join $ROOT flow fixture_copy.tcl] $DISS $out
    assert_eq [read_file $out] [read_file [file join $TESTS_DIR fixtures dissertation-table-5-5.txt]]
}
test model_fixture_copy_fails_on_missing_or_garbled_text {
    assert {[catch {exec tclsh [file join $ROOT flow fixture_copy.tcl] /nonexistent/d.txt [file join [tmpdir fix] t.txt]}]}
    set g [file join [tmpdir fix] d.txt]
    write_file $g [string map {"C5 15,509" "C5"} [read_file $DISS]]
    assert {[catch {exec tclsh [file join $ROOT flow fixture_copy.tcl] $g [file join [tmpdir fix] t.txt]}]}
}
# The table's own ratio column, (t_k + ΔK_k) / (t_(k-1) + ΔK_(k-1)), confirms
# the reading used for the loop: interval = charging time, overhead = delay.
test model_fixture_ratio_column_reads_as_charging_plus_delay {
    set prev {}
    foreach l [split [read_file [file join $TESTS_DIR fixtures dissertation-table-5-5.txt]] \n] {
        if {![regexp {^C([0-9]) (\S+) (\S+) (\S+)$} $l -> k t d r]} { continue }
        set tot [expr {[string map {, .} $t] * 1000 + [string map {, .} $d]}]
        if {$prev ne {}} {
            set ratio [expr {$tot / $prev}]
            assert {abs($ratio - [string map {, .} $r]) < 0.0015} "C$k: ratio $ratio, table $r"
        }
        set prev $tot
    }
}

# ---- the unmet list reads the facts --------------------------------------------------
proc unmet_model_line {build} {
    lassign [run_in $::ROOT [list tclsh flow/unmet.tcl -build $build]] rc out
    return [lsearch -inline -all [split $out \n] "*UNMET model*"]
}
test unmet_model_item_leaves_with_the_facts {
    # this run's facts (all five pass, see above): the item is not listed
    assert_eq [unmet_model_line [file join $ROOT build]] {}
}
test unmet_model_item_stays_without_facts {
    assert {[llength [unmet_model_line [tmpdir nofacts]]] == 1}
}
test unmet_model_item_stays_with_one_fact_failing {
    set b [tmpdir facts]
    write_file [file join $b model facts.txt] [string map {"fact 2c PASS" "fact 2c FAIL"} [read_file $FACTS]]
    assert {[llength [unmet_model_line $b]] == 1}
}
test unmet_model_item_stays_with_a_fact_missing_or_garbled {
    set b [tmpdir facts]
    write_file [file join $b model facts.txt] [join [lsearch -inline -all -not [split [read_file $FACTS] \n] "fact 2e *"] \n]
    assert {[llength [unmet_model_line $b]] == 1}
    write_file [file join $b model facts.txt] [string map {"fact 2b PASS" "fact 2b PAS"} [read_file $FACTS]]
    assert {[llength [unmet_model_line $b]] == 1}
}
test unmet_model_item_stays_with_stale_facts {
    set b [tmpdir facts]
    write_file [file join $b model facts.txt] [read_file $FACTS]
    file mtime [file join $b model facts.txt] [expr {[file mtime [file join $ROOT model stb.tcl]] - 10}]
    assert {[llength [unmet_model_line $b]] == 1}
}

# ---- the bit rules as sections 3.2 and 3.3 word them, applied to the trace ---------
# Ck on S: bk = 1 if a capacitor started on R while Ck charged; Ck on R:
# bk = 1 if none started on S while Ck charged; b0 as if C-1 existed and
# started on the bus that finished first. Read off the model's own trace on
# 300 random weight sets (intervals within ±20 % of binary, overheads up to
# 0.3 T0, edge delays up to T0, fixed seed) and compared with the word the
# model prints, which it forms by the rule 'bk = 1 when C(k-1) goes to R'.
# "A capacitor started" is read as the sections word it, a next capacitor:
# one handed out after Ck (a smaller one, or C-1). R's first capacitor, handed
# out at the leading edge, can start after S's first when R's edge delay is
# longer than TIn plus S's: it is not a next capacitor of S's. A start at the
# very end of Ck's charging counts on R (R is served first on a tie) and not
# on S.
proc literal_bits {W r} {
    set n [dict get $W bits]
    foreach e [dict get $r trace] {
        lassign $e t bus ev
        if {[regexp {start C([0-9]+)$} $ev -> k]} { set st($k) $t; set on($k) $bus }
        if {[string match "*no capacitor left*" $ev]} { set st(-1) $t; set on(-1) $bus }
    }
    set word ""
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set X $on($k); set Y [expr {$X eq "R" ? "S" : "R"}]
        set end [expr {$st($k) + [lindex [dict get $W i$X] $k] + [lindex [dict get $W o$X] $k]}]
        set started 0
        foreach j [array names st] {
            if {$on($j) ne $Y || $j >= $k || $st($j) <= $st($k)} { continue }
            if {$st($j) < $end || ($st($j) == $end && $Y eq "R")} { set started 1 }
        }
        append word [expr {$X eq "S" ? $started : !$started}]
    }
    return $word
}
test model_bit_rules_as_worded_in_sections_3_2_3_3 {
    set n 6; set t0 [expr {[stb::ns_to_ticks 1000] >> $n}]
    expr {srand(11)}
    set bad {}
    for {set i 0} {$i < 300} {incr i} {
        set W [stb::ideal_weights $n $t0]
        foreach key {iS iR} { dict set W $key [lmap x [dict get $W $key] {expr {$x + int((rand() * 0.4 - 0.2) * $x)}}] }
        foreach key {oS oR} { dict set W $key [lmap x [dict get $W $key] {expr {int(rand() * 0.3 * $t0)}}] }
        dict set W dS [expr {int(rand() * $t0)}]; dict set W dR [expr {int(rand() * $t0)}]
        set tin [expr {int(rand() * ($t0 << $n))}]
        set r [stb::convert $W $tin 1]
        set lw [literal_bits $W $r]
        if {$lw ne [dict get $r bits]} { lappend bad "TIn $tin: rules give $lw, model [dict get $r bits]" }
        if {[stb::code $W $tin] != [dict get $r code]} { lappend bad "TIn $tin: stb::code [stb::code $W $tin], convert [dict get $r code]" }
        if {[dict get $r TC] != min([dict get $r TR], [dict get $r TS])} { lappend bad "TIn $tin: TC is not min(TR, TS)" }
    }
    if {[llength $bad]} { error "[llength $bad] of 300 differ, first: [lindex $bad 0]" }
}
