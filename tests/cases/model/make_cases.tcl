# make_cases.tcl: writes the weights files of tests/cases/model (test inputs
# this project writes; committed, and rewritten only by this script):
#
#   tclsh tests/cases/model/make_cases.tcl
#
# cmp_*.txt     the five cases on which the loop is compared with the
#               independent histogram check (tests/indep/stb_hist.py):
#               ideal weights; a constant overhead on every interval; an
#               overhead growing with k, as a comparator's ramp delay does;
#               bus S intervals 1 % longer than bus R's; one interval (R5) off
#               by half an LSB.
# gate_*_pass.txt / gate_*_fail.txt
#               pairs one tick apart on each side of a limit of the loop's
#               verdict, found by bisection over one time in ticks:
#   dnl_high    interval R6 longer: the greatest DNL reaches +0.9 LSB
#   dnl_low     interval R6 shorter: the least DNL reaches -0.9 LSB
#   missing     interval R6 shorter still: a code first goes missing (the
#               least DNL is then past -0.9 in both files of the pair)
#   inl         a spread of weight errors (below) with interval R4 moved:
#               the INL reaches ±1.5 LSB while the DNL stays inside ±0.9
#               (at both ends at once; each end alone is planted on a list
#               of transitions in the test)
#   done        edge delay of bus S: the done edge reaches (T + TIn)/2 + 0.1T
# The tests (tests/test_model_loop.tcl) run the loop on each file and check
# which terms of the verdict fail; this script only writes the files.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
source [file join $root tests lib.tcl]   ;# boundary
source [file join $root model loop.tcl]
source [file join $root model mkweights.tcl]
set LIM [loop::spec_limits]
set TPN $::stb::TICKS_PER_NS

proc write {name W comment} {
    weights::write_file [file join $::here $name] $W "$comment\nwritten by: tclsh tests/cases/model/make_cases.tcl"
}
proc failing_terms {W} {
    set R [loop::analyse $W $::LIM]
    set bad {}
    foreach {k v} [dict get $R verdict] { if {!$v} { lappend bad $k } }
    return $bad
}
proc with_interval {W bus k delta} {
    set l [dict get $W i$bus]
    lset l $k [expr {[lindex $l $k] + $delta}]
    dict set W i$bus $l
    return $W
}

# ---- the five comparison cases --------------------------------------------------
write cmp_ideal.txt [mkweights::make {}] "ideal 8-bit weights, T = 1000 ns"
write cmp_overhead.txt [mkweights::make {-overhead 0.5}] "0.5 ns overhead on every capacitor of both buses"
write cmp_growing.txt [mkweights::make {-overhead_k {0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}}] \
    "overhead 0.2 ns + 0.1 ns per k on both buses (growing with k, as a comparator's ramp delay does)"
write cmp_gain.txt [mkweights::make {-gain_s 0.01}] "bus S intervals 1 % longer than bus R's"
write cmp_half_lsb.txt [mkweights::make {-weight {R 5 1.953125}}] "interval R5 longer by half an LSB (1.953125 ns)"

set IDEAL [mkweights::make {}]
set T0 [expr {[dict get $IDEAL full_scale] >> 8}]

# ---- DNL, each side: interval R6 ----------------------------------------------------
proc ok_term {term W} { expr {$term ni [failing_terms $W]} }
set e [boundary [list apply {{x} { ok_term dnl_high [with_interval $::IDEAL R 6 $x] }}] 0 $T0]
write gate_dnl_high_pass.txt [with_interval $IDEAL R 6 $e] "interval R6 longer by $e ticks: the greatest DNL just inside +0.9 LSB"
write gate_dnl_high_fail.txt [with_interval $IDEAL R 6 [expr {$e + 1}]] "interval R6 longer by [expr {$e + 1}] ticks: the greatest DNL just past +0.9 LSB"
set e [boundary [list apply {{x} { ok_term dnl_low [with_interval $::IDEAL R 6 [expr {-$x}]] }}] 0 $T0]
write gate_dnl_low_pass.txt [with_interval $IDEAL R 6 [expr {-$e}]] "interval R6 shorter by $e ticks: the least DNL just inside -0.9 LSB"
write gate_dnl_low_fail.txt [with_interval $IDEAL R 6 [expr {-$e - 1}]] "interval R6 shorter by [expr {$e + 1}] ticks: the least DNL just past -0.9 LSB"

