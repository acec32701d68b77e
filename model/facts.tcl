# facts.tcl: the facts of the dissertation's section 4.1, recomputed from the
# event model (model/stb.tcl) with ideal weights, for n = 1 .. 12 bits at the
# specification's full scale T = 1 µs (T0 = T / 2^n).
#
#   tclsh model/facts.tcl ?-out FILE? ?-bits "1 2 .. 12"?
#
# 2a  the code is floor(TIn/T0) at every code centre, at every code edge and
#     one tick either side of it;
# 2b  TR from the model equals eq. 4.13, T/2 + TIn/2 + tBHf, with tBHf from
#     its definition (the quantisation error of TIn/2 on the n-1 upper bits
#     with halved weights: tBHf = T0 floor(TIn / 2T0) - TIn/2), and tBHf
#     agrees with eq. 4.10 and lies in (-T0, 0] (eqs. 4.11, 4.12); TS agrees
#     with eq. 4.20 and TC with eq. 4.26;
# 2c  TR never exceeds (T + TIn)/2: on every code edge and one tick either side
#     and on 10,000 TIn drawn with a fixed seed, for each n;
# 2d  the largest gap (T + TIn)/2 - TR, as a fraction of T, for each n, from
#     eq. 4.13 and from the model, over the same points; the request's
#     requirement is under 1 % from n = 7 up (and the table shows it over 1 %
#     below). The gap rises with slope 1/2 and falls at every even code edge,
#     so its greatest value over the ticks lies one tick below an even code
#     edge: those points are in the set;
# 2e  TC_min, TC_max and the mean TC over 0 <= TIn < T, exactly, against the
#     limits of eqs. 4.28 to 4.30 (T/2, T and 3T/4); eq. 4.26 puts TC between
#     (T + TIn)/2 - T0 and (T + TIn)/2 - T0/2, so each is to lie within one T0
#     below its limit.
# Every comparison is on integers (doubled ticks where a half appears).
# Prints one 'fact <id> PASS|FAIL <detail>' line a fact, and the tables; with
# -out it writes the same lines to FILE.

namespace eval facts { variable HERE [file dirname [file normalize [info script]]] }
if {![namespace exists ::stb]} { source [file join $facts::HERE stb.tcl] }

# A fixed-seed integer generator (64-bit linear congruential, Knuth's MMIX
# constants); draws uniform integers in [0, m).
proc facts::lcg_seed {s} { variable X $s }
proc facts::lcg_draw {m} {
    variable X
    set X [expr {(6364136223846793005 * $X + 1442695040888963407) & 0xFFFFFFFFFFFFFFFF}]
    return [expr {(($X >> 1) * $m) >> 63}]
}

proc facts::floordiv {a b} { return [expr {$a / $b}] }   ;# Tcl's / floors for integers

# The criteria, exact. 2d: a gap (in doubled ticks) under 1 % of T, the
# request's requirement 1. 2e: x within one T0 below lim, lim - t0 <= x <= lim
# (all three in the same scale).
proc facts::under_one_percent {gap2 FS} { expr {100 * $gap2 < 2 * $FS} }
proc facts::within_one_below {x lim t0} { expr {$x <= $lim && $x >= $lim - $t0} }

# The points of one n: centres, edges and one tick either side (kind, tin).
proc facts::points {N t0 FS} {
    set pts {}
    for {set c 0} {$c < $N} {incr c} { lappend pts centre [expr {$c * $t0 + $t0 / 2}] }
    lappend pts edge 0 edge 1
    for {set c 1} {$c < $N} {incr c} {
        set e [expr {$c * $t0}]
        lappend pts edge [expr {$e - 1}] edge $e edge [expr {$e + 1}]
    }
    lappend pts edge [expr {$FS - 1}]
    return $pts
}

