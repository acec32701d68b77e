# costs.tcl: where CI's time goes, and the counts that hold it.
#
# When UXBAL_COSTLOG names a file, every ngspice run of flow/sim.tcl and
# every test case of tests/lib.tcl appends one line to it (one short write a
# line, so that runs in parallel do not mix their lines):
#   run  TAG CELL VIEW CORNER BENCH SECONDS ITERATIONS RC
#   test FILE NAME SECONDS
#   file FILE SECONDS
# TAG is UXBAL_COSTTAG (tests/lib.tcl sets it to FILE:TESTNAME for the
# duration of each test case), "-" outside a test. ITERATIONS is ngspice's own
# count of Newton iterations ("Total iterations", printed by the rusage block
# flow/sim.tcl appends to each deck): a count of the work a run did that does
# not depend on the machine or on what else it runs; "-" when the run printed
# none (it crashed or timed out).
# tests/run.tcl prints the table of the costliest items (costs::table) and
# holds each cell to its share of ngspice runs and iterations (spec/ci.tcl,
# costs::judge_shares); `make ci-time` writes doc/ci-time.md from the log of
# a two-core run.
namespace eval costs {}

proc costs::enabled {} { expr {[info exists ::env(UXBAL_COSTLOG)] && $::env(UXBAL_COSTLOG) ne ""} }
proc costs::tag {} {
    if {[info exists ::env(UXBAL_COSTTAG)] && $::env(UXBAL_COSTTAG) ne ""} { return [string map {" " _} $::env(UXBAL_COSTTAG)] }
    return -
}
# appends one line (a list of words) to the log, if there is one
proc costs::log {args} {
    if {![costs::enabled]} { return }
    set line [join [lmap w $args { expr {$w eq "" ? "-" : [string map {" " _} $w]} }] " "]
    set f [open $::env(UXBAL_COSTLOG) a]
    fconfigure $f -buffering full -encoding utf-8
    puts $f $line
    close $f
}
# ngspice's iteration count from a run's output ("Total iterations = N"), or -
proc costs::iterations {text} {
    if {[regexp -line {^Total iterations = ([0-9]+)\s*$} $text -> n]} { return $n }
    return -
}

# Reads a log. Returns a dict: runs (list of dicts tag cell view corner bench
# secs iter rc), tests (list of {file name secs}), files (list of {file
# secs}). An unparsed line is an error, never skipped.
proc costs::read {path} {
    if {![file exists $path]} { error "no cost log $path" }
    set f [open $path r]; fconfigure $f -encoding utf-8; set t [::read $f]; close $f
    set runs {}; set tests {}; set files {}
    set n 0
    foreach l [split $t \n] {
        incr n
        if {[string trim $l] eq ""} { continue }
        set w [regexp -all -inline {\S+} $l]
        switch -- [lindex $w 0] {
            run {
                if {[llength $w] != 9} { error "cost log line $n: a run line has [llength $w] words: $l" }
                lassign $w - tag cell view corner bench secs iter rc
                if {![string is double -strict $secs] || $secs < 0} { error "cost log line $n: bad seconds '$secs'" }
                if {$iter ne "-" && ![string is integer -strict $iter]} { error "cost log line $n: bad iteration count '$iter'" }
                if {![string is integer -strict $rc]} { error "cost log line $n: bad exit code '$rc'" }
                lappend runs [dict create tag $tag cell $cell view $view corner $corner bench $bench secs $secs iter $iter rc $rc]
            }
            test {
                if {[llength $w] != 4 || ![string is double -strict [lindex $w 3]]} { error "cost log line $n: unparsed test line: $l" }
                lappend tests [lrange $w 1 3]
            }
            file {
                if {[llength $w] != 3 || ![string is double -strict [lindex $w 2]]} { error "cost log line $n: unparsed file line: $l" }
                lappend files [lrange $w 1 2]
            }
            default { error "cost log line $n: unknown line: $l" }
        }
    }
    return [dict create runs $runs tests $tests files $files]
}

