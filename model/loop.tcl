# loop.tcl: the behavioural loop. For one set of bus weights and overheads
# (a weights file, model/weights.tcl): every code transition by bisection over
# TIn, then DNL and INL (IEEE Std 1241, terminal-based: the line through the
# first and the last transition; the project uses this definition
# everywhere), missing codes, monotonicity and the done edge, each judged
# against the specification's row (spec/spec.tcl).
#
#   tclsh model/loop.tcl WEIGHTS ?-out FILE?     (make model WEIGHTS=...)
#
# Exit 0 when every term of the verdict passes, 1 when one fails, 2 when the
# input cannot be read. All verdicts are exact (integer arithmetic on ticks);
# the printed figures are rounded for reading only.
#
# Definitions (N = 2^bits, T[k] the transition to code k, k = 1 .. N-1):
#   T[k]    the least TIn (in ticks) whose code is >= k
#   Q       (T[N-1] - T[1]) / (N - 2)
#   DNL[k]  (T[k+1] - T[k]) / Q - 1                 k = 1 .. N-2
#   INL[k]  (T[k] - T[1]) / Q - (k - 1)             k = 1 .. N-1
#   missing code: k in 1 .. N-2 with T[k+1] = T[k]
#   done edge: the greatest (TC - (T + TIn)/2) / T over 0 <= TIn <= T, T the
#           file's full_scale; the row asks for at most 0.1.

namespace eval loop {
    variable HERE [file dirname [file normalize [info script]]]
    variable T
    variable evals 0
    variable nonmono {}
}
if {![namespace exists ::stb]} { source [file join $loop::HERE stb.tcl] }
if {![namespace exists ::weights]} { source [file join $loop::HERE weights.tcl] }

# ---- transitions ----------------------------------------------------------------
# codecmd: a command prefix that takes TIn (ticks) and returns the code.
# Returns {T evals nonmono}: T the list T[1] .. T[top]; evals the number of
# conversions run; nonmono the probe pairs where the code went down.
proc loop::transitions {codecmd lo hi top} {
    variable T; variable evals; variable nonmono
    array unset T
    set evals 2; set nonmono {}
    set clo [{*}$codecmd $lo]; set chi [{*}$codecmd $hi]
    if {$clo != 0} { error "the code at the low end of the search ($lo ticks) is $clo, not 0" }
    if {$chi != $top} { error "the code at the high end of the search ($hi ticks) is $chi, not $top" }
    find $codecmd $lo $clo $hi $chi
    set out {}
    for {set k 1} {$k <= $top} {incr k} {
        if {![info exists T($k)]} { error "no transition found for code $k" }
        lappend out $T($k)
    }
    return [list $out $evals $nonmono]
}
# Bisection between two probes of known code; a transition T[k] is set the
# first time it is found (the search runs from low to high TIn).
proc loop::find {cmd lo clo hi chi} {
    variable T; variable evals; variable nonmono
    if {$chi == $clo} { return }
    if {$chi < $clo} { lappend nonmono [list $lo $clo $hi $chi]; return }
    if {$hi - $lo == 1} {
        for {set k [expr {$clo + 1}]} {$k <= $chi} {incr k} { if {![info exists T($k)]} { set T($k) $hi } }
        return
    }
    set mid [expr {($lo + $hi) / 2}]
    set cm [{*}$cmd $mid]; incr evals
    find $cmd $lo $clo $mid $cm
    find $cmd $mid $cm $hi $chi
}

# ---- linearity ----------------------------------------------------------------
# From the transitions T[1] .. T[N-1]: a dict with span (T[N-1] - T[1], ticks),
# d (N - 2), and the numerators over span of DNL[1..N-2] and INL[1..N-1]
# (DNL[k] = dnl_num[k-1] / span, exactly), and the missing codes.
proc loop::linearity {T} {
    set top [llength $T]
    set N [expr {$top + 1}]
    if {$N < 4} { error "DNL needs at least 2 bits" }
    set D [expr {$N - 2}]
    set T1 [lindex $T 0]
    set span [expr {[lindex $T end] - $T1}]
    if {$span <= 0} { error "the first and last transitions coincide: no gain to measure DNL with" }
    set dnl {}; set inl {}; set missing {}
    for {set k 1} {$k <= $N - 2} {incr k} {
        set w [expr {[lindex $T $k] - [lindex $T $k-1]}]
        lappend dnl [expr {$w * $D - $span}]
        if {$w == 0} { lappend missing $k }
    }
    for {set k 1} {$k <= $N - 1} {incr k} {
        lappend inl [expr {([lindex $T $k-1] - $T1) * $D - ($k - 1) * $span}]
    }
    return [dict create span $span d $D dnl $dnl inl $inl missing $missing]
}

