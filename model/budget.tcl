# budget.tcl: the converter's budget, from the behavioural model and the
# specification. Reads spec/spec.tcl (the rows) and spec/budget.tcl (the
# split of each row between the blocks and the design choices), measures the
# sensitivities of DNL, INL, missing codes and the done edge with the loop
# (model/loop.tcl), derives the cell-level limits that each share allows, runs
# the Monte Carlo row's sampled loop, and writes doc/budget.md.
#
#   tclsh model/budget.tcl ?-out doc/budget.md? ?-derived FILE?   (make budget)
#
# -derived writes the derived limits alone as Tcl (a dict key -> value, SI
# units), for the tests. Exit 0 when the budget closes (every row's shares
# within its limit, every derived check met), 1 when it does not, 2 when an
# input cannot be read. Nothing here is a hand-typed figure: every number of
# the report is computed by this file from the two spec files.

namespace eval budget {
    variable HERE [file dirname [file normalize [info script]]]
    variable ROOT [file dirname [file dirname [file normalize [info script]]]]
    variable D            ;# derived values, key -> {value unit text}
    variable ORDER {}
    variable out {}
}
if {![namespace exists ::stb]} { source [file join $budget::HERE stb.tcl] }
if {![namespace exists ::weights]} { source [file join $budget::HERE weights.tcl] }
if {![namespace exists ::mkweights]} { source [file join $budget::HERE mkweights.tcl] }
if {![namespace exists ::loop]} { source [file join $budget::HERE loop.tcl] }

# ---- reading the inputs -----------------------------------------------------------
# The split, checked: every row named is a row of the specification, every
# share a decimal number >= 0, each row's shares add up to no more than the
# row's limit. Returns a dict row -> {unit terms limit sum}; error otherwise.
proc budget::read_split {split rows readings} {
    set names [lmap r $rows {lindex $r 0}]
    set out {}
    foreach {row def} $split {
        if {$row ni $names} { error "budget: '$row' is not a row of the specification" }
        foreach k {unit add terms} { if {![dict exists $def $k]} { error "budget: row '$row' has no '$k'" } }
        if {[dict get $def add] ne "linear"} { error "budget: row '$row': unknown way to add '[dict get $def add]'" }
        set rd [dict get $readings $row]
        # the split's unit against the reading's: both to SI
        set units {LSB {1 LSB} T {1 T} pJ {1e-12 J} nA {1e-9 A}}
        if {![dict exists $units [dict get $def unit]]} { error "budget: row '$row': unknown unit '[dict get $def unit]'" }
        lassign [dict get $units [dict get $def unit]] us base
        if {$base ne [dict get $rd unit]} { error "budget: row '$row': the split is in [dict get $def unit], the row in [dict get $rd unit]" }
        set lim [expr {[dict get $rd number] * [dict get $rd scale] / $us}]
        set sum 0.0; set keys {}
        foreach t [dict get $def terms] {
            if {[llength $t] != 4} { error "budget: row '$row': a term is not {key block share why}: '$t'" }
            lassign $t key block share why
            if {![regexp {^[0-9]+(\.[0-9]+)?$} $share]} { error "budget: row '$row', term '$key': share '$share' is not a decimal number" }
            if {$key in $keys} { error "budget: row '$row': term '$key' given twice" }
            if {[string length $why] < 4} { error "budget: row '$row', term '$key' gives no reason" }
            lappend keys $key
            set sum [expr {$sum + $share}]
        }
        if {"margin" ni $keys} { error "budget: row '$row' has no margin term" }
        if {$sum > $lim * (1 + 1e-9)} { error "budget: row '$row': the shares add up to $sum [dict get $def unit], more than the row's $lim" }
        dict set out $row [dict create unit [dict get $def unit] terms [dict get $def terms] limit $lim sum $sum]
    }
    foreach r $rows {
        lassign $r row limit status
        if {$status eq "binding" && ![dict exists $out $row] && $row ne "Monte Carlo samples with no missing code"} {
            error "budget: the binding row '$row' is not split"
        }
    }
    return $out
}
proc budget::share {row key} {
    variable SPLIT
    foreach t [dict get $SPLIT $row terms] { if {[lindex $t 0] eq $key} { return [lindex $t 2] } }
    error "budget: no share '$key' in row '$row'"
}
proc budget::design {key} {
    if {![dict exists $::BUDGET_DESIGN $key]} { error "budget: no design value '$key'" }
    return [dict get $::BUDGET_DESIGN $key]
}

