# capcheck.tcl: what holds the parasitic capacitance of an extraction
# (flow/pex.tcl judges it; the bounds are spec/spec.tcl's PEX_CAP).
#
# Two terms, each judged net by net; either one failing fails the pex step:
#  kept      the netlist that ext2spice writes keeps the capacitance that
#            Magic's extraction found: each net's total in the netlist equals
#            the sum of the .ext file's capacitances on that net (its
#            capacitance to the substrate, counted for the substrate's net
#            too, and every coupling capacitance, counted for both nets)
#            within PEX_CAP kept (a fraction), or kept_floor_fF where that
#            is more. Any capacitor that ext2spice drops (a threshold, a
#            filter) shows here, on either side.
#  estimate  each net's total in the netlist lies within PEX_CAP estimate
#            (a fraction, either side) of an estimate made another way: the
#            GDS read by KLayout (flow/cap_estimate.drc: each net's
#            outlines, its plates over the nearest conductor below and its
#            edges facing other nets), turned into fF here with the kit's
#            nominal coefficients, read from the kit's Magic tech file (its
#            nominal capacitance block, the values of its cap_models
#            document). A loss in the extraction itself (what Magic's
#            `extract` computes, which the kept term takes as given) shows
#            here, past that bound. The supplies (PEX_CAP supplies) are
#            not judged in this term: the model has no well-to-substrate
#            term, and the fringe it sends to the substrate does not see
#            the supplies' wide rails, so their estimate is not close (see
#            spec/spec.tcl); a bench drives them with sources.
# Every reader fails loudly: a missing or garbled file, a net in one
# reading and not in the other, a layer the model has no coefficient for
# or a net the geometry could not name is a reason, never a pass.

namespace eval capcheck {}

