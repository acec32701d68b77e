# test_gates.tcl: the layout gates (flow/gds.tcl, drc.tcl, lvs.tcl, pex.tcl)
# on a case just inside a limit, and with their inputs removed or garbled or
# their tools silent: each of those must fail, never pass. Every case runs in
# a fresh copy of the repository.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# a folder of stand-in tools that exit 0 and do nothing (or write garbage)
proc fake_bin {tool script} {
    set d [tmpdir fakebin]
    write_file [file join $d $tool] "#!/bin/sh\n$script\n"
    file attributes [file join $d $tool] -permissions 0755
    return $d
}
proc with_path {dir body} {
    set old $::env(PATH)
    set ::env(PATH) "$dir:$old"
    set rc [catch {uplevel 1 $body} r]
    set ::env(PATH) $old
    if {$rc} { error $r }
    return $r
}
proc step {dir script} { run_in $dir [list tclsh flow/$script.tcl comparator] }
proc report_line {dir file pattern} {
    set f [file join $dir build comparator $file]
    if {![file exists $f]} { return "" }
    if {[regexp -line $pattern [read_file $f] m]} { return $m }
    return ""
}

test lvs_width_just_inside_tolerance_passes {
    set d [repo_copy gate]
    lassign [run_in $d [list patch -p1 -i [file join $ROOT tests cases lvs comparator_w_inside_tolerance.patch]]] rc out
    assert {$rc == 0} $out
    lassign [step $d gds] rc out; assert {$rc == 0} $out
    lassign [step $d lvs] rc out
    assert {$rc == 0} "LVS failed at 0.9 %: $out"
    assert_eq [report_line $d lvs.rpt {^LVS PASS$}] "LVS PASS"
}
test lvs_with_silent_netgen_fails {
    set d [repo_copy gate]
    lassign [step $d gds] rc out; assert {$rc == 0} $out
    set b [fake_bin netgen "exit 0"]
    lassign [with_path $b { step $d lvs }] rc out
    assert {$rc != 0} "LVS passed with a netgen that printed nothing"
    assert {[report_line $d lvs.rpt {^LVS FAIL.*$}] ne ""}
}
test lvs_with_missing_schematic_fails {
    set d [repo_copy gate]
    lassign [step $d gds] rc out; assert {$rc == 0} $out
    file delete [file join $d cells comparator comparator.spice]
    lassign [step $d lvs] rc out
    assert {$rc != 0} "LVS passed without a schematic"
}
test lvs_with_empty_schematic_fails {
    set d [repo_copy gate]
    lassign [step $d gds] rc out; assert {$rc == 0} $out
    write_file [file join $d cells comparator comparator.spice] ""
    lassign [step $d lvs] rc out
    assert {$rc != 0} "LVS passed with an empty schematic"
}
test drc_without_gds_fails {
    set d [repo_copy gate]
    lassign [step $d drc] rc out
    assert {$rc != 0} "DRC passed with no layout"
}
test drc_with_silent_klayout_fails {
    set d [repo_copy gate]
    lassign [step $d gds] rc out; assert {$rc == 0} $out
    set b [fake_bin klayout "exit 0"]
    lassign [with_path $b { step $d drc }] rc out
    assert {$rc != 0} "DRC passed with a KLayout that wrote no report"
    assert {[report_line $d drc.rpt {^DRC FAIL.*$}] ne ""}
}
test drc_with_garbled_klayout_report_fails {
    set d [repo_copy gate]
    lassign [step $d gds] rc out; assert {$rc == 0} $out
    # writes a report that is not a report database, wherever it was asked to
    set b [fake_bin klayout {for a in "$@"; do case "$a" in report=*) echo "garbage <item" > "${a#report=}";; esac; done; exit 0}]
    lassign [with_path $b { step $d drc }] rc out
    assert {$rc != 0} "DRC passed on a garbled KLayout report"
}
test drc_with_silent_magic_fails {
    set d [repo_copy gate]
    lassign [step $d gds] rc out; assert {$rc == 0} $out
    set b [fake_bin magic "exit 0"]
    lassign [with_path $b { step $d drc }] rc out
    assert {$rc != 0} "DRC passed with a Magic that printed nothing"
}
test gds_with_silent_magic_fails {
    set d [repo_copy gate]
    set b [fake_bin magic "exit 0"]
    lassign [with_path $b { step $d gds }] rc out
    assert {$rc != 0} "gds passed with a Magic that drew nothing"
}
test gds_with_broken_drawing_script_fails {
    set d [repo_copy gate]
    set f [file join $d cells comparator layout.tcl]
    write_file $f "[read_file $f]\nno_such_proc 1 2 3\n"
    lassign [step $d gds] rc out
    assert {$rc != 0} "gds passed with a drawing script that errs"
}
test pex_with_silent_magic_fails {
    set d [repo_copy gate]
    lassign [step $d gds] rc out; assert {$rc == 0} $out
    set b [fake_bin magic "exit 0"]
    lassign [with_path $b { step $d pex }] rc out
    assert {$rc != 0} "pex passed with a Magic that extracted nothing"
}
test sim_without_pex_netlist_fails {
    set d [repo_copy gate]
    lassign [run_in $d [list tclsh flow/sim.tcl comparator pex tt_27]] rc out
    assert {$rc != 0} "sim of the extracted view ran with no extracted netlist"
}
test sim_with_silent_ngspice_fails_the_check {
    set d [repo_copy gate]
    set b [fake_bin ngspice "exit 0"]
    lassign [with_path $b { run_in $d [list tclsh flow/sim.tcl comparator sch tt_27] }] rc out
    lassign [run_in $d [list tclsh flow/check.tcl comparator tt_27 -views sch -judged sch]] rc out
    assert {$rc != 0} "check passed on runs of an ngspice that printed nothing"
}
test sim_with_crashing_ngspice_fails {
    set d [repo_copy gate]
    set b [fake_bin ngspice "echo 'Segmentation fault'; exit 139"]
    lassign [with_path $b { run_in $d [list tclsh flow/sim.tcl comparator sch tt_27] }] rc out
    assert {$rc != 0} "sim passed with an ngspice that crashed"
    lassign [run_in $d [list tclsh flow/check.tcl comparator tt_27 -views sch -judged sch]] rc out
    assert {$rc != 0} "check passed on crashed runs"
}