# ---- the loop on a weights dict --------------------------------------------------
proc budget::ns {x} { format %.6f $x }
proc budget::t0ns {} { expr {$::T0 * 1e9} }
proc budget::fsns {} { expr {$::full_scale * 1e9} }
# ideal 8-bit weights with departures (mkweights options)
proc budget::W {{opts {}}} {
    return [mkweights::make [dict merge [list -bits $::bits -full_scale [ns [fsns]]] $opts]]
}
# Every residual pattern below is a change of the interval plus overhead of
# each capacitor, the same on both buses (the comparators KS and KR, and the
# two halves of the control, sit at the same corner): r is a list of 8 ns.
proc budget::W_res {r {extra {}}} {
    set w {}
    set k 0
    foreach x $r { lappend w S $k [ns $x] R $k [ns $x]; incr k }
    return [W [dict merge [list -weight $w] $extra]]
}
# The figures of one weights dict: DNL and INL extremes (LSB), missing codes
# inside the range, whether code 0 and the top code are present over
# 0 <= TIn <= T, the done edge (in T) and the first and last transitions (LSB).
proc budget::fig {W} {
    set R [loop::analyse $W]
    set f [loop::figures $R]
    set T [dict get $R T]
    # code 0 is there when TIn = 0 gives it; the top code when TIn = T does
    dict set f code0 [expr {[lindex $T 0] > 0}]
    dict set f codetop [expr {[lindex $T end] <= [dict get $W full_scale]}]
    dict set f allcodes [expr {[dict get $f missing] == 0 && [dict get $f code0] && [dict get $f codetop]}]
    set t0 [expr {[dict get $W full_scale] >> $::bits}]
    dict set f t1 [expr {double([lindex $T 0]) / $t0}]
    dict set f ttop [expr {double([lindex $T end]) / $t0}]
    return $f
}
proc budget::row_of {label f} {
    return [format "| %s | %+.3f | %+.3f | %+.3f | %+.3f | %d | %s | %+.4f | %.3f | %.3f |" $label \
        [dict get $f dnl_min] [dict get $f dnl_max] [dict get $f inl_min] [dict get $f inl_max] \
        [dict get $f missing] [expr {[dict get $f code0] && [dict get $f codetop] ? "yes" : ([dict get $f code0] ? "top lost" : "0 lost")}] \
        [dict get $f done] [dict get $f t1] [dict get $f ttop]]
}
set budget::HEAD "| case | DNL least | DNL greatest | INL least | INL greatest | missing inside | codes 0 and 255 | done edge (T) | T\[1\] (LSB) | T\[255\] (LSB) |\n|---|---|---|---|---|---|---|---|---|---|"

# The step patterns: the first m capacitors (k < m) moved by +x, the rest by
# -x, and the opposite, m = 0 .. 8 (m = 0 and 8: all the same way). Over all
# 256 sign patterns at 0.1 ns the worst DNL and INL were step patterns (run
# once, by a throw-away script, while this file was written; not kept as a
# test); the derivations use the step patterns.
proc budget::step_patterns {x} {
    set out {}
    for {set m 0} {$m <= $::bits} {incr m} {
        foreach s {1 -1} {
            set r {}
            for {set k 0} {$k < $::bits} {incr k} { lappend r [expr {($k < $m ? $s : -$s) * $x}] }
            if {$r ni $out} { lappend out $r }
        }
    }
    return $out
}
# worst |DNL|, |INL| and the greatest done edge over a list of residual patterns
proc budget::worst_over {patterns {extra {}}} {
    set wd 0; set wi 0; set wdone -1e9; set miss 0; set wp {}
    foreach r $patterns {
        set f [fig [W_res $r $extra]]
        if {[dict get $f dnl] > $wd} { set wd [dict get $f dnl]; set wp $r }
        set wi [expr {max($wi, [dict get $f inl])}]
        set wdone [expr {max($wdone, [dict get $f done])}]
        incr miss [dict get $f missing]
    }
    return [dict create dnl $wd inl $wi done $wdone missing $miss pattern $wp]
}
# The largest residual x (ns) over the step patterns whose worst DNL and INL
# stay within the shares: from the slope at a probe, then checked at the
# result and brought down in 1 % steps until it holds.
proc budget::residual_limit {dnl_share inl_share {probe 0.1}} {
    set w [worst_over [step_patterns $probe]]
    set x [expr {min($dnl_share / ([dict get $w dnl] / $probe), $inl_share / ([dict get $w inl] / $probe))}]
    set x [expr {floor($x * 1000) / 1000.0}]
    for {set i 0} {$i < 50} {incr i} {
        set c [worst_over [step_patterns $x]]
        if {[dict get $c dnl] <= $dnl_share && [dict get $c inl] <= $inl_share && [dict get $c missing] == 0} {
            return [dict create x $x slope_dnl [expr {[dict get $w dnl] / $probe}] slope_inl [expr {[dict get $w inl] / $probe}] at $c]
        }
        set x [expr {floor($x * 990) / 1000.0}]
    }
    error "budget: no residual limit found for shares $dnl_share / $inl_share"
}

# ---- records ----------------------------------------------------------------------
proc budget::derive {key value unit text} {
    variable D; variable ORDER
    if {[info exists D($key)]} { error "budget: '$key' derived twice" }
    set D($key) [list $value $unit $text]
    lappend ORDER $key
}
proc budget::dv {key} { variable D; return [lindex $D($key) 0] }
proc budget::p {args} { variable out; lappend out [join $args ""] }
proc budget::eng {v unit} {
    set a [expr {abs($v)}]
    foreach {s pre} {1e-15 f 1e-12 p 1e-9 n 1e-6 µ 1e-3 m 1 {}} {
        if {$a < $s * 999.9995 || $pre eq ""} { return [format "%.4g %s%s" [expr {$v / $s}] $pre $unit] }
    }
}