# The kit's nominal capacitance coefficients from its Magic tech file: the
# default* lines of the extract section under a `variants` line that holds
# () (the nominal variant) or *. Returns a dict:
#   area,TYPE perim,TYPE {side,TYPE {cap offset}} over,TYPE,OTYPE
# (aF/um^2, aF/um); OTYPE allactive* is stored as `active`.
proc capcheck::coefficients {techfile} {
    if {![file exists $techfile]} { error "no tech file $techfile" }
    set f [open $techfile r]; set text [read $f]; close $f
    set out [dict create]
    set in 0; set nominal 0
    foreach line [split $text \n] {
        set l [string trim $line]
        if {!$in} { if {$l eq "extract"} { set in 1 }; continue }
        if {$l eq "end"} { break }
        if {[regexp {^variants\s+(.*)$} $l -> v]} {
            set nominal [expr {[string first "()" $v] >= 0 || $v eq "*"}]
            continue
        }
        if {!$nominal || ![string match default* $l]} { continue }
        regsub {#.*$} $l {} l
        set w [regexp -all -inline {\S+} $l]
        switch -- [lindex $w 0] {
            defaultareacap - defaultperimeter {
                if {[llength $w] != 4} { continue }
                lassign $w kw t - v
                if {![string is double -strict $v]} { error "$techfile: a value does not parse: $line" }
                set key [expr {$kw eq "defaultareacap" ? "area" : "perim"}]
                dict set out $key,$t $v
            }
            defaultsidewall {
                lassign $w - t - v off
                if {$off eq ""} { set off 0 }
                if {[llength $w] > 5 || ![string is double -strict $v] || ![string is double -strict $off]} { error "$techfile: a sidewall line does not parse: $line" }
                dict set out side,$t [list $v $off]
            }
            defaultoverlap {
                if {[llength $w] != 6} { continue }
                lassign $w - t - ot - v
                if {![string is double -strict $v]} { error "$techfile: a value does not parse: $line" }
                if {[string match allactive* $ot]} { set ot active }
                dict set out over,$t,$ot $v
            }
        }
    }
    if {![dict size $out]} { error "no nominal capacitance lines in $techfile" }
    return $out
}

# The tech file's type names of the model's layers
set capcheck::TYPE {poly *poly li allli m1 allm1 m2 allm2 m3 allm3 m4 allm4 m5 allm5}
set capcheck::BELOW {sd active ptap active ntap active poly allpolynonres li allli m1 allm1 m2 allm2 m3 allm3 m4 allm4}

# A coefficient, or an error naming what the tech file lacks
proc capcheck::coef {coefs key what} {
    if {![dict exists $coefs $key]} { error "the kit's tech file has no coefficient for $what ($key)" }
    return [dict get $coefs $key]
}

# Each net's estimated capacitance (fF) from the geometry lines that
# flow/cap_estimate.drc printed (TEXT) and the coefficients (COEFS). The
# terms, from their definitions:
#  plate     a net's area on a layer over the nearest conductor below that
#            belongs to another net: the overlap coefficient of the two
#            layers, counted for both nets; over its own net: none; over
#            nothing but the well or the substrate: the layer's area
#            coefficient, to the well's net or to the substrate's
#  fringe    the part of a net's outline on a layer that faces no other net
#            within the halo: the layer's perimeter coefficient, to the
#            substrate's net (none for the substrate's net itself)
#  sidewall  an edge facing the nearest edge of another net on the same
#            layer at distance d, over the length they face: cap / (d +
#            offset) per unit length, with the layer's sidewall values
#            (cap, offset) in the form the tech file gives them; each net's
#            lines count for that net (the other net's lines for it)
# Returns a dict: nets {NET fF ...} substrate NET
proc capcheck::estimate {text coefs} {
    variable TYPE; variable BELOW
    set nets {}; set sub ""; set done 0
    set c [dict create]; set face [dict create]; set perim {}
    set add {{c n v} { upvar 1 $c cc; dict set cc $n [expr {([dict exists $cc $n] ? [dict get $cc $n] : 0.0) + $v}] }}
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} { continue }
        switch -- [lindex $w 0] {
            NET { lappend nets [lindex $w 1]; dict set c [lindex $w 1] 0.0 }
            SUBSTRATE { set sub [lindex $w 1] }
            PERIM { lappend perim [lrange $w 1 end] }
            OVER {
                lassign $w - n ly b n2 a
                if {![dict exists $TYPE $ly]} { error "the estimate's geometry names a layer $ly the model has not" }
                if {$n2 eq "?"} { error "the estimate could not name the net under $n on $ly" }
                if {$n eq $n2} { continue }
                set t [dict get $TYPE $ly]
                if {$b in {sub nwell}} {
                    set k [capcheck::coef $coefs area,$t "$ly over the substrate"]
                } else {
                    if {![dict exists $BELOW $b]} { error "the estimate's geometry names a layer $b the model has not" }
                    set k [capcheck::coef $coefs over,$t,[dict get $BELOW $b] "$ly over $b"]
                }
                apply $add c $n [expr {$k * $a}]
                apply $add c $n2 [expr {$k * $a}]
            }
            SIDE {
                lassign $w - n ly n2 len d
                if {$n2 eq "?"} { error "the estimate could not name the net facing $n on $ly" }
                lassign [capcheck::coef $coefs side,[dict get $TYPE $ly] "the sidewall of $ly"] k off
                if {$d + $off <= 0} { error "sidewall of $n on $ly at distance $d: no value" }
                apply $add c $n [expr {$k * $len / ($d + $off)}]
                apply $add face $n,$ly $len
            }
            UNMODELLED { error "the layout has [lindex $w 2] shapes on [lindex $w 1], which the estimate has no terms for" }
            ESTIMATE_DONE { set done 1 }
            default { error "a line of the estimate's geometry does not parse: $line" }
        }
    }
    if {!$done} { error "the estimate's geometry has no ESTIMATE_DONE line: it did not finish" }
    if {![llength $nets]} { error "the estimate's geometry names no net" }
    if {$sub eq "" || $sub eq "?"} { error "the estimate found no substrate net (no p-tap)" }
    foreach p $perim {
        lassign $p n ly len
        # the substrate's own fringe ends on itself: no capacitance
        if {$n eq $sub} { continue }
        set t [dict get $TYPE $ly]
        set free [expr {$len - ([dict exists $face $n,$ly] ? [dict get $face $n,$ly] : 0.0)}]
        if {$free < 0} { set free 0.0 }
        set v [expr {$free * [capcheck::coef $coefs perim,$t "the fringe of $ly"]}]
        apply $add c $n $v
        apply $add c $sub $v
    }
    set out {}
    foreach n [lsort -dictionary [dict keys $c]] { lappend out $n [expr {[dict get $c $n] / 1000.0}] }
    return [dict create nets $out substrate $sub]
}