# The least and the greatest of a list, with their positions (the first on a
# tie): {min imin max imax}. The one reducer behind every worst value here.
proc loop::extremes {values} {
    if {![llength $values]} { error "no values to take the extremes of" }
    set mn [lindex $values 0]; set imn 0; set mx $mn; set imx 0
    set i 0
    foreach v $values {
        if {$v < $mn} { set mn $v; set imn $i }
        if {$v > $mx} { set mx $v; set imx $i }
        incr i
    }
    return [list $mn $imn $mx $imx]
}

# Three more probes in each code that is not missing: its first tick, its
# middle and its last tick must all give that code. Returns the probes that
# did not, as {tin code expected}.
proc loop::bin_probes {codecmd T} {
    variable evals
    set bad {}
    set top [llength $T]
    for {set k 1} {$k < $top} {incr k} {
        set a [lindex $T $k-1]; set b [expr {[lindex $T $k] - 1}]
        if {$b < $a} { continue }
        foreach t [list $a [expr {($a + $b) / 2}] $b] {
            set c [{*}$codecmd $t]; incr evals
            if {$c != $k} { lappend bad [list $t $c $k] }
        }
    }
    return $bad
}

# Monotonic: the transitions never go down, no probe of the search saw the
# code fall and every code gave itself at its first, middle and last tick.
# This is judged on probes: a fold narrower than the probes can escape them.
# The event model itself is monotonic by construction (each decision compares
# TIn with a threshold fixed by the decisions before it).
proc loop::monotonic {T nonmono {badbins {}}} {
    if {[llength $nonmono] || [llength $badbins]} { return 0 }
    set prev {}
    foreach t $T { if {$prev ne {} && $t < $prev} { return 0 }; set prev $t }
    return 1
}

# ---- done edge ------------------------------------------------------------------
# Within one code the path (which bus took which capacitor) is fixed, so TR and
# TS - TIn are constant and TC(TIn) = min(TIn + TS - TIn, TR): the greatest
# TC - (T + TIn)/2 over a code's TIn lies at an end of its range or where
# TIn + (TS - TIn) = TR. Returns {e2 tin}: e2 = 2 TC - T - TIn (ticks) at its
# greatest over 0 <= TIn <= T, and the TIn where it is.
proc loop::done_edge {W T} {
    set FS [dict get $W full_scale]
    set N [expr {[llength $T] + 1}]
    set e2s {}; set tins {}
    for {set c 0} {$c < $N} {incr c} {
        set a [expr {$c == 0 ? 0 : max(0, [lindex $T $c-1])}]
        set b [expr {$c == $N - 1 ? $FS : min($FS, [lindex $T $c] - 1)}]
        if {$a > $b} { continue }
        set r [::stb::convert $W $a 0]
        incr loop::evals 2
        if {[dict get $r code] != $c} { error "done edge: the code at $a ticks is [dict get $r code], not $c" }
        set TR [dict get $r TR]; set off [expr {[dict get $r TS] - $a}]
        set rb [::stb::convert $W $b 0]
        if {[dict get $rb TR] != $TR || [dict get $rb TS] - $b != $off} { error "done edge: the path changes inside code $c" }
        set cand [list $a $b]
        set ts [expr {$TR - $off}]
        if {$ts > $a && $ts < $b} { lappend cand $ts }
        foreach t $cand {
            set tc [expr {min($t + $off, $TR)}]
            lappend e2s [expr {2 * $tc - $FS - $t}]; lappend tins $t
        }
    }
    lassign [extremes $e2s] - - best i
    return [list $best [lindex $tins $i]]
}

# ---- the whole analysis -----------------------------------------------------------
# A limit written in the specification (a decimal string) as {num den}.
proc loop::limit {s} { return [::stb::parse_rational $s] }

