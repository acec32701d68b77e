# judge.tcl: reading bench output and judging figures against limits.
# Used by check.tcl and by the tests (which feed it planted results).

# Lines of ngspice output that mean a run did not finish as a clean run.
set NGSPICE_FAIL_PATTERNS {
    {*error*} {*abort*} {*timestep too small*} {*singular matrix*}
    {*convergence*} {*interrupted*} {*could not find*} {*unknown subckt*}
    {*fatal*}
}

# Reads one run folder (out.txt and rc). Returns a dict: ok (0/1), why, values
# (a dict figure -> value). Every RESULT line must parse; nothing is guessed.
proc read_run {dir} {
    set r [dict create ok 1 why {} values {}]
    if {![file isdirectory $dir]} { return [dict create ok 0 why "missing run folder $dir" values {}] }
    set rcf [file join $dir rc]; set outf [file join $dir out.txt]
    if {![file exists $rcf]} { return [dict create ok 0 why "no exit code (run never finished): $rcf" values {}] }
    set rc [string trim [read_file $rcf]]
    if {![string is integer -strict $rc]} { return [dict create ok 0 why "unreadable exit code '$rc'" values {}] }
    if {$rc != 0} { return [dict create ok 0 why "ngspice exit code $rc[expr {$rc == 124 ? { (time-out)} : {}}]" values {}] }
    if {![file exists $outf]} { return [dict create ok 0 why "missing output $outf" values {}] }
    set values {}
    foreach line [split [read_file $outf] \n] {
        set l [string tolower $line]
        foreach p $::NGSPICE_FAIL_PATTERNS {
            if {[string match $p $l]} { return [dict create ok 0 why "ngspice printed: [string trim $line]" values {}] }
        }
        if {[string match RESULT* $line]} {
            if {![regexp {^RESULT ([A-Za-z0-9_]+) (\S+)\s*$} $line -> name val] || ![string is double -strict $val]} {
                return [dict create ok 0 why "unparsed line: $line" values {}]
            }
            if {[dict exists $values $name]} { return [dict create ok 0 why "figure $name given twice" values {}] }
            dict set values $name [expr {double($val)}]
        }
    }
    dict set r values $values
    return $r
}

# The worst of a list of {corner value} pairs for a limit kind:
# the greatest for an upper limit (lt, le, report), the least for a lower one
# (gt, ge), the greatest magnitude for abs_le. Returns {corner value}.
proc worst_of {kind pairs} {
    if {![llength $pairs]} { error "no values to take the worst of" }
    set best [lindex $pairs 0]
    foreach p [lrange $pairs 1 end] {
        set v [lindex $p 1]; set b [lindex $best 1]
        switch -- $kind {
            lt - le - report { if {$v > $b} { set best $p } }
            gt - ge          { if {$v < $b} { set best $p } }
            abs_le           { if {abs($v) > abs($b)} { set best $p } }
            default { error "unknown limit kind $kind" }
        }
    }
    return $best
}

# Does value meet limit under kind? report: always 1 (not judged).
proc meets {kind value limit} {
    switch -- $kind {
        lt { return [expr {$value < $limit}] }
        le { return [expr {$value <= $limit}] }
        gt { return [expr {$value > $limit}] }
        ge { return [expr {$value >= $limit}] }
        abs_le { return [expr {abs($value) <= $limit}] }
        report { return 1 }
        default { error "unknown limit kind $kind" }
    }
}