# ---- a fixed-seed normal draw (64-bit LCG, Box-Muller) ------------------------------
proc budget::seed {s} { variable X $s }
proc budget::uniform {} {
    variable X
    set X [expr {(6364136223846793005 * $X + 1442695040888963407) & 0xFFFFFFFFFFFFFFFF}]
    return [expr {(($X >> 11) + 0.5) / double(1 << 53)}]
}
proc budget::normal {} {
    set u1 [uniform]; set u2 [uniform]
    return [expr {sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1) * $u2)}]
}
# One Monte Carlo sample of the weights: 2^k unit capacitors per Ck, each
# unit (1 + sigma_u z); bus S's intervals times (1 + g), g = sigma_src z +
# (z_KS - z_KR) sigma_os / VREF; plus the systematic terms at their worst
# sign for code 0: S/R ratio +g_sys and the edge-delay difference.
proc budget::mc_weights {sig_u sig_src sig_os g_sys edge_diff_ns} {
    set t0 [t0ns]
    set g [expr {$sig_src * [normal] + ([normal] - [normal]) * $sig_os / [dict get $::DESIGN vref] + $g_sys}]
    set w {}
    for {set k 0} {$k < $::bits} {incr k} {
        set c 0.0
        for {set u 0} {$u < (1 << $k)} {incr u} { set c [expr {$c + 1.0 + $sig_u * [normal]}] }
        set dev [expr {($c - (1 << $k)) * $t0}]
        lappend w R $k [ns $dev] S $k [ns [expr {($c * $t0) * (1 + $g) - (1 << $k) * $t0}]]
    }
    # a positive edge_diff delays S's start: the transfer moves down, towards losing code 0
    return [W [list -weight $w -edge_delay_s [ns $edge_diff_ns]]]
}
proc budget::binom_at_least {n p k} {
    set s 0.0
    for {set i $k} {$i <= $n} {incr i} {
        set c 1.0
        for {set j 0} {$j < $i} {incr j} { set c [expr {$c * ($n - $j) / ($j + 1)}] }
        set s [expr {$s + $c * pow($p, $i) * pow(1 - $p, $n - $i)}]
    }
    return $s
}

