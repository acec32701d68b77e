# test_design.tcl: the design itself through every sign-off step, in the work
# tree (it leaves build/ for the unmet list): layout, DRC, LVS, extraction,
# the benches at the CI corners in both views, and the figure check.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
foreach cell {comparator} {
    foreach s {gds drc lvs pex} {
        test "${cell}_$s" [list apply {{cell s} {
            lassign [run_in $::ROOT [list tclsh flow/$s.tcl $cell]] rc out
            if {$rc} { error "flow/$s.tcl failed: [string range $out end-1500 end]" }
        }} $cell $s]
    }
    test "${cell}_sim_ci_corners" [list apply {{cell} {
        lassign [run_in $::ROOT [list tclsh flow/sim.tcl $cell {"sch pex"} ci]] rc out
        if {$rc} { error "sim failed: [string range $out end-1500 end]" }
    }} $cell]
    test "${cell}_check" [list apply {{cell} {
        lassign [run_in $::ROOT [list tclsh flow/check.tcl $cell ci]] rc out
        puts stderr $out
        if {$rc} { error "check failed: [string range $out end-3000 end]" }
    }} $cell]
}
