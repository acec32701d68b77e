# test_gates.tcl: the layout gates (flow/gds.tcl, drc.tcl, lvs.tcl, pex.tcl)
# on a case just inside a limit, and with their inputs removed or garbled or
# their tools silent: each of those must fail, never pass. Every case runs in
# a fresh copy of the repository.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# (fake_bin and with_path: tests/lib.tcl)
proc step {dir script} { run_in $dir [list tclsh flow/$script.tcl comparator] }
# a fresh copy with its layout drawn
proc copy_with_gds {} {
    set d [repo_copy gate]
    lassign [step $d gds] rc out
    if {$rc} { error "gds failed in the copy: $out" }
    return $d
}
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
test lvs_with_missing_schematic_fails {
    set d [copy_with_gds]
    file delete [file join $d cells comparator comparator.spice]
    lassign [step $d lvs] rc out
    assert {$rc != 0} "LVS passed without a schematic"
}
test lvs_with_empty_schematic_fails {
    set d [copy_with_gds]
    write_file [file join $d cells comparator comparator.spice] ""
    lassign [step $d lvs] rc out
    assert {$rc != 0} "LVS passed with an empty schematic"
}
test drc_without_gds_fails {
    set d [repo_copy gate]
    lassign [step $d drc] rc out
    assert {$rc != 0} "DRC passed with no layout"
}
test gds_with_broken_drawing_script_fails {
    set d [repo_copy gate]
    set f [file join $d cells comparator layout.tcl]
    write_file $f "[read_file $f]\nno_such_proc 1 2 3\n"
    lassign [step $d gds] rc out
    assert {$rc != 0} "gds passed with a drawing script that errs"
}
# ---- a step run with a stand-in tool that does nothing (or writes garbage)
# must fail, and where it writes a report, the report must say FAIL.
# name, tool, stand-in script, step, layout drawn first, report to read
foreach {name tool script stp gds rpt} {
    lvs_with_silent_netgen_fails          netgen  {exit 0} lvs 1 lvs.rpt
    drc_with_silent_klayout_fails         klayout {exit 0} drc 1 drc.rpt
    drc_with_garbled_klayout_report_fails klayout {for a in "$@"; do case "$a" in report=*) echo "garbage <item" > "${a#report=}";; esac; done; exit 0} drc 1 drc.rpt
    drc_with_silent_magic_fails           magic   {exit 0} drc 1 drc.rpt
    gds_with_silent_magic_fails           magic   {exit 0} gds 0 {}
    pex_with_silent_magic_fails           magic   {exit 0} pex 1 {}
} {
    test $name [list apply {{tool script stp gds rpt} {
        set d [expr {$gds ? [copy_with_gds] : [repo_copy gate]}]
        set b [fake_bin $tool $script]
        lassign [with_path $b { step $d $stp }] rc out
        assert {$rc != 0} "$stp passed with a stand-in $tool: $out"
        if {$rpt ne ""} {
            set pat [expr {$stp eq "lvs" ? {^LVS FAIL.*$} : {^DRC FAIL.*$}}]
            assert {[report_line $d $rpt $pat] ne ""} "$rpt does not say FAIL"
        }
    }} $tool $script $stp $gds $rpt]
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

# ---- the bench decks sim.tcl writes: the mismatch section for a bench that
# asks for it, a bench restricted to some corners run there alone, the
# tokens of other cells' folders; a corner with no mismatch section fails
test sim_mismatch_section_and_bench_corners {
    set d [repo_copy gate]
    set b [fake_bin ngspice "exit 0"]
    lassign [with_path $b { run_in $d [list tclsh flow/sim.tcl reference sch tt_27,ss_85 -jobs 2] }] rc out
    assert {$rc == 0} $out
    set deck [read_file [file join $d build reference sim sch tt_27 mc deck.spice]]
    assert {[regexp -line {^\.lib "[^"]+" tt_mm$} $deck]} "the mismatch bench does not read tt_mm"
    assert {![file exists [file join $d build reference sim sch ss_85 mc]]} "the mismatch bench ran at ss_85"
    # the dc bench, swept over the temperature grid: one run for process ss
    set deck [read_file [file join $d build reference sim sch ss_sweep dc deck.spice]]
    assert {[regexp -line {^\.lib "[^"]+" ss$} $deck]} "the dc bench does not read ss"
    assert {[string first [file join $d cells reference bench standin.inc] $deck] >= 0} "@CELLS@ not replaced by the cells folder"
    assert {![regexp {@[A-Z0-9_]+@} $deck]} "a token left in the deck"
    # a bench that follows a swept one at the same corner runs at that
    # corner's temperature (the dc bench's sweep once left the enable bench
    # at ss -40 °C and ff -40 °C at 27 °C)
    foreach c {tt_27 ss_85} {
        set deck [read_file [file join $d build reference sim sch $c enable deck.spice]]
        assert {[regexp -line "^\\.temp [lindex [split $c _] 1]\$" $deck]} "the enable bench at $c does not run at its temperature"
    }
}
test sim_bench_after_a_swept_one_keeps_its_corner_temperature {
    set d [repo_copy gate]
    set b [fake_bin ngspice "exit 0"]
    lassign [with_path $b { run_in $d [list tclsh flow/sim.tcl reference sch ss_-40,ff_-40,ss_85 -only dc,enable -jobs 2] }] rc out
    foreach c {ss_-40 ff_-40 ss_85} {
        set deck [read_file [file join $d build reference sim sch $c enable deck.spice]]
        assert {[regexp -line "^\\.temp [lindex [split $c _] 1]\$" $deck]} "the enable bench at $c does not run at its temperature"
    }
}
test sim_with_nothing_to_run_fails {
    set d [repo_copy gate]
    set b [fake_bin ngspice "exit 0"]
    lassign [with_path $b { run_in $d [list tclsh flow/sim.tcl reference sch ss_85 -only mc] }] rc out
    assert {$rc != 0} "a run with no deck to run passed: $out"
}
test sim_mismatch_bench_at_a_capacitor_corner_fails {
    set d [repo_copy gate]
    set b [fake_bin ngspice "exit 0"]
    set bd [file join $d mmbench]
    write_file [file join $bd mm.spice] "* a mismatch deck\n*@mismatch\n.op\n.end\n"
    lassign [with_path $b { run_in $d [list tclsh flow/sim.tcl reference sch hh_27 -benches $bd] }] rc out
    assert {$rc != 0} "a mismatch bench ran at the capacitor corner hh_27: $out"
    lassign [with_path $b { run_in $d [list tclsh flow/sim.tcl reference sch tt_27 -benches $bd] }] rc out
    assert {$rc == 0} "the same bench failed at tt_27: $out"
}
test comparator_sim_without_the_reference_extraction_fails_the_check {
    set d [repo_copy gate]
    lassign [run_in $d [list tclsh flow/sim.tcl comparator sch tt_27 -only supply]] rc out
    lassign [run_in $d [list tclsh flow/check.tcl comparator tt_27 -views sch -judged sch -only supply]] rc out
    assert {$rc != 0} "the comparator's supply figures passed with no reference netlist to include"
}

# ---- DRC: one grid step past diff/tap.3 fails
test drc_spacing_one_grid_step_past_fails {
    set d [repo_copy gate]
    lassign [run_in $d [list patch -p1 -i [file join $ROOT tests cases drc difftap_just_past.patch]]] rc out
    assert {$rc == 0} $out
    lassign [step $d gds] rc out; assert {$rc == 0} $out
    lassign [step $d drc] rc out
    assert {$rc != 0} "DRC passed with diffusions 0.265 um apart"
}

# ---- DRC: each term of the verdict alone. A stand-in KLayout writes a well
# formed report with K items for the kit deck and G items for the guard-ring
# deck (and prints what the real decks print), so that one term fails while
# the others pass; Magic is the real one.
proc fake_klayout {k g} {
    set item {<item><category>x</category><cell>comparator</cell><visited>false</visited><multiplicity>1</multiplicity><values/></item>}
    set kitems [string repeat $item $k]; set gitems [string repeat $item $g]
    fake_bin klayout [string map [list @K@ $kitems @G@ $gitems @GN@ $g] {
rep=""; guard=0
for a in "$@"; do case "$a" in report=*) rep="${a#report=}";; *guard_ring.drc) guard=1;; esac; done
if [ $guard = 1 ]; then items='@G@'; echo "GR_COUNTS diff=18 tdiff=18 pdiff=8 prings=1 nrings=1"
else items='@K@'; echo "FEOL section"; echo "BEOL section"; fi
printf '<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n<categories><category><name>x</name></category></categories>\n<cells><cell><name>comparator</name></cell></cells>\n<items>%s</items>\n</report-database>\n' "$items" > "$rep"
exit 0}]
}
foreach {name k g patch want} {
    drc_stand_in_all_clean_passes        0 0 {}                          pass
    drc_kit_deck_term_alone_fails        1 0 {}                          fail
    drc_guard_ring_term_alone_fails      0 1 {}                          fail
    drc_magic_term_alone_fails           0 0 comparator_no_guard_ring    fail
} {
    test $name [list apply {{k g patch want} {
        set d [repo_copy gate]
        if {$patch ne ""} { apply_patch $d [file join tests faults $patch.patch] }
        lassign [step $d gds] rc out; assert {$rc == 0} $out
        set b [fake_klayout $k $g]
        lassign [with_path $b { step $d drc }] rc out
        set rpt [read_file [file join $d build comparator drc.rpt]]
        if {$want eq "pass"} {
            assert {$rc == 0} "DRC failed with every term clean: $rpt"
        } else {
            assert {$rc != 0} "DRC passed with one term failing: $rpt"
        }
        if {$patch ne ""} {
            # the term under test: Magic's own count must be the one that fails
            assert {[regexp -line {^magic_drc_errors ([1-9][0-9]*)$} $rpt]} $rpt
            assert {[regexp -line {^klayout_drc_errors 0$} $rpt] && [regexp -line {^guard_ring_errors 0$} $rpt]} $rpt
        }
    }} $k $g $patch $want]
}

# ---- sign-off reads the GDS that flow/gds.tcl hands over (drc, lvs and pex
# read build/comparator/comparator.gds into a fresh Magic, never the .mag):
# with the GDS deleted, or cut to half its size, after gds, each step must
# exit non-zero and its report must say FAIL; with the .mag deleted instead,
# each must still pass.
proc verdict_pattern {stp fail} {
    set w [string toupper $stp]
    return [expr {$fail ? "^$w FAIL.*\$" : "^$w PASS\$"}]
}
foreach stp {drc lvs pex} {
    foreach {how what} {
        deleted   {file delete $gds}
        truncated {set f [open $gds rb]; set b [read $f]; close $f
                   set f [open $gds wb]; puts -nonewline $f [string range $b 0 [expr {[string length $b] / 2 - 1}]]; close $f}
    } {
        test ${stp}_with_gds_${how}_fails [list apply {{stp how what} {
            set d [copy_with_gds]
            set gds [file join $d build comparator comparator.gds]
            eval $what
            lassign [step $d $stp] rc out
            assert {$rc != 0} "$stp passed with the GDS $how: $out"
            assert {[report_line $d $stp.rpt [verdict_pattern $stp 1]] ne ""} "$stp.rpt does not say FAIL: $out"
        }} $stp $how $what]
    }
    test ${stp}_without_mag_passes [list apply {{stp} {
        set d [copy_with_gds]
        file delete [file join $d build comparator comparator.mag]
        lassign [step $d $stp] rc out
        assert {$rc == 0} "$stp failed with the .mag deleted (it must read only the GDS): $out"
        assert {[report_line $d $stp.rpt [verdict_pattern $stp 0]] ne ""} "$stp.rpt does not say PASS: $out"
        # nothing of the drawing script's database in the folder Magic read the GDS in
        set here [glob -nocomplain -directory [file join $d build comparator from_gds $stp] *.mag]
        assert {[llength $here] == 0} "a .mag in the GDS folder: $here"
    }} $stp]
}
# Magic's own messages are read too, not only the structural check of the
# file: with that check (and the reading of the ports, which parses the file
# too) stubbed out, a GDS cut in half, or one without the cell, must still
# come back from flow::magic_on_gds as a problem.
foreach {name cut cell} {
    magic_read_of_truncated_gds_is_a_problem 1 comparator
    magic_read_without_the_cell_is_a_problem 0 other_cell
} {
    test $name [list apply {{cut cell} {
        set d [copy_with_gds]
        set gds [file join $d build comparator comparator.gds]
        if {$cut} {
            set f [open $gds rb]; set b [read $f]; close $f
            set f [open $gds wb]; puts -nonewline $f [string range $b 0 [expr {[string length $b] / 2 - 1}]]; close $f
        }
        if {$cell ne "comparator"} {
            file mkdir [file join $d build $cell]
            file copy $gds [file join $d build $cell $cell.gds]
        }
        write_file [file join $d probe.tcl] [string map [list @CELL@ $cell] {
source flow/magic/batch.tcl
proc flow::gds_check {args} { return "" }
proc flow::gds_ports {args} { return [list "" {}] }
lassign [flow::magic_on_gds probe @CELL@ {puts BODY_RAN}] problem text
puts "PROBLEM <$problem>"
}]
        lassign [run_in $d [list tclsh probe.tcl]] rc out
        assert {[regexp -line {^PROBLEM <(.*)>$} $out -> p]} "probe printed no PROBLEM line: $out"
        assert {$p ne ""} "a bad GDS read was taken as good: $out"
    }} $cut $cell]
}

# ---- a GDS read and written back by KLayout signs off like the one Magic
# wrote (a random fault draw found it). Magic's `gds read` alone took ports, and their
# order, from the order of the elements in the stream, so the same layout
# written by KLayout gave every label as a port. The sign-off now takes the
# ports from the pin texts and their order from the port index each pin text
# carries (flow/magic/gds_ports.tcl). For each cell: the GDS drawn once and
# run through lvs; then KLayout reads it and writes it back unchanged, and
# lvs and pex run on that: the two lvs reports must agree line for line, the
# extracted ports must be the same in the same order, and pex must pass with
# those ports. Not run here, for CI time: pex on the GDS Magic wrote (other
# cases and the fault baselines run it) and KLayout's full DRC (the
# round-tripped GDS gave the same DRC counts before the fix: its labels do
# not change the geometry).
proc cstep {dir script cell} { run_in $dir [list tclsh flow/$script.tcl $cell] }
# KLayout reads build/CELL/CELL.gds and writes it back over itself (the
# original kept as CELL.magic.gds); ARGS: -rd options of the round-trip script
proc klayout_roundtrip {dir cell args} {
    set g [file join $dir build $cell $cell.gds]
    set keep [file join $dir build $cell $cell.magic.gds]
    file copy -force $g $keep
    set opts {}
    foreach o $args { lappend opts -rd $o }
    lassign [run_in $dir [list klayout -b -r tests/cases/gds/klayout_roundtrip.rb -rd inp=$keep -rd out=$g {*}$opts]] rc out
    if {$rc || ![regexp -line {^ROUNDTRIP_OK } $out]} { error "the KLayout round trip failed: $out" }
    if {[read_file $g] eq [read_file $keep]} { error "KLayout wrote the same bytes: the case would test nothing" }
    return $out
}
# the ports of the `.subckt CELL` line of a netlist
proc netlist_ports {path cell} {
    set t [read_file $path]
    regsub -all {\n\+} $t { } t
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $t -> rest]} { error "no .subckt $cell in $path" }
    return [lmap w $rest { if {[string first = $w] >= 0} break; set w }]
}
foreach cell {reference comparator} {
    test gds_klayout_roundtrip_signs_off_like_the_original_$cell [list apply {{cell} {
        set d [repo_copy gate]
        set b [file join $d build $cell]
        lassign [cstep $d gds $cell] rc out; assert {$rc == 0} $out
        lassign [cstep $d lvs $cell] rc out; assert {$rc == 0} "lvs failed on the GDS Magic wrote: $out"
        set rpt [read_file [file join $b lvs.rpt]]
        set ports [netlist_ports [file join $b ${cell}_lvs.spice] $cell]
        klayout_roundtrip $d $cell
        foreach stp {lvs pex} {
            lassign [cstep $d $stp $cell] rc out
            assert {$rc == 0} "$stp failed on the GDS through KLayout: $out"
        }
        assert_eq [read_file [file join $b lvs.rpt]] $rpt "(lvs.rpt through KLayout)"
        assert_eq [netlist_ports [file join $b ${cell}_lvs.spice] $cell] $ports "(LVS netlist ports through KLayout)"
        assert_eq [netlist_ports [file join $b ${cell}_pex.spice] $cell] $ports "(PEX netlist ports through KLayout)"
        assert {[regexp -line {^PEX PASS$} [read_file [file join $b pex.rpt]]]} "pex.rpt does not say PEX PASS"
    }} $cell]
}
# the port order comes from the GDS: the same round trip with the port
# indices of INP and INN exchanged must fail LVS on port order (netgen alone
# matches them by name); with every element in reverse order (which Magic's
# own reading would number OUT first) it must pass with the same ports; with
# the port indices dropped (a GDS that no longer says its port order) it
# must fail, the extraction not even run.
foreach {name opt want} {
    gds_klayout_roundtrip_with_port_indices_swapped_fails_lvs   swap=INP,INN {LVS FAIL: port order differs}
    gds_klayout_roundtrip_in_reverse_element_order_passes_lvs   reverse=1    {LVS PASS}
    gds_klayout_roundtrip_without_port_indices_fails_lvs        strip=1      {LVS FAIL: extraction: *carries no port index*}
} {
    test $name [list apply {{opt want} {
        set d [repo_copy gate]
        lassign [step $d gds] rc out; assert {$rc == 0} $out
        klayout_roundtrip $d comparator $opt
        lassign [step $d lvs] rc out
        set rpt [read_file [file join $d build comparator lvs.rpt]]
        assert {[regexp -line {^LVS .*$} $rpt verdict]} "no verdict in lvs.rpt: $rpt"
        assert {[string match $want $verdict]} "lvs.rpt says '$verdict', not '$want'"
        assert {($rc == 0) == [string match {LVS PASS} $want]} "lvs exit $rc on '$verdict'"
        switch -glob -- $opt {
            swap=* {
                assert {[regexp -line {^netgen_result match$} $rpt]} "netgen did not match by name: $rpt"
                assert_eq [netlist_ports [file join $d build comparator comparator_lvs.spice] comparator] {INN INP EN IB OUT VDD VSS}
            }
            reverse=* {
                assert_eq [netlist_ports [file join $d build comparator comparator_lvs.spice] comparator] {INP INN EN IB OUT VDD VSS}
            }
        }
    }} $opt $want]
}

# ---- the layout engine's series stacks and sections (flow/magic/rows.tcl
# row_cell -series and -sections, flow/magic/draw.tcl draw_mos NS): the test
# input tests/cases/stacktest (written by the project; not a product cell, so
# never under cells/) placed as cells/stacktest in a copy. `make gds drc lvs`
# there must sign off clean, read from the reports: Magic's, KLayout's and
# the guard-ring deck's DRC counts all 0, netgen's match with the port order
# ok. With one stack piece's L changed by 2 % in the copy's schematic (one of
# the ten pieces of NB; netgen compares each piece, it does not add them up),
# LVS must fail on that piece.
proc copy_with_stacktest {} {
    set d [repo_copy stack]
    set c [file join $d cells stacktest]
    file mkdir $c
    foreach f {stacktest.spice layout.tcl} {
        file copy [file join $::ROOT tests cases stacktest $f] [file join $c $f]
    }
    return $d
}
# The value of the one line `KEY value` of build/CELL/FILE in DIR; an error
# if the report is missing, or has no such line, or more than one
proc report_value {dir cell file key} {
    set f [file join $dir build $cell $file]
    if {![file exists $f]} { error "no $file" }
    set ls [regexp -all -inline -line "^[string map {. \\.} $key](?: |:).*\$" [read_file $f]]
    if {[llength $ls] != 1} { error "$file: [llength $ls] lines '$key ...'" }
    return [string trimleft [string range [lindex $ls 0] [string length $key] end] ": "]
}
# errors unless build/CELL/drc.rpt says DRC PASS with Magic's, KLayout's and
# the guard-ring deck's counts all 0
proc assert_drc_clean {dir cell} {
    foreach k {magic_drc_errors klayout_drc_errors guard_ring_errors} {
        set v [report_value $dir $cell drc.rpt $k]
        if {$v ne "0"} { error "drc.rpt: $k $v" }
    }
    set v [report_value $dir $cell drc.rpt DRC]
    if {$v ne "PASS"} { error "drc.rpt: DRC $v" }
}
# errors unless build/CELL/lvs.rpt says LVS PASS, netgen's match, port order ok
proc assert_lvs_match {dir cell} {
    foreach {k want} {netgen_result match port_order ok LVS PASS} {
        set v [report_value $dir $cell lvs.rpt $k]
        if {$v ne $want} { error "lvs.rpt: $k $v" }
    }
}
# the two checks above on planted reports: the clean ones pass; a missing or
# empty report, each line dropped, garbled or doubled, each count 1, each
# verdict FAIL must fail
test stacktest_report_checks_fail_on_missing_or_garbled_reports {
    set d [tmpdir stackrpt]
    set b [file join $d build x]
    file mkdir $b
    set good(drc) "magic_drc_errors 0\nklayout_drc_errors 0\nguard_ring_errors 0\nDRC PASS\n"
    set good(lvs) "netgen_result match\nport_order ok\nLVS PASS\n"
    foreach s {drc lvs} {
        set chk [expr {$s eq "drc" ? "assert_drc_clean" : "assert_lvs_match"}]
        set f [file join $b $s.rpt]
        file delete $f
        assert {[catch {$chk $d x}]} "$chk passed with no $s.rpt"
        write_file $f $good($s)
        if {[catch {$chk $d x} e]} { error "$chk failed on a clean report: $e" }
        set bad [list "" "garbage <item\n" "[string toupper $good($s)]"]
        set lines [split [string trim $good($s)] \n]
        foreach l $lines {
            lappend bad [join [lsearch -all -inline -not -exact $lines $l] \n]\n
            lappend bad "$good($s)$l\n"
            lappend bad [string map [list $l [string map {" 0" " 1" PASS FAIL match property_errors " ok" " differs: x vs y"} $l]] $good($s)]
        }
        lappend bad [string map {PASS "FAIL: x"} $good($s)] "$good($s)[string toupper $s] FAIL: x\n"
        foreach t $bad {
            if {$t eq $good($s)} { error "a planted bad $s.rpt is the clean one" }
            write_file $f $t
            assert {[catch {$chk $d x}]} "$chk passed on: [string map {\n |} $t]"
        }
    }
}
test stacktest_series_stacks_and_sections_sign_off_clean {
    set d [copy_with_stacktest]
    lassign [run_in $d [list make gds drc lvs CELL=stacktest]] rc out
    set tail [string range $out end-1500 end]
    # the engine drew what the case is for: stacks (more transistors than
    # table devices) in three sections
    assert {[regexp -line {^layout: stacktest .* 12 devices \(199 transistors\), 2 MIM caps, 3 sections$} $out]} "no layout line of 3 sections and 199 transistors: $tail"
    assert_drc_clean $d stacktest
    assert_lvs_match $d stacktest
}
test stacktest_lvs_with_one_stack_piece_L_2pct_off_fails {
    set d [copy_with_stacktest]
    set f [file join $d cells stacktest stacktest.spice]
    set t [read_file $f]
    assert {[regsub -line {^(XNB_5 nb_4 VB nb_5 VSS sky130_fd_pr__nfet_01v8 W=8) L=2$} $t {\1 L=2.04} t] == 1} "no piece XNB_5 with L=2 in the schematic"
    write_file $f $t
    lassign [run_in $d [list make gds lvs CELL=stacktest]] rc out
    assert {[catch {assert_lvs_match $d stacktest}]} "LVS passed with NB_5's L 2 % off"
    assert_eq [report_value $d stacktest lvs.rpt netgen_result] property_errors
    assert {[string match "FAIL*" [report_value $d stacktest lvs.rpt LVS]]} "lvs.rpt has no LVS FAIL"
    # the failure is the damaged piece's
    set o [read_file [file join $d build stacktest lvs.out]]
    assert {[regexp {:NB_5:\s*\n\s*l circuit1: 2\s+circuit2: 2\.04} $o]} "lvs.out does not name NB_5's L"
}
