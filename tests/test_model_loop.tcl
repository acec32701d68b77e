# test_model_loop.tcl: the behavioural loop (model/loop.tcl) and its weights
# file (model/weights.tcl): the file read strictly, the verdict's terms on
# cases one tick either side of each limit (tests/cases/model), each term
# failing alone on planted transition lists, the reducers in both orders, and
# the figures against the independent histogram check (tests/indep/stb_hist.py,
# Python with numpy, written without reading the Tcl) within 0.02 LSB.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $ROOT model loop.tcl]
source [file join $ROOT model mkweights.tcl]
source [file join $TESTS_DIR cases model expect.tcl]
set CASES [file join $TESTS_DIR cases model]
set LIM [loop::spec_limits]
set PY [file join $TESTS_DIR indep stb_hist.py]
set PYTHON [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]

# ---- the weights file: every garbled or missing input fails ------------------------
set GOOD [read_file [file join $CASES cmp_ideal.txt]]
proc garbled {from to} {
    if {[string first $from $::GOOD] < 0} { error "nothing to garble: '$from'" }
    return [string map [list $from $to] $::GOOD]
}
set GARBLE [list \
    number_does_not_parse  [garbled "interval S 5 125\n" "interval S 5 12x5\n"] \
    number_with_comma      [garbled "interval S 5 125\n" "interval S 5 12,5\n"] \
    negative_interval      [garbled "interval R 3 31.25\n" "interval R 3 -31.25\n"] \
    zero_interval          [garbled "interval R 3 31.25\n" "interval R 3 0\n"] \
    negative_overhead      [garbled "overhead S 2 0\n" "overhead S 2 -0.1\n"] \
    negative_edge_delay    [garbled "edge_delay S 0\n" "edge_delay S -1\n"] \
    zero_full_scale        [garbled "full_scale 1000\n" "full_scale 0\n"] \
    wrong_form_extra_field [garbled "interval S 5 125\n" "interval S 5 125 7\n"] \
    wrong_form_bus         [garbled "interval S 5 125\n" "interval X 5 125\n"] \
    wrong_form_index       [garbled "interval S 5 125\n" "interval S five 125\n"] \
    unknown_line           [garbled "unit ns\n" "unit ns\ntemperature 27\n"] \
    wrong_unit             [garbled "unit ns\n" "unit ps\n"] \
    wrong_format           [garbled "format uxbal-weights 1\n" "format uxbal-weights 2\n"] \
    duplicate_line         [garbled "interval S 5 125\n" "interval S 5 125\ninterval S 5 125\n"] \
    missing_interval       [garbled "interval R 0 3.90625\n" ""] \
    missing_overhead       [garbled "overhead R 7 0\n" ""] \
    missing_edge_delay     [garbled "edge_delay R 0\n" ""] \
    missing_bits           [garbled "bits 8\n" ""] \
    bits_out_of_range      [garbled "bits 8\n" "bits 17\n"] \
    index_beyond_bits      [garbled "interval S 5 125\n" "interval S 5 125\ninterval S 8 1000\n"] \
    empty_file             "" \
    truncated_file         [string range $GOOD 0 [expr {[string length $GOOD] / 2}]] \
]
foreach {name text} $GARBLE {
    test loop_rejects_$name [list apply {{text} {
        set f [file join [tmpdir w] w.txt]
        write_file $f $text
        set rc [catch {exec tclsh [file join $::ROOT model loop.tcl] $f} out opts]
        assert {$rc != 0} "accepted: $out"
        assert_eq [lindex [dict get $opts -errorcode] 2] 2 "exit code ($out)"
    }} $text]
    test indep_rejects_$name [list apply {{text} {
        set f [file join [tmpdir w] w.txt]
        write_file $f $text
        set rc [catch {exec $::PYTHON $::PY $f} out opts]
        assert {$rc != 0} "accepted: [string range $out 0 200]"
        assert_eq [lindex [dict get $opts -errorcode] 2] 2 "exit code ($out)"
    }} $text]
}
test loop_rejects_a_missing_weights_file {
    set rc [catch {exec tclsh [file join $ROOT model loop.tcl] /nonexistent/w.txt} out opts]
    assert {$rc != 0 && [lindex [dict get $opts -errorcode] 2] == 2} $out
}
test indep_rejects_a_missing_weights_file {
    set rc [catch {exec $PYTHON $PY /nonexistent/w.txt} out opts]
    assert {$rc != 0 && [lindex [dict get $opts -errorcode] 2] == 2} $out
}
test loop_rejects_bad_options {
    foreach a {{} {w.txt -out}} {
        assert {[catch {exec tclsh [file join $ROOT model loop.tcl] {*}$a}]} "accepted '$a'"
    }
}
test weights_round_trip_is_exact {
    set W [weights::read_file [file join $CASES cmp_half_lsb.txt]]
    assert_eq [weights::parse [weights::format_text $W]] $W
}

