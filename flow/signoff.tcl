# signoff.tcl CELL...: the main job. First the behavioural model: the facts
# of the dissertation's section 4.1 (build/model/facts.txt, read by the unmet
# list), the loop on ideal 8-bit weights and the converter's budget
# (doc/budget.md). A cell whose check ends "NOT SIGNED OFF" (listed limits it
# does not meet) leaves the step green and the cell off the signed-off list
# that the unmet list prints. For each cell: layout, DRC, LVS,
# extraction, every bench at the CI corners (schematic and extracted) and the
# check against the specification; then the unmet list. Every step runs even
# after a failure, so that all verdicts are printed; exit 1 if any failed.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set cells $argv
if {![llength $cells]} { puts stderr "usage: signoff.tcl CELL..."; exit 2 }
set failed {}
proc step {cell name cmd} {
    puts "==== $cell: $name"; flush stdout
    set rc [catch {exec {*}$cmd >@stdout 2>@stderr}]
    if {$rc} { lappend ::failed "$cell $name" ; puts "==== $cell: $name FAILED" } else { puts "==== $cell: $name ok" }
}
cd $ROOT
step model facts [list tclsh model/facts.tcl -out build/model/facts.txt]
step model loop [list make -s model]
step model budget [list make -s budget]
foreach cell $cells {
    foreach s {gds drc lvs pex} { step $cell $s [list tclsh flow/$s.tcl $cell] }
    # the extraction of the cells whose netlists this cell's benches include
    step $cell uses [list make -s uses CELL=$cell]
    step $cell sim [list tclsh flow/sim.tcl $cell "sch pex" ci]
    step $cell check [list tclsh flow/check.tcl $cell ci]
    if {$cell eq "comparator"} { step $cell loop [list tclsh model/cell_loop.tcl $cell] }
}
catch {exec tclsh flow/unmet.tcl >@stdout 2>@stderr}
if {[llength $failed]} { puts "signoff FAILED: [join $failed {, }]"; exit 1 }
# every step ran; a cell is signed off only when its check passed every limit
set signed {}
foreach cell $cells {
    set rpt [file join $ROOT build $cell check.rpt]
    if {[file exists $rpt] && [lindex [split [string trim [read_file $rpt]] \n] end] eq "CHECK $cell PASS"} { lappend signed $cell }
}
puts "signoff: every step ran for: [join $cells {, }]; signed off: [expr {[llength $signed] ? [join $signed {, }] : {none}}] (the unmet list above says what is missing)"