# ---- a missing code: interval R6 shorter still ------------------------------------------
set e [boundary [list apply {{x} { ok_term missing_codes [with_interval $::IDEAL R 6 [expr {-$x}]] }}] 0 [expr {2 * $T0}]]
write gate_missing_pass.txt [with_interval $IDEAL R 6 [expr {-$e}]] "interval R6 shorter by $e ticks: no code missing yet (the narrowest code one tick wide)"
write gate_missing_fail.txt [with_interval $IDEAL R 6 [expr {-$e - 1}]] "interval R6 shorter by [expr {$e + 1}] ticks: a code goes missing"

# ---- INL: a spread of weight errors, interval R4 moved ----------------------------
# The spread was found by a fixed-seed random search for a large INL at a
# small DNL (errors in ns, both buses, k = 0..6).
set SPREAD {R 0 0.534 R 1 -1.384 R 2 0.211 R 3 1.407 R 4 -1.582 R 5 1.350 R 6 -0.844
            S 0 0.337 S 1 -1.538 S 2 1.301 S 3 0.407 S 4 -0.809 S 5 0.375 S 6 -0.494}
set BASE [mkweights::make [list -weight $SPREAD]]
proc ok_inl {x} {
    set bad [failing_terms [with_interval $::BASE R 4 [expr {-$x}]]]
    expr {"inl_high" ni $bad && "inl_low" ni $bad}
}
set e [boundary ok_inl [expr {-[stb::ns_to_ticks 1]}] 0]
write gate_inl_pass.txt [with_interval $BASE R 4 [expr {-$e}]] "weight errors in ns $SPREAD, then interval R4 changed by [expr {-$e}] ticks: the INL just inside ±1.5 LSB"
write gate_inl_fail.txt [with_interval $BASE R 4 [expr {-$e - 1}]] "the same, interval R4 changed by [expr {-$e - 1}] ticks: the INL just past ±1.5 LSB (both ends at once: this spread gives an INL of equal size at both ends)"

# ---- done edge: edge delay of bus S ------------------------------------------------------
proc with_ds {x} { set W $::IDEAL; dict set W dS $x; return $W }
set e [boundary [list apply {{x} { ok_term done_edge [with_ds $x] }}] 0 [dict get $IDEAL full_scale]]
write gate_done_pass.txt [with_ds $e] "edge delay of bus S $e ticks: the done edge just inside (T + TIn)/2 + 0.1T"
write gate_done_fail.txt [with_ds [expr {$e + 1}]] "edge delay of bus S [expr {$e + 1}] ticks: the done edge just past (T + TIn)/2 + 0.1T"

# ---- the dissertation's table 5.5 (tests/fixtures) ------------------------------------
# Intervals = the charging times, overheads = the comparator delays, the same
# on both buses (the table gives one comparator). The full scale T, used only
# for the done edge, is twice the interval of C7 with its overhead (eqs. 4.3
# and 4.4: T(n-1) = T/2). A second file keeps the charging times alone (the
# delays fully compensated).
proc table55 {} {
    set rows {}
    foreach l [split [read_file [file join $::root tests fixtures dissertation-table-5-5.txt]] \n] {
        if {[regexp {^C([0-9]) (\S+) (\S+) (\S+)$} $l -> k t d r]} { lappend rows $k [string map {, .} $t] [string map {, .} $d] }
    }
    if {[llength $rows] != 24} { error "table 5.5 fixture: [expr {[llength $rows] / 3}] rows" }
    return $rows
}
foreach {name with_delay} {cmp_table55.txt 1 cmp_table55_charging_only.txt 0} {
    set W [dict create bits 8 dS 0 dR 0]
    set il {}; set ol {}
    foreach {k t d} [table55] {
        lappend il [stb::ns_to_ticks ${t}e3]
        lappend ol [expr {$with_delay ? [stb::ns_to_ticks $d] : 0}]
    }
    dict set W iS $il; dict set W iR $il; dict set W oS $ol; dict set W oR $ol
    dict set W full_scale [expr {2 * ([lindex $il 7] + [lindex $ol 7])}]
    write $name $W [expr {$with_delay
        ? "dissertation, section 5.1.3, table 5.5: intervals = charging times, overheads = comparator delays, both buses; full scale twice C7 with its overhead"
        : "dissertation, section 5.1.3, table 5.5: intervals = charging times, no overhead (the delays fully compensated); full scale twice C7"}]
}

foreach f [lsort [glob -directory $here cmp_*.txt gate_*.txt]] {
    puts "[file tail $f]: fails [failing_terms [weights::read_file $f]]"
}