# The capacitance Magic's extraction found, per net, from a flat .ext file:
# each node's capacitance to the substrate (its `node` line, aF times the
# file's cscale), counted for that node and for the substrate's node, and
# each `cap` line, counted for both nodes. Returns a dict NET fF. A file
# with subcells (`use` lines), with no `substrate` line or with a node or
# cap line that does not parse is an error.
proc capcheck::found {extfile} {
    if {![file exists $extfile]} { error "no .ext file $extfile" }
    set f [open $extfile r]; set text [read $f]; close $f
    set cscale ""; set sub ""; set c [dict create]; set subsum 0.0
    set nodes {}
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            scale {
                set cscale [lindex $w 2]
                if {![string is double -strict $cscale]} { error "$extfile: the scale line does not parse: $line" }
            }
            use { error "$extfile has subcells (use lines): the found capacitance of a hierarchy is not summed here" }
            node - substrate {
                set n [string trim [lindex $w 1] \"]
                set v [lindex $w 3]
                if {$n eq "" || ![string is double -strict $v]} { error "$extfile: a node line does not parse: $line" }
                # the substrate's own line: its capacitance to itself, none
                if {[lindex $w 0] eq "substrate"} { set sub $n } else { lappend nodes [list $n $v] }
            }
            cap {
                if {[llength $w] != 4 || ![string is double -strict [lindex $w 3]]} { error "$extfile: a cap line does not parse: $line" }
                set a [string trim [lindex $w 1] \"]; set b [string trim [lindex $w 2] \"]
                foreach n [list $a $b] { dict set c $n [expr {([dict exists $c $n] ? [dict get $c $n] : 0.0) + [lindex $w 3]}] }
            }
        }
    }
    if {$cscale eq ""} { error "$extfile has no scale line" }
    if {$sub eq ""} { error "$extfile has no substrate line" }
    if {![llength $nodes]} { error "$extfile has no node lines" }
    foreach x $nodes {
        lassign $x n v
        foreach m [list $n $sub] { dict set c $m [expr {([dict exists $c $m] ? [dict get $c $m] : 0.0) + $v}] }
    }
    set out {}
    foreach n [lsort -dictionary [dict keys $c]] { lappend out $n [expr {[dict get $c $n] * $cscale / 1000.0}] }
    return $out
}

# The verdict of both terms. KEPT: the netlist's totals {NET fF}; FOUND:
# the .ext's {NET fF}; EST: the estimate's {NET fF}; BOUNDS: PEX_CAP.
# Returns a dict: lines (report lines) reasons (empty when both terms
# pass) least {NET ratio} greatest {NET ratio} (over the judged nets, the
# netlist's total over the estimate).
proc capcheck::verdict {kept found est bounds} {
    set ktol [dict get $bounds kept]; set kfloor [dict get $bounds kept_floor_fF]
    set etol [dict get $bounds estimate]; set supplies [dict get $bounds supplies]
    set lines {}; set reasons {}
    if {![dict size $kept]} { lappend reasons "the netlist has no capacitor" }
    foreach n [lsort -dictionary -unique [concat [dict keys $kept] [dict keys $found]]] {
        if {![dict exists $found $n]} { lappend reasons "net $n: in the netlist, not in what the extraction found"; continue }
        set f [dict get $found $n]
        lappend lines [format "cap_found_fF %s %.3f" $n $f]
        if {![dict exists $kept $n]} {
            if {abs($f) > $kfloor} { lappend reasons [format "net %s: the extraction found %.3f fF, the netlist keeps none" $n $f] }
            continue
        }
        set k [dict get $kept $n]
        set lim [expr {max($ktol * abs($f), $kfloor)}]
        if {abs($k - $f) > $lim} {
            lappend reasons [format "net %s: the netlist keeps %.4f fF of the %.4f fF the extraction found (%+.2f %%; within %.2f %% or %.3f fF)" $n $k $f [expr {$f != 0 ? 100.0 * ($k - $f) / $f : 0}] [expr {100.0 * $ktol}] $kfloor]
        }
    }
    set least {}; set greatest {}
    foreach n [lsort -dictionary -unique [concat [dict keys $kept] [dict keys $est]]] {
        if {$n in $supplies} { continue }
        if {![dict exists $est $n]} { lappend reasons "net $n: no estimate from the layout (an unnamed or unlabelled net, or one the estimate does not see)"; continue }
        if {![dict exists $kept $n]} { lappend reasons [format "net %s: estimated %.3f fF from the layout, no capacitance in the netlist" $n [dict get $est $n]]; continue }
        set e [dict get $est $n]; set k [dict get $kept $n]
        if {$e <= 0} { lappend reasons "net $n: the estimate is [format %.4f $e] fF: nothing to judge against"; continue }
        set r [expr {$k / $e}]
        lappend lines [format "cap_estimate_fF %s %.3f %.3f" $n $e $r]
        if {abs($r - 1.0) > $etol} {
            lappend reasons [format "net %s: %.3f fF extracted against %.3f fF estimated from the layout (%.1f %% of it; within %.0f %% either side)" $n $k $e [expr {100.0 * $r}] [expr {100.0 * $etol}]]
        }
        if {$least eq {} || $r < [lindex $least 1]} { set least [list $n $r] }
        if {$greatest eq {} || $r > [lindex $greatest 1]} { set greatest [list $n $r] }
    }
    if {$least eq {}} { lappend reasons "no net judged against the estimate" }
    return [dict create lines $lines reasons $reasons least $least greatest $greatest]
}
