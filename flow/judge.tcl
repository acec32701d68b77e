# judge.tcl: reading bench output and judging figures against limits.
# Used by check.tcl and by the tests (which feed it planted results).

# Lines of ngspice output that mean a run did not finish as a clean run.
set NGSPICE_FAIL_PATTERNS {
    {*error*} {*abort*} {*timestep too small*} {*singular matrix*}
    {*convergence*} {*interrupted*} {*could not find*} {*unknown subckt*}
    {*fatal*} {*source stepping failed*}
}
# ('source stepping failed': ngspice found no operating point by Newton,
# gmin stepping or source stepping; it goes on with the last iterate or a
# transient operating point, which have given figures off by orders of
# magnitude without another message: a leakage reading of -181 nA at tt
# -30 °C with the reference's inner nodes floating)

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
        # a figure's own line (whose name may hold 'error') is read below, not
        # taken for an ngspice message
        if {![string match RESULT* $line]} {
        foreach p $::NGSPICE_FAIL_PATTERNS {
            if {[string match $p $l]} { return [dict create ok 0 why "ngspice printed: [string trim $line]" values {}] }
        }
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

# The corners of a list at which a figure is judged: those matching one of
# its -corners globs (all when it has none).
proc figure_corners {f corners} {
    set g [expr {[dict exists $f at_corners] ? [dict get $f at_corners] : {}}]
    if {![llength $g]} { return $corners }
    set out {}
    foreach c $corners { foreach p $g { if {[string match $p $c]} { lappend out $c; break } } }
    return $out
}
# A derived figure's value at one corner from the values of a run set:
# {residual PREFIX KMIN KMAX REF}: the greatest |PREFIXk(corner) -
# PREFIXk(REF)| over k; {relsigma PREFIX KMIN KMAX}: the sample standard
# deviation of PREFIXk over k, relative to their mean (a mismatch run's
# samples); {relspread PREFIX SUFFIXES REF REFSUFFIX}: the greatest
# |PREFIXs(corner) / PREFIX<REFSUFFIX>(REF) - 1| over the suffixes s. vals: a dict corner -> dict figure -> value. Error when a value
# is missing.
proc derived_value {spec vals corner} {
    lassign $spec how prefix kmin kmax ref
    switch -- $how {
        residual {
            if {![dict exists $vals $ref]} { error "no run at $ref, the corner the residual is taken from" }
            set worst {}
            for {set k $kmin} {$k <= $kmax} {incr k} {
                foreach c [list $corner $ref] {
                    if {![dict exists $vals $c $prefix$k]} { error "figure $prefix$k missing at $c" }
                }
                set d [expr {abs([dict get $vals $corner $prefix$k] - [dict get $vals $ref $prefix$k])}]
                if {$worst eq {} || $d > $worst} { set worst $d }
            }
            return $worst
        }
        relspread {
            # {relspread PREFIX SUFFIXES REFCORNER REFSUFFIX}: the greatest
            # |PREFIXs(corner) / PREFIX<REFSUFFIX>(REFCORNER) - 1| over s
            lassign $spec how prefix sufs ref rsuf
            if {![llength $sufs]} { error "relspread of $prefix: no suffixes" }
            if {![dict exists $vals $ref]} { error "no run at $ref, the corner the spread is taken from" }
            if {![dict exists $vals $ref $prefix$rsuf]} { error "figure $prefix$rsuf missing at $ref" }
            set r [dict get $vals $ref $prefix$rsuf]
            if {$r == 0} { error "relspread of $prefix: the reference value is zero" }
            set worst {}
            foreach s $sufs {
                if {![dict exists $vals $corner $prefix$s]} { error "figure $prefix$s missing at $corner" }
                set d [expr {abs([dict get $vals $corner $prefix$s] / double($r) - 1)}]
                if {$worst eq {} || $d > $worst} { set worst $d }
            }
            return $worst
        }
        relsigma {
            # the sample standard deviation (n - 1) of PREFIXk over k, over
            # the magnitude of their mean: the samples of a mismatch run
            set xs {}
            for {set k $kmin} {$k <= $kmax} {incr k} {
                if {![dict exists $vals $corner $prefix$k]} { error "figure $prefix$k missing at $corner" }
                lappend xs [dict get $vals $corner $prefix$k]
            }
            set n [llength $xs]
            if {$n < 2} { error "relsigma of $prefix: fewer than two samples" }
            set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
            if {$m == 0} { error "relsigma of $prefix: mean is zero" }
            set ss 0.0
            foreach x $xs { set ss [expr {$ss + ($x - $m) ** 2}] }
            return [expr {sqrt($ss / ($n - 1)) / abs($m)}]
        }
        default { error "unknown derivation '$how'" }
    }
}

# The ratchet on a listed figure (status unmet) that fails its limit: each
# judged corner's value in the judged view against its best recorded value
# (spec/best/CELL.tcl, written by make best), worse by more than tol times
# the best's magnitude fails: greater for an upper limit (lt, le), less for a
# lower one (gt, ge). BEST: a dict {figure view corner} -> value. Returns
# {worse nobest}: the corners found worse (each {corner value best}) and the
# judged corners with no recorded best.
proc ratchet_of {kind values best figure view corners tol} {
    if {$kind ni {lt le gt ge}} { error "ratchet: no sense of 'worse' for kind $kind" }
    set worse {}; set nobest {}
    foreach c $corners {
        if {![dict exists $best [list $figure $view $c]]} { lappend nobest $c; continue }
        if {![dict exists $values $view $c]} { continue }
        set v [dict get $values $view $c]; set b [dict get $best [list $figure $view $c]]
        switch -- $kind {
            lt - le { set bad [expr {$v - $b > $tol * abs($b)}] }
            gt - ge { set bad [expr {$b - $v > $tol * abs($b)}] }
            default { error "ratchet: no sense of 'worse' for kind $kind" }
        }
        if {$bad} { lappend worse [list $c $v $b] }
    }
    return [list $worse $nobest]
}

# The best recorded values of a cell's listed figures: spec/best/CELL.tcl,
# lines `best CELL FIGURE VIEW CORNER VALUE` (written by make best, flow/best.tcl)
# and # comments. Returns a dict {figure view corner} -> value; an empty dict
# when the file does not exist (every listed figure then fails the check for
# want of a best). A line that does not parse, a value given twice or a line
# of another cell is an error.
proc best_file {cell} { file join $::ROOT spec best $cell.tcl }
proc load_best {cell {path {}}} {
    if {$path eq ""} { set path [best_file $cell] }
    if {![file exists $path]} { return {} }
    set d {}
    set n 0
    foreach l [split [read_file $path] \n] {
        incr n
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} { continue }
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] != 6 || [lindex $w 0] ne "best" || ![string is double -strict [lindex $w 5]]} { error "$path line $n does not parse: $l" }
        lassign $w - c fig view corner v
        if {$c ne $cell} { error "$path line $n is for cell $c, not $cell" }
        if {[dict exists $d [list $fig $view $corner]]} { error "$path line $n: $fig $view $corner given twice" }
        dict set d [list $fig $view $corner] [expr {double($v)}]
    }
    return $d
}

