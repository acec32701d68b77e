# test_spec.tcl: the specification file against the team's request.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

set REQUEST [file join $ROOT tests fixtures references readout-request.md]
set COPY [file join $ROOT spec request-table.md]
proc copy_lines {} { lrange [split [string trim [read_file $::COPY]] \n] 1 end }

# The request must be there: a missing request is a failure, not a skip.
test spec_copy_matches_request {
    set d [spec_differences [read_file $REQUEST] [copy_lines] $SPEC_READING]
    if {[llength $d]} { error [join $d "; "] }
}
test spec_copy_is_what_spec_copy_makes {
    set out [file join [tmpdir spec] t.md]
    exec tclsh [file join $ROOT flow spec_copy.tcl] $REQUEST $out
    assert_eq [read_file $out] [read_file $COPY]
}
test spec_rows_loaded_are_the_request_rows {
    assert_eq [llength $SPEC_ROWS] 9
    assert_eq [lmap r $SPEC_ROWS {lindex $r 2}] {binding binding binding binding binding binding stretch stretch stretch}
}
# planted differences must each be found
proc planted {name from to} {
    test "spec_planted_$name" [list apply {{from to} {
        set lines [copy_lines]
        set t [join $lines \n]
        if {[string first $from $t] < 0} { error "nothing to plant: '$from'" }
        set t [string map [list $from $to] $t]
        set d [spec_differences [read_file $::REQUEST] [split $t \n] $::SPEC_READING]
        assert {[llength $d] > 0} "planted '$from' -> '$to' was not found"
    }} $from $to]
}
planted eased_energy   "≤ 50 pJ" "≤ 60 pJ"
planted eased_dnl      "within ±0.9 LSB" "within ±0.95 LSB"
planted eased_idle     "≤ 1 µA" "≤ 1.5 µA"
planted status_flip    "| Done edge | by (T + TIn)/2 + 0.1T | binding |" "| Done edge | by (T + TIn)/2 + 0.1T | stretch |"
planted row_dropped    "| Core area | ≤ 0.08 mm² | stretch |\n" ""
planted margin_eased   "+ 0.1T" "+ 0.2T"
planted mc_eased       "≥ 36 of 40" "≥ 30 of 40"
test spec_planted_reading_changed {
    set r $SPEC_READING
    dict set r "Idle supply current" number 2
    set d [spec_differences [read_file $REQUEST] [copy_lines] $r]
    assert {[llength $d] > 0}
}
test spec_planted_reading_sense_swapped {
    set r $SPEC_READING
    dict set r "Energy per full-scale conversion at tt" kind ge
    set d [spec_differences [read_file $REQUEST] [copy_lines] $r]
    assert {[llength $d] > 0}
}
test spec_missing_request_fails {
    assert {[catch {spec_differences [read_file /nonexistent/readout-request.md] [copy_lines] $SPEC_READING}]}
}
test spec_garbled_table_fails {
    assert {[catch {spec_table_rows [list "| Row | Limit |" "|---|---|" "| DNL | x |"]}]}
}
# derived cell limits (every cell's file): each names a row of the
# specification and a reason, and none is looser than its row where the two
# are in the same unit (the budget's keys are held by tests/test_budget.tcl)
test cell_limits_not_looser_than_rows {
    assert {[llength $CELL_FIGURES] > 0}
    foreach f $CELL_FIGURES {
        dict with f {}
        assert {$row in [lmap r $SPEC_ROWS {lindex $r 0}]} "$cell $figure names no row of the specification"
        assert {[string length $why] > 20} "$cell $figure gives no reason"
        if {$kind eq "report"} { continue }
        set rd [dict get $SPEC_READING $row]
        set rowlim [expr {[dict get $rd number] * [dict get $rd scale]}]
        if {$unit eq [dict get $rd unit]} {
            assert {$kind in {le lt} && $limit <= $rowlim} "$cell $figure ($kind $limit $unit) is looser than its row ($rowlim)"
        }
        if {$figure eq "ramp_delay_k0"} { assert {$kind eq "lt" && $limit <= $T0} }
    }
}
# the cell limits files: one a cell, each read by spec/spec.tcl
test cell_limit_files_one_a_cell {
    set files [lsort [glob -directory [file join $ROOT spec cells] *.tcl]]
    assert {[llength $files] >= 6}
    foreach f $files {
        set cell [file rootname [file tail $f]]
        assert {[llength [cell_figures $cell]] > 0} "spec/cells/[file tail $f] gives no limit of cell $cell"
        foreach l [cell_figures $cell] { assert_eq [dict get $l cell] $cell }
    }
}
test cell_limit_garbled_fails {
    assert {[catch {cell_limit comparator x ramp lt 1 s DNL "a reason long enough here" -status maybe}]} "unknown status accepted"
    assert {[catch {cell_limit comparator x ramp within 1 s DNL "a reason long enough here"}]} "unknown kind accepted"
    assert {[catch {cell_limit comparator ramp_delay_k0 ramp lt 1 s DNL "a reason long enough here"}]} "a figure given twice accepted"
    assert {[catch {cell_limit comparator y ramp lt 1 s DNL "a reason long enough here" -nosuch 1}]} "unknown option accepted"
}
test corners_and_supply_are_the_specification_s {
    assert_eq [llength $CORNERS_ALL] 9
    assert_eq [dict get $SPEC_GLOBAL vdd] 1.8
    assert_eq [dict get $SPEC_GLOBAL vdd_fs_row] {1.62 1.98}
    assert {abs($T0 - 1e-6/256) < 1e-18}
    foreach c $CORNERS_CI { assert {$c in $CORNERS_ALL} }
    assert {"tt_27" in $CORNERS_CI}
}
# a wrong kit name fails the runner instead of silently simulating nothing
test sim_with_unknown_kit_fails {
    set env(PDK) nokit
    set rc [catch {exec tclsh [file join $ROOT flow sim.tcl] comparator sch tt_27 -out [tmpdir nokit] 2>@1} out]
    unset env(PDK)
    assert {$rc != 0} "sim.tcl ran with PDK=nokit: $out"
}