# The ngspice runs and iterations of each cell: a dict cell -> {runs N iter M
# failed F secs S}. A run that exited non-zero without a count (a crash, a
# time-out, a deck a test makes fail on purpose) counts as a run with no
# iterations; F counts the runs that exited 0 and printed no count (an
# output that could not be read, which judge_shares fails).
proc costs::per_cell {log} {
    set out {}
    foreach r [dict get $log runs] {
        set c [dict get $r cell]
        if {![dict exists $out $c]} { dict set out $c {runs 0 iter 0 failed 0 secs 0.0} }
        dict with out $c {
            incr runs
            set secs [expr {$secs + [dict get $r secs]}]
            if {[dict get $r iter] ne "-"} { incr iter [dict get $r iter] } elseif {[dict get $r rc] == 0} { incr failed }
        }
    }
    return $out
}

# Holds each cell's runs and iterations to its share (spec/ci.tcl:
# CI_SHARES, a dict cell -> {runs N iterations M}). Returns a list of
# {name ok why}: one item for each cell with a share, one for each cell that
# ran ngspice with no share (which fails: every cell's cost is counted), one
# for runs that printed no count (which fails: an uncounted run is not
# a zero).
proc costs::judge_shares {log shares} {
    set pc [costs::per_cell $log]
    set out {}
    dict for {cell s} $shares {
        foreach k {runs iterations} { if {![dict exists $s $k] || ![string is integer -strict [dict get $s $k]]} { error "share of $cell: no integer $k" } }
        set runs 0; set iter 0; set failed 0
        if {[dict exists $pc $cell]} { dict with pc $cell {} }
        set ok [expr {$runs <= [dict get $s runs] && $iter <= [dict get $s iterations] && $failed == 0}]
        set why "$runs ngspice runs (share [dict get $s runs]), $iter iterations (share [dict get $s iterations])"
        if {$failed} { append why ", $failed run(s) exited 0 and printed no iteration count" }
        lappend out [list ci_share_$cell $ok $why]
    }
    dict for {cell v} $pc {
        if {[dict exists $shares $cell]} { continue }
        lappend out [list ci_share_$cell 0 "[dict get $v runs] ngspice runs of a cell with no share in spec/ci.tcl"]
    }
    return $out
}

# A fixed-width table of rows (lists), with a header
proc costs::fmt {header rows} {
    set w {}
    foreach r [concat [list $header] $rows] {
        set i 0
        foreach c $r { if {[llength $w] <= $i} { lappend w 0 }; lset w $i [expr {max([lindex $w $i], [string length $c])}]; incr i }
    }
    set t ""
    foreach r [concat [list $header] $rows] {
        set line "  "
        set i 0
        foreach c $r { append line [format "%-*s  " [lindex $w $i] $c]; incr i }
        append t [string trimright $line]\n
    }
    return $t
}
proc costs::s {x} { format %.0f $x }