# Judges every figure of a cell over views and corners. Returns a dict:
# pass (every gate figure met and every run read), signed_off (pass, and no
# figure of status unmet failing, none unmeasured), problems (list), unmet
# (figures of status unmet that fail, and unmeasured ones), met_now (listed
# figures that meet their limit now: each fails the check until its status
# is made gate), worse (listed figures worse than their best recorded
# value), figures (list of dicts with per-view worst and per-corner values
# and a verdict).
# BEST: the recorded best values of the cell's listed figures (a dict
# {figure view corner} -> value, spec/best/CELL.tcl, as check.tcl reads
# it), for the ratchet: a listed figure that meets its limit (MET NOW) or
# is worse than its best fails the check, and so does one with no recorded
# best at any corner it is judged at (make best records it). check.tcl
# always gives it; "-" leaves the ratchet out, for the judge's tests of its
# other terms (tests/test_judge*.tcl test the ratchet with it given).
proc judge_cell {cell figs views judged corners simdir {best -}} {
    set problems {}
    set benches {}
    foreach f $figs {
        set st [expr {[dict exists $f status] ? [dict get $f status] : "gate"}]
        if {$st ne "unmeasured" && [dict get $f bench] ni $benches} { lappend benches [dict get $f bench] }
    }
    # read every run: each bench at the corners it runs at for this corner
    # list (spec/spec.tcl, bench_corner_list: a bench swept over the
    # temperature grid at every point of the grid at each process)
    foreach view $views {
        foreach bench $benches {
            foreach corner [bench_corner_list $cell $bench $corners] {
                set r [read_run [file join $simdir $view $corner $bench]]
                if {![dict get $r ok]} { lappend problems "$view $corner $bench: [dict get $r why]" }
                set RUN($view,$corner,$bench) $r
            }
        }
    }
    set out {}; set pass [expr {[llength $problems] == 0}]; set unmet {}; set met_now {}; set worse {}
    foreach f $figs {
        set status gate; set derive {}; set positive 0; set leakage 0; set at_corners {}; set ratchet_tol $::RATCHET_TOL
        dict with f {}
        set entry [dict create figure $figure kind $kind limit $limit unit $unit row $row bench $bench status $status at_corners $at_corners swept [bench_swept $cell $bench]]
        if {$status eq "unmeasured"} {
            dict set entry verdict "NOT MEASURED"
            foreach view $views { dict set entry worst $view {}; dict set entry view_verdict $view "NOT MEASURED" }
            lappend unmet $figure
            lappend out $entry
            continue
        }
        # the corners its bench runs at (all, unless the spec restricts it;
        # the grid's, for a swept bench)
        set bc [bench_corner_list $cell $bench $corners]
        set jc [figure_corners $f $bc]
        dict set entry judged_corners $jc
        foreach view $views {
            set pairs {}; set jpairs {}
            set vals {}
            foreach corner $bc {
                set r $RUN($view,$corner,$bench)
                if {[dict get $r ok]} { dict set vals $corner [dict get $r values] }
            }
            foreach corner $bc {
                if {![dict exists $vals $corner]} { continue }
                if {$derive ne {}} {
                    if {[catch {derived_value $derive $vals $corner} v]} {
                        lappend problems "$view $corner $bench: figure $figure: $v"; set pass 0; continue
                    }
                } else {
                    if {![dict exists $vals $corner $figure]} {
                        lappend problems "$view $corner $bench: figure $figure not printed"; set pass 0; continue
                    }
                    set v [dict get $vals $corner $figure]
                }
                lappend pairs [list $corner $v]
                if {$corner in $jc} { lappend jpairs [list $corner $v] }
                dict set entry values $view $corner $v
            }
            # the worst is taken over the corners the figure is judged at
            if {[llength $pairs] == [llength $bc] && [llength $jc]} {
                dict set entry worst $view [worst_of $kind $jpairs]
            } else {
                dict set entry worst $view {}
            }
        }
        if {![llength $jc]} { lappend problems "figure $figure: none of the corners [join $corners {, }] is one it is judged at ([dict get $f at_corners])"; set pass 0 }
        # a verdict for each view; only the judged view's gates
        dict set entry positive $positive
        dict set entry leakage $leakage
        foreach view $views {
            set w [dict get $entry worst $view]
            # a leakage figure (spec/spec.tcl, LEAKAGE): at every corner its
            # bench ran at, the reading positive and gmin's share of it
            # (from the second reading at step x gmin) within the share
            set leakbad {}
            if {$leakage} {
                set st [dict get $::LEAKAGE step]; set smax [dict get $::LEAKAGE share]
                foreach corner $bc {
                    if {![dict exists $entry values $view $corner]} { continue }
                    set v [dict get $entry values $view $corner]
                    set r $RUN($view,$corner,$bench)
                    if {![dict exists $r values ${figure}_at_step_gmin]} {
                        lappend leakbad "$corner: no reading at $st x gmin (${figure}_at_step_gmin)"; continue
                    }
                    if {$v <= 0} { lappend leakbad "$corner: a leakage current of [eng $v A], not positive"; continue }
                    set share [expr {([dict get $r values ${figure}_at_step_gmin] - $v) / ($st - 1.0) / $v}]
                    dict set entry gmin_share $view $corner $share
                    if {abs($share) > $smax} { lappend leakbad "$corner: gmin carries [format %.3g [expr {100.0 * $share}]] % of the reading, more than [format %g [expr {100.0 * $smax}]] %: not the devices' leakage" }
                }
            }
            dict set entry leakage_bad $view $leakbad
            # a delay that must be positive: every corner its bench ran at,
            # judged or not, whatever the kind and status
            set nonpos {}
            if {$positive} {
                foreach corner $bc {
                    if {[dict exists $entry values $view $corner] && [dict get $entry values $view $corner] <= 0} { lappend nonpos $corner }
                }
            }
            dict set entry nonpositive $view $nonpos
            if {$kind eq "report"} {
                set v [expr {[llength $w] ? "reported" : "MISSING"}]
            } elseif {![llength $w]} {
                set v "MISSING"
            } else {
                set v PASS
                # every judged corner is judged: the worst is only what is printed
                foreach corner $jc {
                    if {![meets $kind [dict get $entry values $view $corner] $limit]} { set v FAIL }
                }
            }
            if {[llength $nonpos] && $v ne "MISSING"} { set v FAIL }
            if {[llength $leakbad] && $v ne "MISSING"} { set v FAIL }
            dict set entry view_verdict $view $v
        }
        set verdict [dict get $entry view_verdict $judged]
        # a figure that could not be read fails whatever its status; a listed
        # unmet figure that fails leaves the cell unsigned, not the check
        # failed; a delay of zero or less fails the check whatever its status
        if {$verdict eq "MISSING"} { set pass 0 }
        if {[llength [dict get $entry nonpositive $judged]]} {
            set pass 0
            lappend problems "figure $figure: not positive at [join [dict get $entry nonpositive $judged] {, }] ($judged): a time of zero or less (OUT moved before its cause)"
        } elseif {[llength [dict get $entry leakage_bad $judged]]} {
            # a leakage reading that is not the devices' own fails the check
            # whatever the figure's status: the figure was not measured
            set pass 0
            foreach x [dict get $entry leakage_bad $judged] { lappend problems "figure $figure ($judged) $x" }
        } elseif {$verdict eq "FAIL"} { if {$status eq "unmet"} { lappend unmet $figure } else { set pass 0 } }
        # a listed limit met now: the check fails until it is made a gate
        if {$status eq "unmet" && $verdict eq "PASS" && $best ne "-"} {
            lappend met_now $figure; set pass 0
        }
        # the ratchet: a listed figure that fails is held to its best
        if {$status eq "unmet" && $verdict eq "FAIL" && $best ne "-"} {
            lassign [ratchet_of $kind [dict get $entry values] $best $figure $judged $jc $ratchet_tol] w nb
            dict set entry ratchet_tol $ratchet_tol
            if {[llength $nb] == [llength $jc]} {
                lappend problems "figure $figure: listed, with no best value recorded at [join $jc {, }] ($judged): make best CELL=$cell"; set pass 0
            }
            if {[llength $w]} {
                set verdict WORSE; set pass 0; lappend worse $figure
                foreach x $w {
                    lassign $x c v b
                    lappend problems "figure $figure: worse than its best recorded at $c ($judged): [eng $v $unit] against [eng $b $unit], beyond the ratchet's [format %g [expr {100.0 * $ratchet_tol}]] %"
                }
            }
        }
        dict set entry verdict $verdict
        lappend out $entry
    }
    set signed [expr {$pass && ![llength $unmet]}]
    return [dict create pass $pass signed_off $signed problems $problems unmet $unmet met_now $met_now worse $worse figures $out]
}

