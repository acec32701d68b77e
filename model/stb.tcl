# stb.tcl: event-driven behavioural model of the successive-time-balancing
# (STB) conversion, after the dissertation "A clockless successive time
# balancing time-to-digital converter", sections 3.2 and 3.3.
#
# Time is an integer count of ticks (1 tick = 2^-16 fs, so that T0 = 1 µs/2^n
# is a whole number of ticks for every n up to 16); nothing inside the event
# loop is floating point. Numbers given in ns are turned into ticks exactly
# (rounded half to even only where a number is finer than one tick).
#
# The model, as the project fixes it (model/README.md says the same):
# - capacitors are handed out strictly from the largest: C(n-1), C(n-2) .. C0;
# - at the leading edge of TIn (time 0) bus R takes C(n-1), which starts
#   charging after the edge delay dR;
# - the trailing edge (time TIn) is bus S's first request, taken at TIn + dS
#   (dS: the delay from the trailing edge to S's first capacitor starting);
# - a capacitor Ck on bus X that starts at t reaches the threshold at
#   t + interval(X,k) and completes at t + interval(X,k) + overhead(X,k): at
#   that moment the bus asks for the next largest unused capacitor, which
#   starts then; requests are served in time order, R first on a tie;
# - the bit rules of sections 3.2 and 3.3 come to: for k >= 1, bk = 1 when
#   C(k-1) goes to bus R and 0 when it goes to bus S; bk is decided by the
#   request that receives C(k-1);
# - a bus that asks when no capacitor is left has finished; the first bus to
#   finish ends the conversion (TC, the done time) and decides b0 as if a
#   capacitor C(-1) existed and went to it: b0 = 1 if that bus is R;
# - TR and TS are the times at which R and S would finish: R's edge delay plus
#   interval and overhead of every capacitor R took; TIn, S's edge delay and
#   the same sums for S. TC = min(TR, TS).
# With ideal weights (interval 2^k T0, no overhead, no edge delay) this gives
# floor(TIn/T0) (fact 2a of model/README.md).

namespace eval stb {
    variable TICKS_PER_NS [expr {65536 * 1000000}]
    variable FS_PER_TICK_DEN 65536
}

# ---- numbers ----------------------------------------------------------------
# An integer written in decimal, leading zeros allowed (Tcl 8.6 would read
# "010" as octal).
proc stb::dec_int {s} {
    set t [string trimleft $s 0]
    if {$t eq ""} { return 0 }
    return $t
}

# Parses a decimal number (optional sign, fraction, exponent) into an exact
# rational {num den} with den > 0. Error on anything else.
proc stb::parse_rational {s} {
    if {![regexp {^([+-]?)([0-9]*)(?:\.([0-9]*))?(?:[eE]([+-]?[0-9]+))?$} $s -> sign ip fp ex]} {
        error "not a decimal number: '$s'"
    }
    if {$ip eq "" && $fp eq ""} { error "not a decimal number: '$s'" }
    if {$ex eq ""} { set ex 0 }
    set ex [expr {[string index $ex 0] eq "-" ? -[dec_int [string range $ex 1 end]] : [dec_int [string trimleft $ex +]]}]
    if {abs($ex) > 40} { error "exponent out of range: '$s'" }
    set mant [dec_int "$ip$fp"]
    set e10 [expr {$ex - [string length $fp]}]
    if {$sign eq "-"} { set mant [expr {-$mant}] }
    if {$e10 >= 0} { return [list [expr {$mant * 10**$e10}] 1] }
    return [list $mant [expr {10**(-$e10)}]]
}

# num/den rounded to the nearest integer, halves to even.
proc stb::round_half_even {num den} {
    if {$den <= 0} { error "bad denominator $den" }
    set q [expr {$num / $den}]          ;# floor division in Tcl
    set r [expr {$num - $q * $den}]     ;# 0 <= r < den
    if {2 * $r > $den || (2 * $r == $den && $q % 2 != 0)} { incr q }
    return $q
}

# ns (a decimal string) -> ticks (integer)
proc stb::ns_to_ticks {s} {
    variable TICKS_PER_NS
    lassign [parse_rational $s] num den
    return [round_half_even [expr {$num * $TICKS_PER_NS}] $den]
}