proc facts::run {bitsl nrand seed} {
    set FS [::stb::ns_to_ticks 1000]
    set res [dict create]
    set bad [dict create 2a {} 2b {} 2c {} 2d {} 2e {}]
    set t2d {}; set t2e {}
    foreach n $bitsl {
        set N [expr {1 << $n}]
        set t0 [expr {$FS >> $n}]
        if {$t0 << $n != $FS || $t0 % 2} { error "T0 is not a whole even number of ticks at n = $n" }
        set W [::stb::ideal_weights $n $t0]
        lcg_seed [expr {$seed + $n}]
        set pts [points $N $t0 $FS]
        for {set i 0} {$i < $nrand} {incr i} { lappend pts random [lcg_draw $FS] }
        set gap_eq -1; set gap_eq_t {}; set gap_mod -1; set gap_mod_t {}
        set cnt(a) 0; set cnt(b) 0; set cnt(c) 0
        foreach {kind tin} $pts {
            set r [::stb::convert $W $tin 0]
            set B [dict get $r code]
            set TR [dict get $r TR]; set TS [dict get $r TS]; set TC [dict get $r TC]
            # 2a
            if {$kind ne "random"} {
                incr cnt(a)
                set want [floordiv $tin $t0]
                if {$B != $want} { dict lappend bad 2a "n=$n TIn=$tin ticks: code $B, floor $want" }
            }
            # 2b: doubled: 2 tBHf = 2 T0 floor(TIn / 2T0) - TIn
            incr cnt(b)
            set tbhf2 [expr {2 * $t0 * [floordiv $tin [expr {2 * $t0}]] - $tin}]
            if {2 * $TR != $FS + $tin + $tbhf2} { dict lappend bad 2b "n=$n TIn=$tin: 2TR = [expr {2*$TR}], eq. 4.13 gives [expr {$FS + $tin + $tbhf2}]" }
            set tB [expr {$B * $t0 - $tin}]
            set b0 [expr {$B & 1}]
            set eq410 [expr {$b0 ? $tB - $t0 : $tB}]   ;# 2 tBHf by eq. 4.10
            if {$eq410 != $tbhf2} { dict lappend bad 2b "n=$n TIn=$tin: eq. 4.10 gives 2tBHf = $eq410, the definition $tbhf2" }
            if {!($tbhf2 <= 0 && $tbhf2 > -2 * $t0)} { dict lappend bad 2b "n=$n TIn=$tin: tBHf outside (-T0, 0]" }
            if {2 * $TS != $FS + $tin - 2 * $t0 - $tbhf2} { dict lappend bad 2b "n=$n TIn=$tin: TS differs from eq. 4.20" }
            if {2 * $TC != $FS + $tin + min(-2 * $t0 - $tbhf2, $tbhf2)} { dict lappend bad 2b "n=$n TIn=$tin: TC differs from eq. 4.26" }
            # 2c: TR <= (T + TIn)/2 on edges and random points
            if {$kind ne "centre"} {
                incr cnt(c)
                if {2 * $TR > $FS + $tin} { dict lappend bad 2c "n=$n TIn=$tin: TR exceeds (T + TIn)/2" }
            }
            # 2d: gaps (doubled ticks)
            set g_eq [expr {-$tbhf2}]
            set g_mod [expr {$FS + $tin - 2 * $TR}]
            if {$g_eq > $gap_eq} { set gap_eq $g_eq; set gap_eq_t $tin }
            if {$g_mod > $gap_mod} { set gap_mod $g_mod; set gap_mod_t $tin }
        }
        # gap / T as a fraction: (doubled gap) / (2 T)
        set frac_eq [expr {double($gap_eq) / (2.0 * $FS)}]
        set frac_mod [expr {double($gap_mod) / (2.0 * $FS)}]
        # exact: under 1 % <=> 100 * gap2 < 2 T
        set under_eq [under_one_percent $gap_eq $FS]
        set under_mod [under_one_percent $gap_mod $FS]
        set want_under [expr {$n >= 7}]
        if {$under_eq != $want_under || $under_mod != $want_under} {
            dict lappend bad 2d "n=$n: largest gap [format %.4f [expr {100 * $frac_eq}]] % of T (eq. 4.13), [format %.4f [expr {100 * $frac_mod}]] % (model): [expr {$want_under ? {not under} : {not over}}] 1 %"
        }
        lappend t2d [list $n $frac_eq $frac_mod $gap_eq_t $under_eq $cnt(a) $cnt(b) $cnt(c)]
        # 2e: exact TC_min, TC_max and the mean over 0 <= TIn < T
        set tcmin {}; set tcmax {}; set sum2 0
        for {set c 0} {$c < $N} {incr c} {
            set p [expr {$c * $t0}]; set q [expr {$p + $t0}]
            set r [::stb::convert $W $p 0]
            set a [expr {[dict get $r TS] - $p}]; set b [dict get $r TR]
            set rq [::stb::convert $W [expr {$q - 1}] 0]
            if {[dict get $rq TR] != $b || [dict get $rq TS] - ($q - 1) != $a} { dict lappend bad 2e "n=$n: path changes inside code $c" }
            set lo [expr {min($p + $a, $b)}]
            set hi [expr {min($q - 1 + $a, $b)}]
            if {$tcmin eq {} || $lo < $tcmin} { set tcmin $lo }
            if {$tcmax eq {} || $hi > $tcmax} { set tcmax $hi }
            # 2 * integral of min(x + a, b) over [p, q)
            set xb [expr {$b - $a}]
            if {$xb >= $q} {
                incr sum2 [expr {($q + $a) ** 2 - ($p + $a) ** 2}]
            } elseif {$xb <= $p} {
                incr sum2 [expr {2 * $b * $t0}]
            } else {
                incr sum2 [expr {($xb + $a) ** 2 - ($p + $a) ** 2 + 2 * $b * ($q - $xb)}]
            }
        }
        # differences from the limits, in T0 (mean = sum2 / 2T)
        set dmin [expr {double(2 * $tcmin - $FS) / (2 * $t0)}]
        set dmax [expr {double($tcmax - $FS) / $t0}]
        set dmean [expr {double(2 * $sum2 - 3 * $FS * $FS) / (4.0 * $FS * $t0)}]
        # within one T0 below each limit, exactly
        set ok_min [within_one_below [expr {2 * $tcmin}] $FS [expr {2 * $t0}]]
        set ok_max [within_one_below $tcmax $FS $t0]
        set ok_mean [within_one_below [expr {2 * $sum2}] [expr {3 * $FS * $FS}] [expr {4 * $FS * $t0}]]
        if {!($ok_min && $ok_max && $ok_mean)} {
            dict lappend bad 2e "n=$n: TC_min [format %+.4f $dmin] T0, TC_max [format %+.4f $dmax] T0, mean [format %+.4f $dmean] T0 from eqs. 4.28-4.30"
        }
        lappend t2e [list $n [expr {double($tcmin) / $FS}] [expr {double($tcmax) / $FS}] [expr {double($sum2) / (2.0 * $FS * $FS)}] $dmin $dmax $dmean]
    }
    return [dict create bad $bad t2d $t2d t2e $t2e nrand $nrand seed $seed bits $bitsl]
}

