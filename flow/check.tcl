# check.tcl CELL CORNERS ?-sim DIR? ?-report FILE? ?-views "sch pex"? ?-judged pex? ?-only B1,B2? ?-best FILE?
# Reads the RESULT lines that the benches of sim.tcl printed and holds each
# figure of CELL against its limit in spec/spec.tcl, worst over the corners.
# The judged view is the extracted layout (pex); schematic figures are printed
# beside. Exit 0 only if every run ran clean, every expected figure was read
# and every judged figure meets its limit. A missing run, folder or corner, a
# non-zero exit, an ngspice error or abort, an unparsed RESULT line, a figure
# missing or given twice: each is a failure, never a pass or a zero.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] judge.tcl]
load_spec

set args $argv; set simdir ""; set report ""; set only ""; set bestfile ""
# -views/-judged: a schematic-only run (a fault planted in the schematic) is
# judged on the schematic; the sign-off judges the extracted layout.
while {[set i [lsearch -glob $args -*]] >= 0} {
    set opt [lindex $args $i]; set val [lindex $args $i+1]
    set args [lreplace $args $i $i+1]
    switch -- $opt {
        -sim { set simdir $val } -report { set report $val }
        -views { set VIEWS $val } -judged { set JUDGED_VIEW $val }
        -only { set only [split $val ,] }
        -best { set bestfile $val }
        default { puts stderr "unknown option $opt"; exit 2 }
    }
}
lassign $args cell cornerset
if {$cell eq "" || $cornerset eq ""} { puts stderr "usage: check.tcl CELL CORNERS ?-sim DIR? ?-report FILE?"; exit 2 }
if {$simdir eq ""} { set simdir [file join $ROOT build $cell sim] }
if {$report eq ""} { set report [file join $ROOT build $cell check.rpt] }

if {$JUDGED_VIEW ni $VIEWS} { puts stderr "judged view $JUDGED_VIEW is not among the views $VIEWS"; exit 2 }
set figs [cell_figures $cell]
# -only: the figures of these benches alone (a fault run of one bench); the
# sign-off never uses it
if {[llength $only]} { set figs [lmap f $figs { expr {[dict get $f bench] in $only ? $f : [continue]} }] }
if {![llength $figs]} { puts stderr "no figures for cell $cell in spec/spec.tcl"; exit 1 }
set corners [corner_set $cornerset]

# the best recorded values of the listed figures (spec/best/CELL.tcl, or
# the file -best names: planted cases): the ratchet, always applied; a file
# that does not parse fails the check
if {[catch {load_best $cell $bestfile} best]} { puts "PROBLEM $best"; puts "CHECK $cell FAIL"; exit 1 }
set res [judge_cell $cell $figs $VIEWS $JUDGED_VIEW $corners $simdir $best]
set text [format_judgement $cell $res $JUDGED_VIEW $corners]
puts -nonewline $text
write_file $report $text
# the figures, for the unmet list and the datasheet
# the run it names: commit (and whether the cell's sources or the spec had
# uncommitted changes), corners, views
set commit [source_commit $cell]
set run [dict create commit $commit corners $corners views $VIEWS judged $JUDGED_VIEW command "tclsh flow/check.tcl $cell $cornerset"]
write_file [file join [file dirname $report] figures.tcl] "[list set FIGURES($cell) $res]\n[list set FIGURES_RUN($cell) $run]\n"
exit [expr {[dict get $res pass] ? 0 : 1}]