# ticks -> ns, exact decimal (no trailing zeros)
proc stb::ticks_to_ns {t} {
    # t / (2^16 * 1e6) ns = t * 5^16 / 10^22 ns
    set neg [expr {$t < 0}]
    set m [expr {abs($t) * 5**16}]
    set ip [expr {$m / 10**22}]
    set fp [expr {$m % 10**22}]
    set s $ip
    if {$fp != 0} {
        set f [format %022s $fp]
        set f [string map {" " 0} $f]
        append s . [string trimright $f 0]
    }
    return [expr {$neg ? "-$s" : $s}]
}

# ---- weights ------------------------------------------------------------------
# A weights dict: bits, full_scale (ticks), iS iR oS oR (lists indexed by k,
# ticks), dS dR (ticks). Ideal weights: interval 2^k T0, nothing else.
proc stb::ideal_weights {bits t0} {
    set i [lmap k [lseq $bits] {expr {$t0 << $k}}]
    set z [lrepeat $bits 0]
    return [dict create bits $bits full_scale [expr {$t0 << $bits}] iS $i iR $i oS $z oR $z dS 0 dR 0]
}
proc stb::lseq {n} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l $i }; return $l }

# ---- the conversion ---------------------------------------------------------
# The code only (the loop calls this many times).
proc stb::code {W tin} {
    set n [dict get $W bits]
    set iS [dict get $W iS]; set iR [dict get $W iR]
    set oS [dict get $W oS]; set oR [dict get $W oR]
    set k [expr {$n - 1}]
    set rReq [expr {[dict get $W dR] + [lindex $iR $k] + [lindex $oR $k]}]
    set sReq [expr {$tin + [dict get $W dS]}]
    set code 0
    for {set c [expr {$n - 2}]} {$c >= 0} {incr c -1} {
        if {$rReq <= $sReq} {
            set code [expr {$code | (1 << ($c + 1))}]
            set rReq [expr {$rReq + [lindex $iR $c] + [lindex $oR $c]}]
        } else {
            set sReq [expr {$sReq + [lindex $iS $c] + [lindex $oS $c]}]
        }
    }
    if {$rReq <= $sReq} { set code [expr {$code | 1}] }
    return $code
}

# The whole conversion: a dict with code, bits (b(n-1)..b0 as a string),
# TR, TS, TC (ticks), decided (per bit, from b(n-1) down: {k b t bus what}),
# and, if wanted, the trace (time-ordered {t bus event}).
proc stb::convert {W tin {want_trace 1}} {
    set n [dict get $W bits]
    foreach v {iS iR oS oR dS dR} { set $v [dict get $W $v] }
    set trace {}
    set k [expr {$n - 1}]
    # bus state: the capacitor it holds (-1: none), when it started, when it asks next
    set cap(R) $k; set start(R) $dR
    set req(R) [expr {$dR + [lindex $iR $k] + [lindex $oR $k]}]
    set cap(S) -1; set start(S) {}
    set req(S) [expr {$tin + $dS}]
    if {$want_trace} {
        lappend trace [list 0 R "leading edge: C$k goes to R"] [list $dR R "start C$k"] \
            [list [expr {$dR + [lindex $iR $k]}] R "threshold C$k"] [list $tin S "trailing edge"]
    }
    set decided {}
    set bitv [lrepeat $n 0]
    set nxt [expr {$n - 2}]
    while 1 {
        set X [expr {$req(R) <= $req(S) ? "R" : "S"}]
        set t $req($X)
        set what [expr {$cap($X) >= 0 ? "$X completes C$cap($X)" : "S asks at the trailing edge"}]
        set b [expr {$X eq "R" ? 1 : 0}]
        if {$nxt >= 0} {
            lset bitv [expr {$nxt + 1}] $b
            lappend decided [list [expr {$nxt + 1}] $b $t $X "$what; C$nxt goes to $X"]
            set cap($X) $nxt; set start($X) $t
            set i [lindex [set i$X] $nxt]; set o [lindex [set o$X] $nxt]
            set req($X) [expr {$t + $i + $o}]
            if {$want_trace} {
                lappend trace [list $t $X "$what; start C$nxt"] [list [expr {$t + $i}] $X "threshold C$nxt"]
            }
            incr nxt -1
        } else {
            lset bitv 0 $b
            lappend decided [list 0 $b $t $X "$what; no capacitor left: $X finishes first (C-1 would go to $X)"]
            if {$want_trace} { lappend trace [list $t $X "$what; no capacitor left: done"] }
            break
        }
    }
    set code 0
    for {set j 0} {$j < $n} {incr j} { if {[lindex $bitv $j]} { set code [expr {$code | (1 << $j)}] } }
    set bits [join [lreverse $bitv] ""]
    set TC $t
    # keep only trace events up to the end of the conversion, time-ordered
    # (lsort is a stable merge sort: an event listed earlier stays earlier on a tie)
    if {$want_trace} {
        set trace [lsort -integer -index 0 [lmap e $trace {expr {[lindex $e 0] <= $TC ? $e : [continue]}}]]
    }
    return [dict create code $code bits $bits TR $req(R) TS $req(S) TC $TC decided $decided trace $trace]
}

