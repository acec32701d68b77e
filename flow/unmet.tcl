# unmet.tcl ?-build DIR?
# Prints the one list of unmet figures: every row of the specification not yet
# met, with its best figure or 'not built', and every item of the request
# (spec/items.tcl) not yet built. It also prints the cell checks' verdicts,
# the faults known not to be caught (listed misses of tests/faults/list.tcl)
# and the fault table when the build folder has one. Exit 0 always: it reports,
# the gates are elsewhere; its last line is 'unmet: N'.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] judge.tcl]
load_spec
source -encoding utf-8 [file join $ROOT spec items.tcl]
source -encoding utf-8 [file join $ROOT spec budget.tcl]
set build [file join $ROOT build]
if {[set i [lsearch $argv -build]] >= 0} { set build [lindex $argv $i+1] }

# converter-level figures that meet a row (a dict row -> figure, in the
# row's terms: flow/judge.tcl, row_verdict); none exists until the converter
# is built. A row counts as met only through such a figure; a binding row
# met and not in ROWS_GATED prints MET NOW (tests/run.tcl fails on it), a
# gated row missed or worse than its best prints FAIL.
set ROW_FIGURES {}
set ROW_BEST {}
set rb [file join $ROOT spec best rows.tcl]
if {[file exists $rb]} { source -encoding utf-8 $rb }
set n 0
puts "== Unmet list"
puts "-- rows of the specification not yet met (status, limit: best figure)"
foreach r $SPEC_ROWS {
    lassign $r row limit status
    set fig [expr {[dict exists $ROW_FIGURES $row] ? [dict get $ROW_FIGURES $row] : ""}]
    set rbest [expr {[dict exists $ROW_BEST $row] ? [dict get $ROW_BEST $row] : ""}]
    lassign [row_verdict [dict get $SPEC_READING $row] $status $fig [expr {$row in $ROWS_GATED}] $rbest $RATCHET_TOL] state rtext
    switch -- $state {
        met { puts "  met row '$row' ($status, $limit): $rtext (not on the list)"; continue }
        met_now { puts "  MET NOW: row '$row' ($status, $limit): $rtext"; incr n; continue }
        fail - worse { puts "  FAIL row '$row' ($status, $limit): $rtext"; incr n; continue }
        unmet { set best $rtext }
        unbuilt { set best $rtext }
    }
    if {$row eq "Idle supply current"} {
        set f [file join $build comparator figures.tcl]
        if {[file exists $f] && ![catch {source $f}] && [info exists FIGURES(comparator)]} {
            foreach e [dict get $FIGURES(comparator) figures] {
                if {[dict get $e figure] eq "idle_current_inp_low" && [llength [dict get $e worst pex]]} {
                    lassign [dict get $e worst pex] c v
                    append best " (the comparator cell alone, extracted: [format %.3g $v] A at $c)"
                }
            }
        }
    }
    if {$row eq "Done edge"} { append best " (input pair at half width recorded in the fault table)" }
    if {[lsearch -exact [lmap {r d} $::BUDGET_SPLIT {set r}] $row] >= 0} { append best "; split between the blocks in doc/budget.md" }
    puts "  UNMET row '$row' ($status, $limit): $best"
    incr n
}
# The behavioural model's requirement is met only when the facts of section
# 4.1 (2a to 2e) all pass in this build: build/model/facts.txt, newer than
# every model source, with one PASS line for each. Returns "" or the reason.
proc model_facts_unmet {build} {
    set f [file join $build model facts.txt]
    if {![file exists $f]} { return "the facts of section 4.1 were not run in this job (make facts)" }
    foreach src [glob -directory [file join $::ROOT model] *.tcl] {
        if {[file mtime $src] > [file mtime $f]} { return "$f is older than model/[file tail $src] (make facts)" }
    }
    set t [read_file $f]
    foreach id {2a 2b 2c 2d 2e} {
        set l [regexp -all -inline -line "^fact $id (\\S+) .*$" $t]
        if {[llength $l] != 2} { return "no single line for fact $id in $f" }
        if {[lindex $l 1] ne "PASS"} { return [lindex $l 0] }
    }
    return ""
}
# The budget is met when make budget ran in this job, after the last change
# to its inputs, and closed. Returns "" or the reason.
proc budget_unmet {build} {
    set f [file join $build budget derived.tcl]
    if {![file exists $f]} { return "make budget was not run in this job" }
    foreach src [concat [glob -directory [file join $::ROOT spec] *.tcl] [glob -directory [file join $::ROOT spec cells] *.tcl] [list [file join $::ROOT model budget.tcl]]] {
        if {[file mtime $src] > [file mtime $f]} { return "$f is older than [file tail $src] (make budget)" }
    }
    if {[catch {source $f}] || ![info exists BUDGET_CLOSES]} { return "$f does not parse" }
    if {!$BUDGET_CLOSES} { return "the budget does not close (doc/budget.md, its verdict)" }
    return ""
}
puts "-- items of the request not yet built"
foreach {group item evidence note} $ITEMS {
    set missing {}
    foreach e $evidence { if {![file exists [file join $ROOT $e]]} { lappend missing $e } }
    if {[llength $missing]} {
        puts "  UNMET $group: $item: not built[expr {$note ne {} ? " ($note)" : {}}]"
        incr n
    } elseif {$group eq "model" && [set why [model_facts_unmet $build]] ne ""} {
        puts "  UNMET $group: $item: $why"
        incr n
    } elseif {$group eq "budget" && [set why [budget_unmet $build]] ne ""} {
        puts "  UNMET $group: $item: $why"
        incr n
    }
}
# cell verdicts of this build: a cell is signed off only when its check
# passes every limit; each listed limit it does not meet is printed with its
# figure (from the check's figures file)
set signed {}
foreach rpt [lsort [glob -nocomplain -directory $build */check.rpt]] {
    set cell [file tail [file dirname $rpt]]
    set rtext [read_file $rpt]
    set last [lindex [split [string trim $rtext] \n] end]
    # a listed limit met now (the check failed on it): printed as such, and
    # tests/run.tcl counts each MET NOW line as a failure
    foreach l [regexp -all -inline -line {^MET NOW: .*$} $rtext] { puts "  $l" }
    if {$last eq "CHECK $cell PASS"} { lappend signed $cell; continue }
    puts "  UNMET cell check: $last ($rpt)"
    incr n
    set ff [file join [file dirname $rpt] figures.tcl]
    if {[file exists $ff] && ![catch {source $ff}] && [info exists FIGURES($cell)]} {
        foreach e [dict get $FIGURES($cell) figures] {
            if {[dict get $e verdict] ni {FAIL MISSING {NOT MEASURED}}} { continue }
            set u [dict get $e unit]
            set w [expr {[dict exists $e worst pex] ? [dict get $e worst pex] : {}}]
            if {[llength $w]} {
                set fig "[eng [lindex $w 1] $u] at [lindex $w 0] (extracted)"
                # the ratchet's best recorded value there (spec/best/CELL.tcl)
                if {![catch {load_best $cell} bst] && [dict exists $bst [list [dict get $e figure] pex [lindex $w 0]]]} {
                    append fig "; best recorded there [eng [dict get $bst [list [dict get $e figure] pex [lindex $w 0]]] $u]"
                }
            } elseif {[dict get $e verdict] eq "NOT MEASURED"} {
                set fig "no figure: its bench is not built"
            } else {
                set fig "no figure: a run failed or printed none (the check's report says which)"
            }
            set lim [expr {[dict get $e kind] eq "report" ? "reported" : [entry_limit_text $e]}]
            puts "    UNMET cell limit $cell [dict get $e figure] ($lim, row [dict get $e row]): [dict get $e verdict]: $fig"
            incr n
        }
    }
}
puts "-- signed-off blocks: [expr {[llength $signed] ? [join $signed {, }] : {none}}]"
# faults that the gates are known not to catch (listed misses of the fixed
# fault list), whether or not this job ran the faults
source [file join $ROOT tests faults list.tcl]
foreach {patch cell gate shows expect benches corners} $FAULTS {
    if {$expect eq "miss"} {
        puts "  UNMET fault $patch: the $gate gate does not catch it (a listed miss of tests/faults/list.tcl)"
        incr n
    }
}
set ft [file join $build faults table.txt]
if {[file exists $ft]} {
    puts "-- fault table (from the test run)"
    foreach l [split [string trim [read_file $ft]] \n] {
        puts "  $l"
        # a fault that must be caught and was not (the test run fails too)
        if {[string match "*| MISS" $l]} { incr n }
    }
} else {
    puts "-- fault table: not run in this job (tclsh tests/run.tcl runs it)"
}
puts "unmet: $n"