# ---- the budget ---------------------------------------------------------------------
proc budget::run {} {
    variable SPLIT; variable D; variable ORDER; variable out
    set out {}; array unset D; set ORDER {}
    set SPLIT [read_split $::BUDGET_SPLIT $::SPEC_ROWS $::SPEC_READING]
    set t0 [t0ns]; set FS [fsns]; set vdd [dict get $::SPEC_GLOBAL vdd]; set vref [dict get $::DESIGN vref]
    set ok 1; set notes {}

    # -- sensitivities (reported)
    set sens {}
    lappend sens "### 1. A per-interval overhead common to every k, left uncompensated\n"
    lappend sens $budget::HEAD
    foreach d {0.1 0.2 0.5 1.0} { lappend sens [row_of "$d ns on every capacitor, both buses" [fig [W [list -overhead [ns $d]]]]] }
    lappend sens "\n### 2. An overhead that grows with k, as the comparator's ramp delay does (k/7 times the value at k = 7)\n"
    lappend sens $budget::HEAD
    foreach d {0.1 0.5 1.0 2.0} {
        set l {}; for {set k 0} {$k < $::bits} {incr k} { lappend l [ns [expr {$d * $k / 7.0}]] }
        lappend sens [row_of "0 to $d ns" [fig [W [list -overhead_k $l]]]]
    }
    lappend sens "\n### 3. An S/R interval gain mismatch g (every interval of bus S times 1 + g)\n"
    lappend sens $budget::HEAD
    foreach g {-0.02 -0.01 -0.005 0.0025 0.005 0.01} { lappend sens [row_of "g = [format %+.2f [expr {$g * 100}]] %" [fig [W [list -gain_s $g]]]] }
    # where code 0 is first lost (g > 0) and where a code inside is (g < 0), to 0.01 %
    set glo 0; set ghi 200
    while {$ghi - $glo > 1} { set m [expr {($glo + $ghi) / 2}]; if {[dict get [fig [W [list -gain_s [expr {$m / 10000.0}]]]] code0]} { set glo $m } else { set ghi $m } }
    set g_code0 [expr {$ghi / 10000.0}]
    set glo 0; set ghi 400
    while {$ghi - $glo > 1} { set m [expr {($glo + $ghi) / 2}]; if {[dict get [fig [W [list -gain_s [expr {-$m / 10000.0}]]]] missing] == 0} { set glo $m } else { set ghi $m } }
    set g_inside [expr {-$ghi / 10000.0}]
    lappend sens "\nCode 0 is first lost at g = [format %+.2f [expr {$g_code0 * 100}]] % (the bottom of the transfer moves by about -127 g LSB while the top stays); for g < 0 the first code inside the range is lost at g = [format %+.2f [expr {$g_inside * 100}]] %. Both found by bisection to 0.01 %.\n"
    lappend sens "### 4. One weight in error (both buses: they share the bank), by ±0.1 LSB\n"
    lappend sens $budget::HEAD
    set sw 0.0
    for {set k 0} {$k < $::bits} {incr k} {
        foreach s {1 -1} {
            set e [expr {$s * 0.1 * $t0}]
            set f [fig [W [list -weight [list S $k [ns $e] R $k [ns $e]]]]]
            lappend sens [row_of "C$k [expr {$s > 0 ? "+" : "-"}]0.1 LSB" $f]
            set sw [expr {max($sw, [dict get $f dnl] / 0.1)}]
        }
    }
    lappend sens "\nC7 is always the first capacitor of bus R, so an error in it only moves the whole transfer (an offset): it does not enter DNL or INL in this model. The worst DNL per LSB of one weight's error is [format %.3f $sw].\n"
    lappend sens "### 5. The delay from each TIn edge to the first capacitor of its bus\n"
    lappend sens $budget::HEAD
    foreach {lab o} [list "dR = 1 ns (leading edge to R's C7)" {-edge_delay_r 1} "dS = 1 ns (trailing edge to S's first capacitor)" {-edge_delay_s 1} \
            "dR = dS = 5 ns" {-edge_delay_r 5 -edge_delay_s 5} "dR = dS = 10 ns" {-edge_delay_r 10 -edge_delay_s 10}] {
        lappend sens [row_of $lab [fig [W $o]]]
    }
    set f0 [fig [W]]; set f10 [fig [W {-edge_delay_r 10 -edge_delay_s 10}]]
    set edge_slope [expr {([dict get $f10 done] - [dict get $f0 done]) * $FS / 10.0}]
    lappend sens "\nThe difference dR - dS only moves the transfer (T\[1\] and T\[255\] by (dR - dS)/T0): no DNL or INL, but code 0 or code 255 leaves 0 <= TIn <= T once it reaches one LSB. The common part moves the done edge by [format %.3f $edge_slope] ns per ns.\n"
    lappend sens "### 6. T0 moving while the overheads do not\n"
    lappend sens "The weights are compensated at the nominal T0 for per-step overheads o_k (interval 2^k T0 - o_k); then every interval scales with T0 by 1 + s and the overheads stay. Two profiles: o_k = 0.75 T0 at every k, and o_k = (0.75 + 0.25 k) T0, about the shape of a comparator's ramp delay plus the control's. With the delays tracking T0 (one reference sets both) the residual is zero and only the done edge moves.\n"
    lappend sens $budget::HEAD
    foreach prof {flat grow} {
        foreach s {-0.10 -0.05 0.05 0.10} {
            set o {}; set iv {}
            for {set k 0} {$k < $::bits} {incr k} {
                set ok_ [expr {$prof eq "flat" ? 0.75 * $t0 : (0.75 + 0.25 * $k) * $t0}]
                lappend o [ns $ok_]
                lappend iv [expr {((1 << $k) * $t0 - $ok_) * (1 + $s) + $ok_ - (1 << $k) * $t0}]
            }
            set w {}; set k 0
            foreach x $iv { lappend w S $k [ns $x] R $k [ns $x]; incr k }
            lappend sens [row_of "$prof, s = [format %+.0f [expr {$s * 100}]] %" [fig [W [list -weight $w]]]]
        }
    }
    foreach s {0.05 0.10} {
        set w {}
        for {set k 0} {$k < $::bits} {incr k} { set x [ns [expr {(1 << $k) * $t0 * $s}]]; lappend w S $k $x R $k $x }
        lappend sens [row_of "tracking, s = [format %+.0f [expr {$s * 100}]] %" [fig [W [list -weight $w]]]]
    }
    lappend sens "\nWith T0 long, the top codes lie beyond the specification's T (\"top lost\" above): that is the full-scale stretch row's concern, not a missing code of the converter's own range."

    # -- derived limits ---------------------------------------------------------
    # per-step delay residuals (comparators; control and switches) and the
    # weights' departure after compensation: the same kind of term
    set rc [residual_limit [share DNL cmp_residual] [share INL cmp_residual]]
    set rx [residual_limit [share DNL ctl_residual] [share INL ctl_residual]]
    set rp [residual_limit [share DNL parasitic] [share INL parasitic]]
    set step_slope_dnl [dict get $rc slope_dnl]; set step_slope_inl [dict get $rc slope_inl]
    derive cmp_residual [expr {[dict get $rc x] * 1e-9}] s "each k's comparator delay within ± this of its compensated value (T0 fixed): DNL [format %.3f [dict get $rc at dnl]], INL [format %.3f [dict get $rc at inl]] LSB at the limit over the step patterns (shares [share DNL cmp_residual] and [share INL cmp_residual])"
    derive cmp_residual_t0 [expr {[dict get $rc x] / $t0}] T0 "the same in T0 of the same corner, when one reference sets both T0 and the comparators' bias (the choice the next issues assume)"
    derive ctl_residual [expr {[dict get $rx x] * 1e-9}] s "each k's control and switch delay within ± this of its compensated value: DNL [format %.3f [dict get $rx at dnl]], INL [format %.3f [dict get $rx at inl]] LSB at the limit"
    derive weight_error [expr {[dict get $rp x] / $t0}] LSB "each weight's interval within ± this of 2^k T0 after compensation (parasitics left, rounding): DNL [format %.3f [dict get $rp at dnl]], INL [format %.3f [dict get $rp at inl]] LSB at the limit"
    # S/R: random at one sigma, systematic at its worst, the reference's settling
    set fg1 [fig [W {-gain_s 0.005}]]; set fg2 [fig [W {-gain_s -0.005}]]
    set g_dnl [expr {max([dict get $fg1 dnl], [dict get $fg2 dnl]) / 0.005}]
    set g_inl [expr {max([dict get $fg1 inl], [dict get $fg2 inl]) / 0.005}]
    set sig_g [expr {min([share DNL sr_random] / $g_dnl, [share INL sr_random] / $g_inl)}]
    set g_sys [expr {min([share DNL sr_systematic] / $g_dnl, [share INL sr_systematic] / $g_inl)}]
    set eps [expr {min([share DNL settling] / $g_dnl, [share INL settling] / $g_inl)}]
    set sig_src [design sigma_src]
    if {$sig_src >= $sig_g} { error "budget: the sources' sigma $sig_src takes the whole random S/R share $sig_g" }
    set sig_os [expr {$vref * sqrt(($sig_g ** 2 - $sig_src ** 2) / 2.0)}]
    derive sr_sigma $sig_g 1 "S/R interval ratio, one sigma of mismatch ([format %.1f $g_dnl] LSB of DNL and [format %.1f $g_inl] of INL per unit of g)"
    derive sr_systematic $g_sys 1 "S/R interval ratio away from 1 by design or layout, at the worst corner"
    derive src_sigma $sig_src 1 "IS/IR current ratio, one sigma (the sources' part of the random S/R share, a design allocation)"
    derive cmp_offset_sigma $sig_os V "each comparator's input offset, one sigma: VREF sqrt((sigma_g^2 - sigma_src^2)/2), VREF = $vref V"
    derive settle_error $eps 1 "T0 within ± this of its settled value from the leading edge of TIn on (taken as an S/R ratio error of the same size: R's first intervals run while the reference settles, S's come later)"
    # capacitor mismatch at one sigma: the worst DNL per LSB of one weight,
    # over the weights that enter (C0 .. C6: 2^7 - 1 units in all)
    set sig_u [expr {min([share DNL cap_random] / ($sw * sqrt(127.0)), [share INL cap_random] / (2.0 * $sw * sqrt(127.0)))}]
    derive unit_sigma $sig_u 1 "one unit capacitor's relative sigma: DNL about [format %.2f $sw] x sigma_u x sqrt(127) LSB at one sigma, INL about twice that"
    # the done edge: T0 spread, per-step residuals, the done path, edge delays
    set share_t0 [share "Done edge" t0_spread]
    set lo 0; set hi 5000
    while {$hi - $lo > 1} {
        set m [expr {($lo + $hi) / 2}]; set s [expr {$m / 10000.0}]
        set w {}
        for {set k 0} {$k < $::bits} {incr k} { set x [ns [expr {(1 << $k) * $t0 * $s}]]; lappend w S $k $x R $k $x }
        if {[dict get [fig [W [list -weight $w]]] done] <= $share_t0} { set lo $m } else { set hi $m }
    }
    set s_max [expr {$lo / 10000.0}]
    derive t0_spread_high $s_max 1 "T0 at most this fraction above nominal at every corner and supply: the done edge then stays within the share [share {Done edge} t0_spread] T (found by bisection to 0.01 %)"
    derive t0_spread_low $s_max 1 "T0 at most this fraction below nominal: no binding row limits it (DNL and INL are terminal-based); the same figure is kept for symmetry, within the full-scale stretch row's ±10 %"
    set wres [worst_over [step_patterns [expr {[dict get $rc x] + [dict get $rx x]}]]]
    set step_done [expr {[dict get $wres done] - [dict get $f0 done]}]
    if {$step_done > [share "Done edge" step_residual]} { set ok 0; lappend notes "the per-step residuals at their limits move the done edge by $step_done T, more than their share" }
    derive done_path [expr {[share "Done edge" done_path] * $::full_scale}] s "from the last completion to the done output"
    derive edge_common [expr {[share "Done edge" edge_common] * $FS / $edge_slope * 1e-9}] s "the common part of the delays from the TIn edges to the first capacitors ([format %.3f $edge_slope] ns of done edge per ns)"
    derive edge_diff [expr {[design edge_diff_t0] * $::T0}] s "|dR - dS|, an offset of the transfer (a design allocation, checked by the Monte Carlo run below)"
    # k = 0: the comparator's delay, the control's and the compensated C0 interval
    set k0o [design k0_overhead_t0]; set k0c [design k0_cmp_t0]
    derive cmp_k0_delay [expr {$k0c * $::T0}] s "the comparator's delay at the steepest ramp (k = 0), at every corner: its part of the k = 0 overhead ($k0o T0 in all)"
    derive ctl_step_delay [expr {($k0o - $k0c) * $::T0}] s "the control's and switch's per-step delay (the rest of the k = 0 overhead)"
    derive recovery [expr {(1.0 - $k0o) * $::T0}] s "the comparator's output low again after its bus restarts from the reset level, before the compensated C0 interval (T0 less the k = 0 overhead) can end"
    # energy: every block runs from EN to done; a full-scale conversion is done
    # at most (T + T)/2 + 0.1 T after the leading edge of TIn
    set en_lead [expr {[design en_lead_t0] * $::T0}]
    set done_lim [dict get $::SPEC_READING "Done edge" number]
    set t_act [expr {$en_lead + $::full_scale * (1 + $done_lim)}]
    derive en_lead $en_lead s "EN must rise at least this long before the leading edge of TIn (the datasheet's enable set-up time); the comparators and the reference settle meanwhile"
    derive enable_settle $en_lead s "every bias settled (the comparators' supply current within 10 % of its final value) within the enable set-up time"
    derive t_active $t_act s "the active time of a full-scale conversion charged to the energy row: the enable set-up time plus T plus the done edge's 0.1 T"
    set e_unit [expr {$vdd * $t_act}]
    derive cmp_active [expr {[share "Energy per full-scale conversion at tt" comparators] * 1e-12 / ([design cmp_count] * $e_unit)}] A "each comparator's supply current while active, at tt (energy share over two comparators, $vdd V, the active time)"
    set i_src [expr {[share "Energy per full-scale conversion at tt" sources] * 1e-12 / ([design src_count] * $e_unit)}]
    derive src_active $i_src A "each bus source's current while active, at tt"
    derive unit_cap_max [expr {$i_src * $::T0 / $vref}] F "the unit capacitor at most this: T0 = C_unit VREF / I, with I at its energy limit (sources running from EN to done)"
    derive unit_cap_max_gated [expr {[share "Energy per full-scale conversion at tt" sources] * 1e-12 / (255 * $vref * $vdd)}] F "the same if the sources were gated off between intervals (the bank's charge, 255 units to VREF from VDD, alone): not the choice assumed"
    derive ref_active [expr {[share "Energy per full-scale conversion at tt" reference] * 1e-12 / $e_unit}] A "the reference's supply current while active, at tt"
    derive ctl_energy [expr {[share "Energy per full-scale conversion at tt" control] * 1e-12}] J "the control's energy per full-scale conversion"
    derive sram_write_energy [expr {[share "Energy per full-scale conversion at tt" sram_write] * 1e-12}] J "one word write"
    # idle
    derive cmp_idle [expr {[share "Idle supply current" comparators] * 1e-9 / [design cmp_count]}] A "each comparator with EN low, at the worst corner"
    derive src_idle [expr {[share "Idle supply current" sources] * 1e-9 / [design src_count]}] A "each source with EN low"
    derive ref_idle [expr {[share "Idle supply current" reference] * 1e-9}] A "the reference with EN low"
    derive ctl_idle [expr {[share "Idle supply current" control] * 1e-9}] A "the control's leakage"
    derive sram_cell_idle [expr {[share "Idle supply current" sram] * 1e-9 / [design sram_cells]}] A "one bitcell's leakage (the SRAM's share over its [design sram_cells] cells; periphery leakage comes out of the same share)"

    # -- the Monte Carlo row: a fixed-seed sampled run of the loop with every
    # random term at its sigma limit and the systematic ones at their worst
    set mc {}
    set n40 [design mc_samples]; set nbig [design mc_big]
    seed [design mc_seed]
    set good40 0; set goodbig 0; set fails {}
    for {set i 1} {$i <= $nbig} {incr i} {
        set f [fig [mc_weights $sig_u $sig_src $sig_os $g_sys [expr {[design edge_diff_t0] * $t0}]]]
        if {[dict get $f allcodes]} {
            incr goodbig; if {$i <= $n40} { incr good40 }
        } elseif {[llength $fails] < 8} {
            lappend fails "sample $i: [dict get $f missing] missing inside, code 0 [expr {[dict get $f code0] ? {present} : {lost}}], top code [expr {[dict get $f codetop] ? {present} : {lost}}]"
        }
    }
    set p [expr {double($goodbig) / $nbig}]
    set pass36 [binom_at_least $n40 $p 36]
    set mcrow [dict get $::SPEC_READING "Monte Carlo samples with no missing code" number]
    if {$good40 < $mcrow} { set ok 0; lappend notes "the sampled Monte Carlo run keeps all codes in $good40 of $n40 samples, fewer than the row's $mcrow" }
    dict set mc good40 $good40; dict set mc goodbig $goodbig; dict set mc p $p; dict set mc pass36 $pass36; dict set mc fails $fails

    return [dict create ok $ok notes $notes sens $sens mc $mc g_code0 $g_code0 g_inside $g_inside sw $sw g_dnl $g_dnl g_inl $g_inl \
        step_slope_dnl $step_slope_dnl step_slope_inl $step_slope_inl edge_slope $edge_slope step_done $step_done wres $wres]
}