# ---- command line -------------------------------------------------------------
# tclsh model/stb.tcl -bits N -tin NS ?-t0 NS? ?-weights FILE? ?-trace 0|1?
proc stb::usage_error {msg} {
    puts stderr "stb.tcl: $msg (usage: tclsh model/stb.tcl -bits N -tin NS ?-t0 NS? ?-weights FILE? ?-trace 0|1?)"
    exit 2
}
proc stb::main {argv} {
    set opt [dict create -bits {} -tin {} -t0 {} -weights {} -trace 1]
    if {[llength $argv] % 2} { usage_error "options come in pairs" }
    foreach {o v} $argv {
        if {![dict exists $opt $o]} { usage_error "unknown option '$o'" }
        dict set opt $o $v
    }
    set tin_s [dict get $opt -tin]
    if {$tin_s eq ""} { usage_error "-tin is required" }
    if {[catch {ns_to_ticks $tin_s} tin]} { usage_error "TIn '$tin_s' is not a number" }
    if {$tin < 0 || [string match -* [string trim $tin_s]]} { usage_error "TIn '$tin_s' is negative" }
    set bits [dict get $opt -bits]
    if {$bits ne "" && (![string is integer -strict $bits] || $bits < 1 || $bits > 16)} {
        usage_error "bits '$bits' is outside 1..16"
    }
    if {[dict get $opt -trace] ni {0 1}} { usage_error "-trace is 0 or 1" }
    if {[dict get $opt -weights] ne ""} {
        source [file join [file dirname [file normalize [info script]]] weights.tcl]
        if {[catch {weights::read_file [dict get $opt -weights]} W]} { usage_error $W }
        if {$bits ne "" && $bits != [dict get $W bits]} { usage_error "-bits $bits differs from the weights file's [dict get $W bits]" }
        set bits [dict get $W bits]
    } else {
        if {$bits eq ""} { usage_error "-bits is required" }
        if {[dict get $opt -t0] ne ""} {
            if {[catch {ns_to_ticks [dict get $opt -t0]} t0] || $t0 <= 0} { usage_error "T0 '[dict get $opt -t0]' is not a positive number" }
        } else {
            # the specification's full scale, 1 µs, over 2^bits
            set t0 [expr {[ns_to_ticks 1000] >> $bits}]
        }
        set W [ideal_weights $bits $t0]
    }
    set r [convert $W $tin [dict get $opt -trace]]
    puts "bits $bits"
    puts "full_scale_ns [ticks_to_ns [dict get $W full_scale]]"
    if {[dict get $opt -weights] eq ""} { puts "t0_ns [ticks_to_ns $t0]" }
    puts "tin_ns [ticks_to_ns $tin]"
    puts "code [dict get $r code]"
    puts "word [dict get $r bits]"
    foreach d [dict get $r decided] {
        lassign $d k b t bus what
        puts "bit b$k $b decided at [ticks_to_ns $t] ns by bus $bus: $what"
    }
    foreach v {TR TS TC} { puts "${v}_ns [ticks_to_ns [dict get $r $v]]" }
    foreach e [dict get $r trace] {
        lassign $e t bus ev
        puts "event [ticks_to_ns $t] $bus $ev"
    }
    return 0
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [stb::main $argv]
}