# Loads the specification's limits for DNL, INL and the done edge.
proc loop::spec_limits {} {
    variable HERE
    if {![info exists ::SPEC_READING]} {
        if {![llength [info procs ::load_spec]]} { uplevel #0 [list source [file join $HERE .. flow lib.tcl]] }
        ::load_spec
    }
    set out {}
    foreach {key row} {dnl DNL inl INL done {Done edge}} {
        if {![dict exists $::SPEC_READING $row number]} { error "the specification has no row '$row'" }
        dict set out $key [limit [dict get $::SPEC_READING $row number]]
    }
    return $out
}

# The linearity terms of the verdict, exact: |num/span| <= a/b <=> b*|num| <= a*span.
# Returns {verdict extremes}: verdict a dict term -> 1/0 for dnl_high,
# dnl_low, inl_high, inl_low and missing_codes; extremes a dict of
# {numerator code} for dnl_min, dnl_max, inl_min, inl_max.
proc loop::judge_linearity {lin limits} {
    set span [dict get $lin span]
    lassign [extremes [dict get $lin dnl]] dmin idmin dmax idmax
    lassign [extremes [dict get $lin inl]] imin iimin imax iimax
    set v [dict create]
    lassign [dict get $limits dnl] a b
    dict set v dnl_high [expr {$b * $dmax <= $a * $span}]
    dict set v dnl_low  [expr {-$b * $dmin <= $a * $span}]
    lassign [dict get $limits inl] a b
    dict set v inl_high [expr {$b * $imax <= $a * $span}]
    dict set v inl_low  [expr {-$b * $imin <= $a * $span}]
    dict set v missing_codes [expr {[llength [dict get $lin missing]] == 0}]
    set ext [dict create dnl_min [list $dmin [expr {$idmin + 1}]] dnl_max [list $dmax [expr {$idmax + 1}]] \
        inl_min [list $imin [expr {$iimin + 1}]] inl_max [list $imax [expr {$iimax + 1}]]]
    return [list $v $ext]
}

# The analysis of one weights dict: a dict of every figure and verdict.
proc loop::analyse {W {limits {}}} {
    if {$limits eq {}} { set limits [spec_limits] }
    set n [dict get $W bits]
    set top [expr {(1 << $n) - 1}]
    set all [dict get $W full_scale]
    foreach v {iS iR oS oR} { foreach x [dict get $W $v] { incr all $x } }
    incr all [dict get $W dS]; incr all [dict get $W dR]
    set t_start [clock milliseconds]
    lassign [transitions [list ::stb::code $W] [expr {-$all}] $all $top] T evals nonmono
    set lin [linearity $T]
    set mono [monotonic $T $nonmono [bin_probes [list ::stb::code $W] $T]]
    lassign [done_edge $W $T] e2 e2_tin
    set evals $loop::evals
    set ms [expr {[clock milliseconds] - $t_start}]
    set FS [dict get $W full_scale]
    set R [dict create bits $n T $T evals $evals ms $ms lin $lin monotonic $mono done_e2 $e2 done_tin $e2_tin full_scale $FS]
    lassign [judge_linearity $lin $limits] verdict ext
    dict set verdict monotonic $mono
    lassign [dict get $limits done] a b
    # (TC - (T+TIn)/2)/T <= a/b  <=>  b * e2 <= 2 a T
    dict set verdict done_edge [expr {$b * $e2 <= 2 * $a * $FS}]
    dict set R verdict $verdict
    dict set R extremes $ext
    dict set R limits $limits
    return $R
}

proc loop::passed {R} {
    foreach {k v} [dict get $R verdict] { if {!$v} { return 0 } }
    return 1
}

# The figures as lines (the format the independent check prints too).
proc loop::report_lines {R} {
    set lin [dict get $R lin]; set span [dict get $lin span]; set D [dict get $lin d]
    set T [dict get $R T]
    set out {}
    lappend out "bits [dict get $R bits]"
    lappend out "q_ns [format %.9g [expr {double($span) / $D / $::stb::TICKS_PER_NS}]]"
    set k 0
    foreach t $T { lappend out "transition [incr k] [::stb::ticks_to_ns $t]" }
    set k 0
    foreach v [dict get $lin dnl] { lappend out "dnl [incr k] [format %.9g [expr {double($v) / $span}]]" }
    set k 0
    foreach v [dict get $lin inl] { lappend out "inl [incr k] [format %.9g [expr {double($v) / $span}]]" }
    lappend out [string trim "missing [llength [dict get $lin missing]] [dict get $lin missing]"]
    lappend out "monotonic [expr {[dict get $R monotonic] ? {yes} : {no}}]"
    foreach f {dnl_min dnl_max inl_min inl_max} {
        lassign [dict get $R extremes $f] v k
        lappend out "$f [format %.9g [expr {double($v) / $span}]] $k"
    }
    lappend out "done_max [format %.9g [expr {double([dict get $R done_e2]) / (2.0 * [dict get $R full_scale])}]] [::stb::ticks_to_ns [dict get $R done_tin]]"
    foreach {term v} [dict get $R verdict] { lappend out "verdict $term [expr {$v ? {PASS} : {FAIL}}]" }
    lappend out "conversions [dict get $R evals]"
    return $out
}

# The figures of an analysis as numbers: DNL and INL extremes in LSB, the
# greater magnitude of each (dnl, inl), the count of missing codes and the
# done edge in T. Used by the budget and by a cell's loop.
proc loop::figures {R} {
    set lin [dict get $R lin]; set span [dict get $lin span]
    set f [dict create]
    foreach x {dnl_min dnl_max inl_min inl_max} { dict set f $x [expr {double([lindex [dict get $R extremes $x] 0]) / $span}] }
    dict set f dnl [expr {max(abs([dict get $f dnl_min]), abs([dict get $f dnl_max]))}]
    dict set f inl [expr {max(abs([dict get $f inl_min]), abs([dict get $f inl_max]))}]
    dict set f missing [llength [dict get $lin missing]]
    dict set f done [expr {double([dict get $R done_e2]) / (2.0 * [dict get $R full_scale])}]
    return $f
}

# A short summary for people.
proc loop::summary {R} {
    set lin [dict get $R lin]; set span [dict get $lin span]
    set f {}
    foreach x {dnl_min dnl_max inl_min inl_max} {
        lassign [dict get $R extremes $x] v k
        dict set f $x [format "%+.4f LSB at code %d" [expr {double($v) / $span}] $k]
    }
    set lim [dict get $R limits]
    set fmt {apply {{r} {lassign $r a b; format %g [expr {double($a) / $b}]}}}
    set out {}
    lappend out "DNL: least [dict get $f dnl_min], greatest [dict get $f dnl_max] (row DNL, within ±[{*}$fmt [dict get $lim dnl]] LSB)"
    lappend out "INL (terminal-based): least [dict get $f inl_min], greatest [dict get $f inl_max] (row INL, within ±[{*}$fmt [dict get $lim inl]] LSB)"
    set m [dict get $lin missing]
    lappend out "missing codes: [llength $m][expr {[llength $m] ? " ($m)" : ""}]; monotonic: [expr {[dict get $R monotonic] ? "yes" : "no"}]"
    lappend out [format "done edge: greatest (TC - (T + TIn)/2)/T = %+.5f at TIn = %s ns (row Done edge, at most %s)" \
        [expr {double([dict get $R done_e2]) / (2.0 * [dict get $R full_scale])}] [::stb::ticks_to_ns [dict get $R done_tin]] [{*}$fmt [dict get $lim done]]]
    set bad {}
    foreach {term v} [dict get $R verdict] { if {!$v} { lappend bad $term } }
    lappend out "verdict: [expr {[llength $bad] ? "FAIL ([join $bad {, }])" : "PASS"}]"
    return $out
}

proc loop::main {argv} {
    if {![llength $argv] || [llength $argv] % 2 == 0} {
        puts stderr "loop.tcl: usage: tclsh model/loop.tcl WEIGHTS ?-out FILE?"; return 2
    }
    set file [lindex $argv 0]
    set out {}
    foreach {o v} [lrange $argv 1 end] {
        if {$o ne "-out"} { puts stderr "loop.tcl: unknown option '$o'"; return 2 }
        set out $v
    }
    if {[catch {weights::read_file $file} W]} { puts stderr "loop.tcl: $W"; return 2 }
    if {[catch {analyse $W} R]} { puts stderr "loop.tcl: $R"; return 2 }
    if {$out ne ""} {
        file mkdir [file dirname $out]
        set f [open $out w]; fconfigure $f -encoding utf-8
        puts $f [join [report_lines $R] \n]; close $f
    }
    puts "loop: $file"
    foreach l [summary $R] { puts "  $l" }
    puts [format "benchmark: %d-bit transfer, %d conversions, %.2f s" [dict get $R bits] [dict get $R evals] [expr {[dict get $R ms] / 1000.0}]]
    return [expr {[passed $R] ? 0 : 1}]
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    catch { fconfigure stdout -encoding utf-8 }
    exit [loop::main $argv]
}