proc facts::lines {R} {
    set out {}
    set names {
        2a "code = floor(TIn/T0) at every code centre, edge and one tick either side"
        2b "TR from the event model equals eq. 4.13 (tBHf from its definition; eq. 4.10, 4.11, 4.12, 4.20 and 4.26 too)"
        2c "TR never exceeds (T + TIn)/2 (every code edge and one tick either side, and random TIn)"
        2d "largest gap between eq. 4.13 and (T + TIn)/2 under 1 % of T from n = 7 up, over 1 % below"
        2e "TC_min, TC_max and mean TC within one T0 below eqs. 4.28, 4.29, 4.30"
    }
    foreach {id text} $names {
        set b [dict get $R bad $id]
        if {[llength $b]} {
            lappend out "fact $id FAIL $text: [llength $b] mismatches, first: [lindex $b 0]"
        } else {
            lappend out "fact $id PASS $text"
        }
    }
    lappend out "info bits [dict get $R bits] random [dict get $R nrand] seed [dict get $R seed]"
    foreach r [dict get $R t2d] {
        lassign $r n fe fm t ue ca cb cc
        lappend out [format "table2d %d %.6f %.6f %s %d %d %d" $n [expr {100 * $fe}] [expr {100 * $fm}] [expr {$ue ? "under" : "over"}] $ca $cb $cc]
    }
    foreach r [dict get $R t2e] {
        lassign $r n mn mx mean dmin dmax dmean
        lappend out [format "table2e %d %.8f %.8f %.8f %+.4f %+.4f %+.4f" $n $mn $mx $mean $dmin $dmax $dmean]
    }
    return $out
}

proc facts::main {argv} {
    set opt [dict create -out {} -bits {1 2 3 4 5 6 7 8 9 10 11 12} -random 10000 -seed 1]
    if {[llength $argv] % 2} { puts stderr "facts.tcl: options come in pairs"; return 2 }
    foreach {o v} $argv {
        if {![dict exists $opt $o]} { puts stderr "facts.tcl: unknown option '$o'"; return 2 }
        dict set opt $o $v
    }
    set R [run [dict get $opt -bits] [dict get $opt -random] [dict get $opt -seed]]
    set L [lines $R]
    puts [join $L \n]
    if {[dict get $opt -out] ne ""} {
        file mkdir [file dirname [dict get $opt -out]]
        set f [open [dict get $opt -out] w]; puts $f [join $L \n]; close $f
    }
    foreach l $L { if {[string match "fact * FAIL *" $l]} { return 1 } }
    return 0
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [facts::main $argv]
}