# ---- the report ---------------------------------------------------------------------
proc budget::commit {} {
    variable ROOT
    if {[catch {exec git -C $ROOT rev-parse --short HEAD} c]} { return "(no git commit readable)" }
    if {![catch {exec git -C $ROOT status --porcelain -- spec model} st] && [string trim $st] ne ""} { append c " with uncommitted changes in spec/ or model/" }
    return $c
}
proc budget::report {B} {
    variable SPLIT; variable D; variable ORDER; variable out
    set out {}
    set t0 [t0ns]
    p "# The converter's budget"
    p ""
    p "Generated by `make budget` (`tclsh model/budget.tcl -out doc/budget.md`) at commit [commit], from the specification table (spec/spec.tcl, copied from the team's readout request) and the split of spec/budget.tcl, through the behavioural model's loop (model/loop.tcl: terminal-based DNL and INL, missing codes, the done edge). Do not edit: every figure here is computed. T = [eng $::full_scale s], T0 = T/2^$::bits = [eng $::T0 s], 8 bits."
    p ""
    p "Conventions. A share is a part of a row's limit given to one block. Shares add linearly: systematic terms at their worst corner, random terms at one sigma (a part one sigma out still meets the row at its worst corner); the Monte Carlo row holds the random terms at their sampled yield. The rows are judged on the extracted converter over tt, ss and ff at -40 to 85 °C; the budget is what each block may spend of them. Residual patterns (a per-step delay or a weight moved by ±x, the same on both buses) are judged by their worst over the step patterns: the first m capacitors moved one way and the rest the other, m = 0 .. 8, both signs."
    p ""
    p "## Sensitivities"
    p ""
    p "Each line is one run of the loop on the ideal 8-bit weights with the departure named. DNL and INL in LSB, the done edge as the greatest (TC - (T + TIn)/2)/T over 0 <= TIn <= T (the row allows 0.1; the ideal converter gives [format %+.4f [dict get [fig [W]] done]]), T\[1\] and T\[255\] the first and last transitions in LSB (ideal: 1 and 255); code 0 and code 255 count as present when TIn = 0 and TIn = T give them."
    p ""
    foreach l [dict get $B sens] { p $l }
    p ""
    p "Worst over the step patterns, per ns of residual: DNL [format %.3f [dict get $B step_slope_dnl]] LSB, INL [format %.3f [dict get $B step_slope_inl]] LSB. Per unit of S/R gain g: DNL [format %.2f [dict get $B g_dnl]] LSB, INL [format %.2f [dict get $B g_inl]] LSB."
    p ""
    p "What follows for the choice of references: with the delays fixed while T0 moves, a spread s of T0 leaves a residual s o_k on every step; with o_k near 0.75 to 2.5 T0 and s = ±10 % that is 0.07 to 0.25 T0 (0.3 to 1 ns), several times the comparator's residual limit below. The delays must therefore track T0: one reference sets the charge current, the threshold and the comparators' bias, and the comparator's limit is read in T0 of the same corner. The next issues (the reference, the comparator) assume this."
    p ""
    p "## The split of each binding row"
    p ""
    foreach {row def} $SPLIT {
        set u [dict get $def unit]
        p "### $row (limit [dict get $def limit] $u)"
        p ""
        p "| term | block | share ($u) | what it covers |"
        p "|---|---|---|---|"
        foreach t [dict get $def terms] { lassign $t key block share why; p "| `$key` | $block | $share | $why |" }
        p "| sum | | [format %.4g [dict get $def sum]] | within the row's [dict get $def limit] $u |"
        p ""
    }
    p "Checked through the loop: both per-step residual shares at their limits ([eng [expr {[dv cmp_residual] + [dv ctl_residual]}] s] on every step, the worst step pattern) move the done edge by [format %+.4f [dict get $B step_done]] T, within the [share {Done edge} step_residual] T of \"step_residual\"."
    p ""
    p "### Monte Carlo samples with no missing code (at least 36 of 40)"
    p ""
    set mc [dict get $B mc]
    p "Not split by addition: the random terms are given as sigmas per block (below, derived from the random S/R and capacitor shares of DNL and INL), and a fixed-seed sampled run of the loop (seed [design mc_seed]) draws them: each of the 255 unit capacitors, the IS/IR ratio and the offsets of KS and KR, with the S/R ratio's systematic part at its limit and the edge-delay difference at its limit, both in the direction that loses code 0. A sample counts when every one of the 256 codes is present over 0 <= TIn <= T, code 0 and code 255 included."
    p ""
    p "- first [design mc_samples] samples: [dict get $mc good40] of [design mc_samples] keep every code (the row asks for at least 36);"
    p "- [design mc_big] samples of the same seed: [dict get $mc goodbig] keep every code, a yield per sample of [format %.3f [dict get $mc p]]; with that yield, 36 or more of 40 comes with probability [format %.3f [dict get $mc pass36]] (binomial)."
    foreach l [dict get $mc fails] { p "- a sample that loses a code (the first eight are listed): $l" }
    p ""
    p "### Routes for the S/R match"
    p ""
    p "Code 0 is lost at g = [format %+.2f [expr {[dict get $B g_code0] * 100}]] % and a code inside the range at g = [format %+.2f [expr {[dict get $B g_inside] * 100}]] % (sensitivity 3). The Monte Carlo row alone would allow a sigma of g of about [format %.2f [expr {[dict get $B g_code0] / 1.645 * 100}]] % (code 0 lost in 5 % of samples); a designed offset of the transfer's bottom (the edge-delay difference set so that code 0 is wider than one LSB, with the top code kept) would move that towards [format %.2f [expr {abs([dict get $B g_inside]) / 1.96 * 100}]] %, where both directions lose a code. Neither helps DNL: an S/R ratio g gives [format %.1f [dict get $B g_dnl]] g LSB of DNL whatever the offset, so the random S/R share of DNL ([share DNL sr_random] LSB at one sigma) is the binding term: sigma of g at most [format %.3f [expr {[dv sr_sigma] * 100}]] %. With [format %.2f [expr {[design sigma_src] * 100}]] % to the sources, each comparator's offset may be [eng [dv cmp_offset_sigma] V] at one sigma. Routes to it: input pair and mirror sized up (offset falls as one over the square root of the area; the issue that asked for this budget reports about 9.5 mV from 160 samples of today's comparator, a figure not rerun here, which would take about [format %.0f [expr {(9.5e-3 / [dv cmp_offset_sigma]) ** 2}]] times today's area, with its input capacitance on the bus and its delay), an offset-cancelled (auto-zeroed) comparator, which fits in the enable set-up time of [eng [dv en_lead] s] before each conversion, or an S/R trim. The choice is the comparator issue's; its limit is the offset sigma above."
    p ""
    p "## Derived cell limits"
    p ""
    p "Each limit below is what its share allows; spec/cells/*.tcl holds the limits that the checks judge, each naming the key it comes from, and tests/test_budget.tcl fails if one is looser than this table or than its row."
    p ""
    p "| key | value | unit | how |"
    p "|---|---|---|---|"
    foreach k $ORDER { lassign $D($k) v u why; p "| `$k` | [format %.6g $v] | $u | $why |" }
    p ""
    p "## Interface and the reference"
    p ""
    p "- Enable: EN rises at least [eng [dv en_lead] s] ([design en_lead_t0] T0) before the leading edge of TIn; that time is charged to the energy row (active time [eng [dv t_active] s] per full-scale conversion). The converter does not wake on TIn itself: a reference still settling then would move the first intervals (0.5 % of T0 over a 128 T0 interval is 0.64 LSB)."
    p "- The reference block (cells/reference: threshold VREF, the bias of the sources IS and IR, the comparators' bias currents) has these shares: T0 within +[format %.1f [expr {[dv t0_spread_high] * 100}]] % / -[format %.1f [expr {[dv t0_spread_low] * 100}]] % of nominal over the nine corners and 1.62 to 1.98 V; T0 settled within [format %.3f [expr {[dv settle_error] * 100}]] % from the leading edge of TIn; [eng [dv ref_active] A] active at tt; [eng [dv ref_idle] A] idle. Its VREF and bias movement with supply enter through T0 (charge current and threshold) and through the comparators' delays (bias), which must track T0 (above). How its T0 share is split between the corners and mismatch, and its other limits: spec/cells/reference.tcl."
    p ""
    set v [expr {[dict get $B ok] ? "the budget closes: every row's shares are within its limit and every derived check holds" : "the budget does NOT close: [join [dict get $B notes] {; }]"}]
    p "Verdict: $v."
    return [join $out \n]\n
}