# The table of where the time goes, from a log: the test files; per cell
# its sign-off steps, its bench runs (each bench at each corner and view),
# its independent decks; each planted fault; the costliest test cases; the
# totals. TOP: how many rows of the long lists to print.
proc costs::table {log {top 25}} {
    set runs [dict get $log runs]
    # runs and seconds of ngspice by tag
    set bytag {}
    foreach r $runs {
        set tg [dict get $r tag]
        if {![dict exists $bytag $tg]} { dict set bytag $tg {0 0.0} }
        lassign [dict get $bytag $tg] n s
        dict set bytag $tg [list [incr n] [expr {$s + [dict get $r secs]}]]
    }
    set total_iter 0
    foreach r $runs { if {[dict get $r iter] ne "-"} { incr total_iter [dict get $r iter] } }
    set t "==== where the time goes: [llength $runs] ngspice runs, [costs::s [tcl::mathop::+ 0 {*}[lmap r $runs {dict get $r secs}]]] s of ngspice wall time, $total_iter iterations\n"
    # test files
    set rows {}
    foreach fl [lsort -real -decreasing -index 1 [dict get $log files]] {
        lassign $fl f secs
        set n 0
        dict for {tg v} $bytag { if {[string match "$f:*" $tg]} { incr n [lindex $v 0] } }
        lappend rows [list $f [costs::s $secs] $n]
    }
    append t "-- test files (wall s, ngspice runs)\n" [costs::fmt {file s runs} $rows]
    # per cell: the sign-off steps (test_design's make steps), the
    # independent decks, the benches
    set tests [dict get $log tests]
    foreach cell [lsort -unique [lmap r $runs {dict get $r cell}]] {
        set rows {}
        foreach tc $tests {
            lassign $tc f name secs
            if {[regexp "^${cell}_make_(gds|drc|lvs|pex|sim|check)\$" $name -> st] && $f eq "test_design.tcl"} {
                lassign [expr {[dict exists $bytag $f:$name] ? [dict get $bytag $f:$name] : {0 0}}] n
                lappend rows [list "make $st" [costs::s $secs] $n]
            }
        }
        set ind [lmap r $runs { expr {[dict get $r cell] eq $cell && [string match indep_* [dict get $r bench]] ? $r : [continue]} }]
        if {[llength $ind]} {
            lappend rows [list "independent decks" [costs::s [tcl::mathop::+ 0 {*}[lmap r $ind {dict get $r secs}]]] [llength $ind]]
        }
        append t "-- $cell: sign-off steps in test_design.tcl (wall s, ngspice runs)\n" [costs::fmt {step s runs} $rows]
        # each bench at each corner and view: the runs of the sign-off (tag
        # test_design.tcl:CELL_make_sim) and of the independent decks
        set rows {}
        foreach r $runs {
            if {[dict get $r cell] ne $cell} { continue }
            if {![string match test_design.tcl:* [dict get $r tag]] && [dict get $r tag] ne "-"} { continue }
            lappend rows [list [dict get $r bench] [dict get $r view] [dict get $r corner] [format %.1f [dict get $r secs]] [dict get $r iter]]
        }
        set rows [lsort -real -decreasing -index 3 $rows]
        append t "-- $cell: each bench run of the sign-off and the independent decks, costliest first (wall s of one run, ngspice iterations)\n" [costs::fmt {bench view corner s iterations} $rows]
    }
    # the planted faults
    set rows {}
    foreach tc $tests {
        lassign $tc f name secs
        if {$f ne "test_faults.tcl" || ![string match fault_* $name]} { continue }
        lassign [expr {[dict exists $bytag $f:$name] ? [dict get $bytag $f:$name] : {0 0}}] n
        lappend rows [list [string range $name 6 end] [costs::s $secs] $n]
    }
    append t "-- planted faults (wall s, ngspice runs)\n" [costs::fmt {fault s runs} [lsort -real -decreasing -index 1 $rows]]
    # the costliest test cases of any file
    set rows {}
    foreach tc [lrange [lsort -real -decreasing -index 2 $tests] 0 [expr {$top - 1}]] {
        lassign $tc f name secs
        lassign [expr {[dict exists $bytag $f:$name] ? [dict get $bytag $f:$name] : {0 0}}] n
        lappend rows [list $f $name [costs::s $secs] $n]
    }
    append t "-- the $top costliest test cases (wall s, ngspice runs)\n" [costs::fmt {file test s runs} $rows]
    # runs per cell
    set rows {}
    dict for {c v} [costs::per_cell $log] { lappend rows [list $c [dict get $v runs] [dict get $v iter] [costs::s [dict get $v secs]]] }
    append t "-- ngspice runs per cell (all tags)\n" [costs::fmt {cell runs iterations s} $rows]
    return $t
}
