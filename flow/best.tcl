# best.tcl CELL ?-reset?: records the best values of CELL's listed figures
# (status unmet in spec/cells/CELL.tcl) into spec/best/CELL.tcl, the file the
# ratchet of flow/check.tcl holds them to. It reads the last check
# (build/CELL/figures.tcl, written by make check) and takes, for each listed
# figure, view and corner, the better of the value there and the one already
# recorded (the less for an upper limit, the greater for a lower one), so
# that a figure that got worse is not recorded as its new best. -reset
# writes the check's values whatever was recorded: for a change that trades
# a listed figure away on purpose, which the commit then says.
# A check that did not read every figure, or ran at other corners than the
# CI set, is refused: the best values are those of the CI corners.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] judge.tcl]
load_spec
set cell [lindex $argv 0]
set reset [expr {[lsearch -exact $argv -reset] >= 0}]
if {$cell eq ""} { puts stderr "usage: best.tcl CELL ?-reset?"; exit 2 }
set ff [file join $ROOT build $cell figures.tcl]
if {![file exists $ff]} { puts stderr "best: no check to read ($ff): make check CELL=$cell first"; exit 1 }
source $ff
set run $FIGURES_RUN($cell)
if {[dict get $run corners] ne $CORNERS_CI} { puts stderr "best: the last check ran at [dict get $run corners], not the CI corners $CORNERS_CI"; exit 1 }
if {[string match "*uncommitted*" [dict get $run commit]]} { puts stderr "best: the last check ran on uncommitted sources ([dict get $run commit]): commit first, so that the file names the run"; exit 1 }
# entries of the views this check did not run are kept as they were (a check
# of the extracted view alone, CI's short form, leaves the schematic's)
set kept [load_best $cell]
set old [expr {$reset ? {} : $kept}]
set lines {}
set kinds {}
set benchof {}
foreach f [cell_figures $cell] { dict set kinds [dict get $f figure] [dict get $f kind]; dict set benchof [dict get $f figure] [dict get $f bench] }
foreach e [dict get $FIGURES($cell) figures] {
    if {[dict get $e status] ne "unmet"} { continue }
    set fig [dict get $e figure]; set kind [dict get $kinds $fig]
    foreach view [dict get $run views] {
        # the CI corners its bench runs at (a mismatch bench: one; a swept
        # bench: every point of the temperature grid at each process)
        foreach c [bench_corner_list $cell [dict get $benchof $fig] $CORNERS_CI] {
            if {![dict exists $e values $view $c]} { puts stderr "best: $fig has no $view value at $c in the last check"; exit 1 }
            set v [dict get $e values $view $c]
            if {[dict exists $old [list $fig $view $c]]} {
                set o [dict get $old [list $fig $view $c]]
                switch -- $kind {
                    lt - le { set v [expr {min($v, $o)}] }
                    gt - ge { set v [expr {max($v, $o)}] }
                    default { puts stderr "best: no sense of 'better' for kind $kind"; exit 1 }
                }
            }
            lappend lines [format "best %s %s %s %s %.6g" $cell $fig $view $c $v]
        }
    }
    foreach view {sch pex} {
        if {$view in [dict get $run views]} { continue }
        foreach c [bench_corner_list $cell [dict get $benchof $fig] $CORNERS_CI] {
            if {[dict exists $kept [list $fig $view $c]]} { lappend lines [format "best %s %s %s %s %.6g" $cell $fig $view $c [dict get $kept [list $fig $view $c]]] }
        }
    }
}
set head "# spec/best/$cell.tcl: the best recorded values of $cell's listed figures,\n"
append head "# per view and corner, that the ratchet of flow/check.tcl holds them to.\n"
append head "# Written by make best CELL=$cell (flow/best.tcl[expr {$reset ? { -reset} : {}}]) from the check of commit [dict get $run commit]\n"
append head "# ([dict get $run command]), each the better of that run's value and the one recorded before.\n"
write_file [best_file $cell] "$head[join $lines \n]\n"
puts "best: [llength $lines] values written to [best_file $cell]"
