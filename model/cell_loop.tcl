# cell_loop.tcl: a cell's per-step delays through the behavioural loop, per
# corner. For the comparator: its ramp delays at k = 0..7 (the figures that
# flow/check.tcl wrote to build/comparator/figures.tcl) are the per-step
# overheads of both buses; the weights are compensated for the delays at the
# compensation corner of spec/budget.tcl (tt 27 °C: interval 2^k T0 -
# delay_k there), T0 is held at its nominal value at every corner, and no
# other block's delay is added. Prints DNL, INL, missing codes and the done
# edge per corner and view, and writes them to build/CELL/loop.rpt.
#
#   tclsh model/cell_loop.tcl comparator ?-figures FILE? ?-out FILE?
#
# Exit 0 when it ran (the figures are reported here; the cell's limits are
# judged by flow/check.tcl), 2 when an input is missing or does not parse.

namespace eval cell_loop {
    variable HERE [file dirname [file normalize [info script]]]
    variable ROOT [file dirname [file dirname [file normalize [info script]]]]
}
if {![namespace exists ::mkweights]} { source [file join $cell_loop::HERE mkweights.tcl] }
if {![namespace exists ::loop]} { source [file join $cell_loop::HERE loop.tcl] }

# delays: a dict corner -> list of 8 delays in s (k = 0..7). Returns a list
# of {corner figures} with figures a dict (dnl_min dnl_max inl_min inl_max
# missing done), compensated at ref.
proc cell_loop::run {delays ref bits fs_ns} {
    if {![dict exists $delays $ref]} { error "no delays at the compensation corner $ref" }
    set t0 [expr {$fs_ns / double(1 << $bits)}]
    set comp [dict get $delays $ref]
    set out {}
    foreach corner [dict keys $delays] {
        set d [dict get $delays $corner]
        if {[llength $d] != $bits} { error "corner $corner: [llength $d] delays, not $bits" }
        set w {}
        for {set k 0} {$k < $bits} {incr k} {
            set x [format %.6f [expr {-[lindex $comp $k] * 1e9}]]
            lappend w S $k $x R $k $x
        }
        set ov [lmap x $d { format %.6f [expr {$x * 1e9}] }]
        set W [mkweights::make [list -bits $bits -full_scale [format %.6f $fs_ns] -weight $w -overhead_k $ov]]
        lappend out [list $corner [loop::figures [loop::analyse $W]]]
    }
    return $out
}

proc cell_loop::main {argv} {
    variable ROOT
    set cell [lindex $argv 0]
    if {$cell ne "comparator"} { puts stderr "cell_loop.tcl: usage: tclsh model/cell_loop.tcl comparator ?-figures FILE? ?-out FILE?"; return 2 }
    set o [dict create -figures [file join $ROOT build $cell figures.tcl] -out [file join $ROOT build $cell loop.rpt]]
    foreach {k v} [lrange $argv 1 end] { if {![dict exists $o $k]} { puts stderr "cell_loop.tcl: unknown option $k"; return 2 }; dict set o $k $v }
    if {![llength [info procs ::load_spec]]} { uplevel #0 [list source [file join $ROOT flow lib.tcl]] }
    ::load_spec
    uplevel #0 [list source -encoding utf-8 [file join $ROOT spec budget.tcl]]
    set ref [dict get $::BUDGET_DESIGN compensate_at]
    set ff [dict get $o -figures]
    if {![file exists $ff]} { puts stderr "cell_loop.tcl: no figures file $ff (make check CELL=$cell first)"; return 2 }
    if {[catch {uplevel #0 [list source $ff]} e] || ![info exists ::FIGURES($cell)]} { puts stderr "cell_loop.tcl: $ff does not give FIGURES($cell)"; return 2 }
    set lines {}
    lappend lines "== $cell: per-step delays through the behavioural loop (model/cell_loop.tcl)"
    lappend lines "   weights compensated for the delays at $ref; T0 held at its nominal value ([format %.4f [expr {$::T0 * 1e9}]] ns) at every corner; the comparator's ramp delays k = 0..7 alone are the per-step overheads (no control or switch delay); from [string map [list $ROOT/ {}] [file normalize $ff]]"
    lappend lines [format "%-5s %-8s %10s %10s %10s %10s %8s %12s" view corner "DNL min" "DNL max" "INL min" "INL max" missing "done edge/T"]
    # the views the check read (CI's short form reads the extracted one alone)
    set views {pex sch}
    if {[info exists ::FIGURES_RUN($cell)] && [dict exists $::FIGURES_RUN($cell) views]} { set views [lsort -decreasing [dict get $::FIGURES_RUN($cell) views]] }
    foreach view $views {
        set delays {}
        set corners {}
        foreach e [dict get $::FIGURES($cell) figures] {
            if {![regexp {^ramp_delay_k([0-9])$} [dict get $e figure] -> k]} { continue }
            if {![dict exists $e values $view]} { continue }
            foreach {c v} [dict get $e values $view] { dict set tmp $c $k $v; if {$c ni $corners} { lappend corners $c } }
        }
        if {![info exists tmp]} { puts stderr "cell_loop.tcl: no ramp delays for view $view in $ff"; return 2 }
        foreach c $corners {
            set l {}
            for {set k 0} {$k < $::bits} {incr k} {
                if {![dict exists $tmp $c $k]} { puts stderr "cell_loop.tcl: ramp_delay_k$k missing at $view $c"; return 2 }
                lappend l [dict get $tmp $c $k]
            }
            dict set delays $c $l
        }
        unset tmp
        if {[catch {run $delays $ref $::bits [expr {$::full_scale * 1e9}]} res]} { puts stderr "cell_loop.tcl: $res"; return 2 }
        foreach r $res {
            lassign $r c f
            lappend lines [format "%-5s %-8s %+10.3f %+10.3f %+10.3f %+10.3f %8d %+12.4f" $view $c \
                [dict get $f dnl_min] [dict get $f dnl_max] [dict get $f inl_min] [dict get $f inl_max] [dict get $f missing] [dict get $f done]]
        }
    }
    set text [join $lines \n]\n
    puts -nonewline $text
    file mkdir [file dirname [dict get $o -out]]
    set fh [open [dict get $o -out] w]; fconfigure $fh -encoding utf-8; puts -nonewline $fh $text; close $fh
    return 0
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    catch { fconfigure stdout -encoding utf-8 }
    exit [cell_loop::main $argv]
}