# Judges every figure of a cell over views and corners. Returns a dict:
# pass, problems (list), figures (list of dicts with per-view worst and
# per-corner values and a verdict).
proc judge_cell {cell figs views judged corners simdir} {
    set problems {}
    set benches [lsort -unique [lmap f $figs {dict get $f bench}]]
    # read every run
    foreach view $views {
        foreach corner $corners {
            foreach bench $benches {
                set r [read_run [file join $simdir $view $corner $bench]]
                if {![dict get $r ok]} { lappend problems "$view $corner $bench: [dict get $r why]" }
                set RUN($view,$corner,$bench) $r
            }
        }
    }
    set out {}; set pass [expr {[llength $problems] == 0}]
    foreach f $figs {
        dict with f {}
        set entry [dict create figure $figure kind $kind limit $limit unit $unit row $row bench $bench]
        foreach view $views {
            set pairs {}
            foreach corner $corners {
                set r $RUN($view,$corner,$bench)
                if {![dict get $r ok]} { continue }
                if {![dict exists [dict get $r values] $figure]} {
                    lappend problems "$view $corner $bench: figure $figure not printed"; set pass 0; continue
                }
                set v [dict get [dict get $r values] $figure]
                lappend pairs [list $corner $v]
                dict set entry values $view $corner $v
            }
            if {[llength $pairs] == [llength $corners]} {
                dict set entry worst $view [worst_of $kind $pairs]
            } else {
                dict set entry worst $view {}
            }
        }
        # a verdict for each view; only the judged view's gates
        foreach view $views {
            set w [dict get $entry worst $view]
            if {$kind eq "report"} {
                set v [expr {[llength $w] ? "reported" : "MISSING"}]
            } elseif {![llength $w]} {
                set v "MISSING"
            } else {
                set v PASS
                # every corner is judged: the worst is only what is printed
                foreach corner $corners {
                    if {![meets $kind [dict get $entry values $view $corner] $limit]} { set v FAIL }
                }
            }
            dict set entry view_verdict $view $v
        }
        set verdict [dict get $entry view_verdict $judged]
        if {$verdict in {FAIL MISSING}} { set pass 0 }
        dict set entry verdict $verdict
        lappend out $entry
    }
    return [dict create pass $pass problems $problems figures $out]
}

proc eng {v unit} {
    if {$v eq ""} { return "-" }
    set a [expr {abs($v)}]
    foreach {s p} {1e-15 f 1e-12 p 1e-9 n 1e-6 µ 1e-3 m 1 {}} {
        if {$a < $s * 999.9995 || $p eq ""} { return [format "%.3f %s%s" [expr {$v / $s}] $p $unit] }
    }
}
proc limit_text {kind limit unit} {
    switch -- $kind {
        lt { return "< [eng $limit $unit]" }
        le { return "<= [eng $limit $unit]" }
        gt { return "> [eng $limit $unit]" }
        ge { return ">= [eng $limit $unit]" }
        abs_le { return "|x| <= [eng $limit $unit]" }
        report { return "reported" }
    }
}

proc format_judgement {cell res judged corners} {
    set t "== $cell: figures against the specification, worst over corners [join $corners {, }]\n"
    append t "   judged view: $judged[expr {$judged eq {pex} ? { (extracted layout)} : { (schematic)}}]; schematic (sch) figures beside\n"
    append t [format "%-24s %-24s %-14s %-9s %-14s %-9s %-12s %s\n" figure limit "$judged worst" corner "sch worst" corner "sch verdict" verdict]
    foreach e [dict get $res figures] {
        set u [dict get $e unit]
        set wj [dict get $e worst $judged]; set ws {}
        if {[dict exists $e worst sch]} { set ws [dict get $e worst sch] }
        set sv "-"
        if {[dict exists $e view_verdict sch]} { set sv "sch [dict get $e view_verdict sch]" }
        append t [format "%-24s %-24s %-14s %-9s %-14s %-9s %-12s %s\n" [dict get $e figure] \
            [limit_text [dict get $e kind] [dict get $e limit] $u] \
            [expr {[llength $wj] ? [eng [lindex $wj 1] $u] : "-"}] [lindex $wj 0] \
            [expr {[llength $ws] ? [eng [lindex $ws 1] $u] : "-"}] [lindex $ws 0] \
            $sv [dict get $e verdict]]
    }
    append t "-- per corner ($judged / sch)\n"
    foreach e [dict get $res figures] {
        set u [dict get $e unit]
        set line [format "%-24s" [dict get $e figure]]
        foreach c $corners {
            set a "-"; set b "-"
            if {[dict exists $e values $judged $c]} { set a [eng [dict get $e values $judged $c] $u] }
            if {[dict exists $e values sch $c]} { set b [eng [dict get $e values sch $c] $u] }
            append line " $c: $a / $b;"
        }
        append t "$line\n"
    }
    foreach p [dict get $res problems] { append t "PROBLEM $p\n" }
    append t "CHECK $cell [expr {[dict get $res pass] ? {PASS} : {FAIL}}]\n"
    return $t
}
