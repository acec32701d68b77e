# test_design.tcl: the design itself through every sign-off step, by the make
# targets of the README, in the work tree (it leaves build/ for the unmet
# list): layout, DRC, LVS, extraction, the benches at the CI corners in both
# views, and the figure check, whose table it prints.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
foreach cell {comparator} {
    foreach s {gds drc lvs pex sim check} {
        test "${cell}_make_$s" [list apply {{cell s} {
            lassign [run_in $::ROOT [list make -s $s CELL=$cell]] rc out
            if {$s eq "check"} { puts stderr $out }
            if {$rc} { error "make $s failed: [string range $out end-2000 end]" }
        }} $cell $s]
    }
}