proc budget::main {argv} {
    variable ROOT; variable D; variable ORDER
    set o [dict create -out {} -derived {}]
    if {[llength $argv] % 2} { puts stderr "budget.tcl: usage: tclsh model/budget.tcl ?-out FILE? ?-derived FILE?"; return 2 }
    foreach {k v} $argv { if {![dict exists $o $k]} { puts stderr "budget.tcl: unknown option '$k'"; return 2 }; dict set o $k $v }
    if {![info exists ::SPEC_READING]} {
        if {![llength [info procs ::load_spec]]} { uplevel #0 [list source [file join $ROOT flow lib.tcl]] }
        ::load_spec
    }
    if {![info exists ::BUDGET_SPLIT]} {
        if {[catch {uplevel #0 [list source -encoding utf-8 [file join $ROOT spec budget.tcl]]} e]} { puts stderr "budget.tcl: $e"; return 2 }
    }
    if {[catch {run} B]} { puts stderr "budget.tcl: $B"; return 2 }
    set text [report $B]
    if {[dict get $o -out] ne ""} {
        file mkdir [file dirname [dict get $o -out]]
        set f [open [dict get $o -out] w]; fconfigure $f -encoding utf-8; puts -nonewline $f $text; close $f
    } else { puts -nonewline $text }
    if {[dict get $o -derived] ne ""} {
        set d {}
        foreach k $ORDER { lappend d $k [lindex $D($k) 0] }
        file mkdir [file dirname [dict get $o -derived]]
        set f [open [dict get $o -derived] w]
        puts $f [list set BUDGET_DERIVED $d]
        puts $f [list set BUDGET_CLOSES [dict get $B ok]]
        close $f
    }
    puts stderr "budget: [expr {[dict get $B ok] ? {closes} : {does NOT close}}]"
    return [expr {[dict get $B ok] ? 0 : 1}]
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    catch { fconfigure stdout -encoding utf-8 }
    exit [budget::main $argv]
}