proc eng {v unit} {
    if {$v eq ""} { return "-" }
    # a ratio (unit 1) in percent, as the field writes it
    if {$unit eq "1"} { return [format "%.4g %%" [expr {100.0 * $v}]] }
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
# the limit text of a figure entry (or spec dict), with "> 0" for a delay
# judged positive
proc entry_limit_text {e} {
    set t [limit_text [dict get $e kind] [dict get $e limit] [dict get $e unit]]
    if {[dict exists $e positive] && [dict get $e positive]} {
        set t [expr {[dict get $e kind] eq "report" ? "> 0" : "> 0 and $t"}]
    }
    return $t
}

# A figure's value at one corner in the judged view and in the schematic,
# as "a / b" ("-" where a view has none).
proc view_pair {e judged c} {
    set u [dict get $e unit]
    set a "-"; set b "-"
    if {[dict exists $e values $judged $c]} { set a [eng [dict get $e values $judged $c] $u] }
    if {[dict exists $e values sch $c]} { set b [eng [dict get $e values sch $c] $u] }
    return "$a / $b"
}

proc format_judgement {cell res judged corners} {
    set t "== $cell: figures against the specification, worst over corners [join $corners {, }]\n"
    set sw [lsort -unique [lmap e [dict get $res figures] { expr {[dict exists $e swept] && [dict get $e swept] ? [dict get $e bench] : [continue]} }]]
    if {[llength $sw]} { append t "   bench[expr {[llength $sw] > 1 ? {es} : {}}] [join $sw {, }] over the temperature grid ([join [temp_grid] {, }] °C) at each process of those corners (spec/spec.tcl, bench_sweep)\n" }
    append t "   judged view: $judged[expr {$judged eq {pex} ? { (extracted layout)} : { (schematic)}}]; schematic (sch) figures beside\n"
    # the figure column as wide as the longest name (26 at least)
    set w 26
    foreach e [dict get $res figures] { set w [expr {max($w, [string length [dict get $e figure]])}] }
    append t [format "%-${w}s %-24s %-14s %-9s %-14s %-9s %-14s %-12s %s\n" figure limit "$judged worst" corner "sch worst" corner "sch verdict" status verdict]
    foreach e [dict get $res figures] {
        set u [dict get $e unit]
        set wj [dict get $e worst $judged]; set ws {}
        if {[dict exists $e worst sch]} { set ws [dict get $e worst sch] }
        set sv "-"
        if {[dict exists $e view_verdict sch]} { set sv "sch [dict get $e view_verdict sch]" }
        set st [dict get $e status]
        set lt [entry_limit_text $e]
        if {[dict exists $e at_corners] && [llength [dict get $e at_corners]]} { append lt " at [join [dict get $e at_corners] ,]" }
        append t [format "%-${w}s %-24s %-14s %-9s %-14s %-9s %-14s %-12s %s\n" [dict get $e figure] $lt \
            [expr {[llength $wj] ? [eng [lindex $wj 1] $u] : "-"}] [lindex $wj 0] \
            [expr {[llength $ws] ? [eng [lindex $ws 1] $u] : "-"}] [lindex $ws 0] \
            $sv [expr {$st eq "gate" ? "gate" : "listed $st"}] [dict get $e verdict]]
    }
    append t "-- per corner ($judged / sch)\n"
    foreach e [dict get $res figures] {
        if {[dict get $e status] eq "unmeasured"} { continue }
        set line [format "%-${w}s" [dict get $e figure]]
        foreach c $corners { append line " $c: [view_pair $e $judged $c];" }
        append t "$line\n"
        # a figure of a bench swept over the temperature grid: its least and
        # greatest over every point of the grid (judged or not), per view
        if {[dict exists $e swept] && [dict get $e swept] && [dict exists $e values]} {
            set line [format "%-${w}s" "  over the grid"]
            foreach view [list $judged sch] {
                if {![dict exists $e values $view]} { continue }
                set pairs {}
                dict for {c x} [dict get $e values $view] { lappend pairs [list $c $x] }
                if {![llength $pairs]} { continue }
                lassign [worst_of ge $pairs] lc lv
                lassign [worst_of le $pairs] gc gv
                append line " $view: least [eng $lv [dict get $e unit]] at $lc, greatest [eng $gv [dict get $e unit]] at $gc;"
            }
            append t "$line\n"
        }
        # a leakage figure: gmin's share of each reading (spec/spec.tcl, LEAKAGE)
        if {[dict exists $e gmin_share $judged]} {
            set line [format "%-${w}s" "  gmin's share"]
            foreach c $corners {
                if {[dict exists $e gmin_share $judged $c]} { append line " $c: [format %.3f [expr {100.0 * [dict get $e gmin_share $judged $c]}]] %;" }
            }
            append t "$line\n"
        }
    }
    foreach p [dict get $res problems] { append t "PROBLEM $p\n" }
    foreach f [dict get $res met_now] { append t "MET NOW: $cell $f, make it a gate\n" }
    foreach f [dict get $res unmet] { append t "UNMET $cell $f\n" }
    if {![dict get $res pass]} {
        append t "CHECK $cell FAIL\n"
    } elseif {![dict get $res signed_off]} {
        append t "CHECK $cell NOT SIGNED OFF: [llength [dict get $res unmet]] listed limit(s) not met: [join [dict get $res unmet] {, }]\n"
    } else {
        append t "CHECK $cell PASS\n"
    }
    return $t
}

# A specification row's verdict from the converter's figure for it (its
# worst over the corners, in the row's own terms: |DNL| in LSB, the done
# edge's greatest excess over (T + TIn)/2 in T, 1 for a pattern test that
# passed and 0 for one that failed), READING the row's SPEC_READING entry,
# STATUS binding or stretch, GATED whether the row is in ROWS_GATED (a
# binding row met once), BEST its best recorded figure ("" if none), TOL
# the ratchet's tolerance. FIGURE "" means no converter-level figure yet.
# Returns {state text}, state one of:
#   unbuilt  no figure yet (listed)            fail     a gated row missed, or a gated row with no figure (fails CI)
#   met      met (off the list)                met_now  a binding row met and not yet a gate (fails CI until it is)
#   unmet    not met (listed with its figure)  worse    a listed binding row worse than its best (fails CI)
proc row_verdict {reading status figure gated best tol} {
    set kind [dict get $reading kind]
    if {$status ni {binding stretch}} { error "row status '$status' is neither binding nor stretch" }
    if {$figure eq ""} {
        if {$gated} { return [list fail "a gated row with no figure: its bench did not run or printed none"] }
        return [list unbuilt "not built: no converter-level figure yet"]
    }
    if {![string is double -strict $figure]} { error "row figure '$figure' is not a number" }
    switch -- $kind {
        le - abs_le - ge { set lim [expr {[dict get $reading number] * [dict get $reading scale]}]; set k $kind }
        done_edge { set lim [dict get $reading number]; set k le }
        pattern { set lim 1; set k ge }
        default { error "row kind $kind has no verdict" }
    }
    set ok [meets $k $figure $lim]
    set v [expr {$k eq "abs_le" ? abs($figure) : $figure}]
    if {$ok} {
        if {$gated || $status eq "stretch"} { return [list met "met: $figure"] }
        return [list met_now "met: $figure against $lim; make it a gate (spec/spec.tcl, ROWS_GATED)"]
    }
    if {$gated && $status eq "binding"} { return [list fail "a gated row missed: $figure against $lim"] }
    if {$status eq "binding" && $best ne "" && $kind ne "pattern"} {
        set b [expr {$k eq "abs_le" ? abs($best) : $best}]
        set bad [expr {$k eq "ge" ? ($b - $v > $tol * abs($b)) : ($v - $b > $tol * abs($b))}]
        if {$bad} { return [list worse "$figure, worse than its best recorded $best beyond the ratchet's [format %g [expr {100.0 * $tol}]] %"] }
    }
    return [list unmet "$figure against $lim"]
}