# ---- the verdict on every case file: the listed terms fail, the rest pass -----------
proc loop_verdict {file} {
    set out [file join [tmpdir loop] out.txt]
    set rc [catch {exec tclsh [file join $::ROOT model loop.tcl] $file -out $out} msg opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
    if {$code ni {0 1}} { error "loop exited $code: $msg" }
    set fails {}; set terms 0
    foreach l [split [read_file $out] \n] {
        if {[regexp {^verdict (\S+) (PASS|FAIL)$} $l -> t v]} { incr terms; if {$v eq "FAIL"} { lappend fails $t } }
    }
    if {$terms != 7} { error "$terms verdict lines, not 7" }
    if {($code == 0) != ([llength $fails] == 0)} { error "exit code $code with failing terms '$fails'" }
    return $fails
}
test case_files_are_all_listed {
    set files [lsort [lmap f [glob -directory $CASES *.txt] {file rootname [file tail $f]}]]
    set files [lsearch -all -inline -not $files worked_conversion]
    assert_eq $files [lsort [dict keys $CASE_EXPECT]]
}
foreach {case want} $CASE_EXPECT {
    test loop_verdict_$case [list apply {{case want} {
        assert_eq [lsort [loop_verdict [file join $::CASES $case.txt]]] [lsort $want]
    }} $case $want]
}
# each pass/fail pair differs by one tick in one time of the file
foreach g {dnl_high dnl_low missing inl done} {
    test loop_gate_pair_${g}_is_one_tick_apart [list apply {{g} {
        set a [weights::read_file [file join $::CASES gate_${g}_pass.txt]]
        set b [weights::read_file [file join $::CASES gate_${g}_fail.txt]]
        set diffs {}
        foreach key [dict keys $a] {
            foreach x [dict get $a $key] y [dict get $b $key] { if {$x != $y} { lappend diffs [expr {$y - $x}] } }
        }
        assert {[llength $diffs] == 1 && abs([lindex $diffs 0]) == 1} "differences: $diffs"
    }} $g]
}

# ---- each term alone, just past its limit, on planted transition lists -----------
set Q0 1000000
set N 256
proc ideal_T {} { set l {}; for {set k 1} {$k < $::N} {incr k} { lappend l [expr {$k * $::Q0}] }; return $l }
proc terms_failing {T} {
    lassign [loop::judge_linearity [loop::linearity $T] $::LIM] v
    set bad {}
    foreach {k x} $v { if {!$x} { lappend bad $k } }
    if {![loop::monotonic $T {}]} { lappend bad monotonic }
    return $bad
}
# bin k (1-based code) wider by d ticks (later transitions move up)
proc widen {T k d} { lmap t $T i [lrange [concat 0 [ideal_T]] 1 end] {expr {$i > $k * $::Q0 ? $t + $d : $t}} }
# a bow of height h ticks over the codes (sign gives its sense)
proc bow {T h} {
    set out {}; set k 0
    foreach t $T { incr k; lappend out [expr {$t + ($h * $k * ($::N - $k)) / (($::N / 2) * ($::N / 2))}] }
    return $out
}
foreach {term make} {
    dnl_high {apply {{x} {widen [ideal_T] 250 $x}}}
    dnl_low  {apply {{x} {widen [ideal_T] 250 [expr {-$x}]}}}
    inl_high {apply {{x} {bow [ideal_T] $x}}}
    inl_low  {apply {{x} {bow [ideal_T] [expr {-$x}]}}}
} {
    test loop_term_${term}_alone_just_past_its_limit [list apply {{term make} {
        set ok [list apply {{make term x} { expr {$term ni [terms_failing [{*}$make $x]]} }} $make $term]
        set x [boundary $ok 0 [expr {3 * $::Q0}]]
        assert_eq [terms_failing [{*}$make $x]] {} "at the last passing step"
        assert_eq [terms_failing [{*}$make [expr {$x + 1}]]] $term "one step past"
    }} $term $make]
}
test loop_missing_code_found_and_not_found {
    # a code is missing only at zero width, where its DNL is -1: the term
    # never fails alone, and one tick of width brings the code back
    assert_eq [lsort [terms_failing [widen [ideal_T] 200 [expr {-$Q0}]]]] {dnl_low missing_codes}
    assert_eq [terms_failing [widen [ideal_T] 200 [expr {-$Q0 + 1}]]] {dnl_low}
}
test loop_monotonic_term {
    set T [ideal_T]
    assert {[loop::monotonic $T {}]}
    assert {![loop::monotonic [lreplace $T 99 99 [expr {[lindex $T 99] + 2 * $Q0}]] {}]} "a transition going down passed"
    assert {![loop::monotonic $T {{1 5 2 4}}]} "a probe seeing the code fall passed"
    assert {![loop::monotonic $T {} {{5 4 5}}]} "a code not constant on its bin passed"
}
# A planted code function that folds back (code 99 on a stretch after the
# transition to 100): the search and the bin probes must see it.
proc folded {q t} {
    if {$t >= 100 * $q + $q / 2 && $t < 101 * $q + $q / 2} { return 99 }
    return [expr {max(0, min(255, $t / $q))}]
}
test loop_finds_a_planted_fold {
    lassign [loop::transitions [list folded $Q0] [expr {-256 * $Q0}] [expr {512 * $Q0}] 255] T ev nm
    set bb [loop::bin_probes [list folded $Q0] $T]
    assert {![loop::monotonic $T $nm $bb]} "the fold was not found"
}

# ---- worst values: unequal inputs in both orders ---------------------------------------
test loop_extremes_both_orders {
    assert_eq [loop::extremes {-0.3 0.5}] {-0.3 0 0.5 1}
    assert_eq [loop::extremes {0.5 -0.3}] {-0.3 1 0.5 0}
    assert_eq [loop::extremes {2 -7 9 -7 9}] {-7 1 9 2}
}
test indep_extremes_both_orders {
    foreach {in want} {{-0.3 0.5} {min -0.3 0 max 0.5 1} {0.5 -0.3} {min -0.3 1 max 0.5 0}} {
        set out [exec $PYTHON $PY --extremes {*}$in]
        assert_eq [regexp -all -inline {\S+} $out] $want "for $in"
    }
}
# DNL and INL: a wide code early and a narrow one late, and the mirror
proc ext_codes {T} {
    lassign [loop::judge_linearity [loop::linearity $T] $::LIM] v e
    return [list [lindex [dict get $e dnl_min] 1] [lindex [dict get $e dnl_max] 1] [lindex [dict get $e inl_min] 1] [lindex [dict get $e inl_max] 1]]
}
test loop_dnl_inl_extremes_both_orders {
    set A [widen [widen [ideal_T] 40 [expr {$Q0 / 2}]] 200 [expr {-$Q0 / 2}]]
    set B [widen [widen [ideal_T] 40 [expr {-$Q0 / 2}]] 200 [expr {$Q0 / 2}]]
    lassign [ext_codes $A] dmin dmax
    assert {$dmin == 200 && $dmax == 40} "A: least DNL at $dmin, greatest at $dmax"
    lassign [ext_codes $B] dmin dmax
    assert {$dmin == 40 && $dmax == 200} "B: least DNL at $dmin, greatest at $dmax"
    # INL: a bump up early and down late, and the mirror
    set C [lmap t [ideal_T] k [lrange [stb::lseq 256] 1 255] {expr {$k == 60 ? $t + $Q0 / 3 : ($k == 190 ? $t - $Q0 / 3 : $t)}}]
    set D [lmap t [ideal_T] k [lrange [stb::lseq 256] 1 255] {expr {$k == 60 ? $t - $Q0 / 3 : ($k == 190 ? $t + $Q0 / 3 : $t)}}]
    lassign [ext_codes $C] - - imin imax
    assert {$imin == 190 && $imax == 60} "C: least INL at $imin, greatest at $imax"
    lassign [ext_codes $D] - - imin imax
    assert {$imin == 60 && $imax == 190} "D: least INL at $imin, greatest at $imax"
}
# The done edge's greatest value, early (ideal weights: at TIn = T0) and late
# (bus S 5 % short: near full scale), each against a maximum of the model's
# own TC sampled every T0/8 (a sampled maximum can only be lower, by at most
# the sampling step).
proc brute_done {W} {
    set FS [dict get $W full_scale]; set best {}
    set q [expr {$FS >> [dict get $W bits]}]
    for {set t 0} {$t <= $FS} {incr t [expr {$q / 8}]} {
        foreach u [list $t [expr {$t - 1}]] {
            if {$u < 0} { continue }
            set r [stb::convert $W $u 0]
            set e2 [expr {2 * [dict get $r TC] - $FS - $u}]
            if {$best eq {} || $e2 > $best} { set best $e2 }
        }
    }
    return $best
}
foreach {name opts where} {early {} low late {-gain_s -0.05} high} {
    test loop_done_edge_greatest_$name [list apply {{opts where} {
        set W [mkweights::make $opts]
        set R [loop::analyse $W $::LIM]
        set e2 [dict get $R done_e2]; set tin [dict get $R done_tin]
        set b [brute_done $W]
        set FS [dict get $W full_scale]
        set step [expr {($FS >> [dict get $W bits]) / 8}]
        assert {$b <= $e2 && $e2 - $b <= 2 * $step} "loop $e2, sampled $b"
        if {$where eq "low"} { assert {$tin < $FS / 8} "at $tin" } else { assert {$tin > 7 * $FS / 8} "at $tin" }
    }} $opts $where]
}

# ---- against the independent histogram check -------------------------------------------
# (read_figs, the reader of figure lines, is in tests/lib.tcl.)
# Compares the loop's figures (a) with the check's (b); returns the problems.
# DNL, INL and transitions (in LSB of the loop's Q) within 0.02 LSB, the
# missing codes the same, each extreme within 0.02 LSB, the done edge within
# 0.02 LSB of T/2^n.
proc compare_figs {a b} {
    set p {}
    set q [dict get $a q_ns]
    set n [dict get $a bits]
    if {[dict get $b bits] != $n} { lappend p "bits differ" }
    foreach key [dict keys $a] {
        if {[regexp {^(transition|dnl|inl),} $key -> kind]} {
            if {![dict exists $b $key]} { lappend p "no $key in the check"; continue }
            set x [dict get $a $key]; set y [dict get $b $key]
            set d [expr {$kind eq "transition" ? abs($x - $y) / $q : abs($x - $y)}]
            if {$d > 0.02} { lappend p "$key: loop $x, check $y" }
        }
    }
    foreach key [dict keys $b] { if {[regexp {^(transition|dnl|inl),} $key] && ![dict exists $a $key]} { lappend p "no $key in the loop" } }
    foreach key {dnl_min dnl_max inl_min inl_max} {
        if {abs([dict get $a $key] - [dict get $b $key]) > 0.02} { lappend p "$key: loop [dict get $a $key], check [dict get $b $key]" }
    }
    if {abs([dict get $a done_max] - [dict get $b done_max]) > 0.02 / (1 << $n)} { lappend p "done_max: loop [dict get $a done_max], check [dict get $b done_max]" }
    if {[dict get $a missing] ne [dict get $b missing]} { lappend p "missing codes: loop [dict get $a missing], check [dict get $b missing]" }
    return $p
}
set FIGS [dict create]
foreach case {cmp_ideal cmp_overhead cmp_growing cmp_gain cmp_half_lsb cmp_table55} {
    test indep_agrees_on_$case [list apply {{case} {
        set f [file join $::CASES $case.txt]
        set out [file join [tmpdir loop] out.txt]
        catch {exec tclsh [file join $::ROOT model loop.tcl] $f -out $out}
        set a [read_figs [read_file $out]]
        set b [read_figs [exec $::PYTHON $::PY $f]]
        dict set ::FIGS $case [list $a $b]
        set p [compare_figs $a $b]
        if {[llength $p]} { error "[llength $p] differences, first: [lrange $p 0 2]" }
    }} $case]
}
# The comparison catches a factor of 2, a sign swapped and min for max.
test indep_comparison_catches_planted_errors {
    lassign [dict get $FIGS cmp_half_lsb] a b
    set plants [list \
        [dict replace $a dnl,64 [expr {2 * [dict get $a dnl,64]}]] \
        [dict replace $a inl,65 [expr {-[dict get $a inl,65]}]] \
        [dict replace $a dnl_max [dict get $a dnl_min]] \
        [dict replace $a inl_min [dict get $a inl_max]] \
        [dict replace $a done_max [expr {2 * [dict get $a done_max]}]] \
        [dict replace $a transition,100 [expr {[dict get $a transition,100] + 0.05 * [dict get $a q_ns]}]] \
        [dict replace $a missing {64}] \
        [dict remove $a dnl,3] \
    ]
    foreach p $plants { assert {[llength [compare_figs $p $b]] > 0} "a planted error passed" }
    assert_eq [compare_figs $a $b] {}
}

# ---- make model: the ideal 8-bit transfer, its benchmark printed ----------------------
test make_model_prints_verdict_and_benchmark {
    lassign [run_in $ROOT [list make -s model]] rc out
    assert {$rc == 0} $out
    assert {[regexp -line {^benchmark: 8-bit transfer, [0-9]+ conversions, [0-9.]+ s$} $out]} "no benchmark line: $out"
    assert {[regexp -line {verdict: PASS$} $out]} $out
}
