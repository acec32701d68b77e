# sim.tcl CELL VIEWS CORNERS ?-out DIR? ?-jobs N? ?-benches DIR? ?-only B1,B2?
# Runs every bench deck of cells/CELL/bench/ for each view (sch: the schematic
# netlist cells/CELL/CELL.spice; pex: the extracted build/CELL/CELL_pex.spice)
# at each corner (a corner set of spec/spec.tcl: ci, all, or tt_27,ss_85,...).
# One run folder a worker and one thread a run (.spiceinit sets num_threads=1);
# the runs are fanned out over the cores. Each run leaves deck.spice, out.txt
# (all that ngspice printed) and rc (its exit code) in
# build/CELL/sim/VIEW/CORNER/BENCH/. Judging is check.tcl's job.
# Tokens a bench may hold: @VDD@ @VREF@ @CU@ @T0@ @VMID@ @V90@ @V10@ (values of
# spec/spec.tcl; @CU@ the unit capacitor), @CELLS@ and @BUILD@ (the folders cells/ and build/, for a
# bench that includes another cell's netlist: a missing one fails the run),
# @TEMPS@ (the temperature grid of spec/spec.tcl, 'T1 T2 ...': a bench that
# holds it is swept, below).
# A bench whose text holds the line '*@mismatch' is run with the kit's
# mismatch section of its corner (tt_mm, ss_mm, ff_mm) instead of tt, ss, ff.
# A line '*@leakage NAME EXPR' in a control block reads the leakage figure
# NAME = EXPR by the method of spec/spec.tcl (LEAKAGE): it is written out
# here as two operating points, at gmin = step x gmin and at gmin, each
# printing its RESULT line (NAME_at_step_gmin, NAME); the deck is left at
# that gmin; the checker judges gmin's share from the two.
# -dut FILE: the cell's netlist is FILE (in every view given) instead of the
# schematic or the extraction: a case's fixed netlist run through the
# cell's own benches (tests/test_cases.tcl).
# Corners hh_T and ll_T (the kit's high and low capacitor sections, FETs at
# tt) are accepted for figures that are printed, not judged.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] costs.tcl]
load_spec
# the hung-simulator guard (spec/ci.tcl: SIM_TIMEOUT, ten times the slowest
# run measured on two cores)
source -encoding utf-8 [file join $ROOT spec ci.tcl]

set args $argv
set outdir ""; set jobs 0; set benchdir ""; set only ""; set dutfile ""
while {[set i [lsearch -glob $args -*]] >= 0} {
    set opt [lindex $args $i]; set val [lindex $args $i+1]
    set args [lreplace $args $i $i+1]
    switch -- $opt { -out { set outdir $val } -jobs { set jobs $val } -benches { set benchdir [file normalize $val] } -only { set only [split $val ,] } -dut { set dutfile [file normalize $val] } default { puts stderr "unknown option $opt"; exit 2 } }
}
lassign $args cell views cornerset
if {$cell eq "" || $views eq "" || $cornerset eq ""} { puts stderr "usage: sim.tcl CELL VIEWS CORNERS ?-out DIR? ?-jobs N?"; exit 2 }
if {$outdir eq ""} { set outdir [file join $ROOT build $cell sim] }
if {$jobs <= 0} {
    if {[info exists env(JOBS)]} { set jobs $env(JOBS) } else { set jobs [exec nproc] }
}
if {![info exists env(PDK_ROOT)]} { puts stderr "PDK_ROOT is not set"; exit 1 }
set pdkname [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
set pdk [file join $env(PDK_ROOT) $pdkname]
set models [file join $pdk libs.tech combined sky130.lib.spice]
set hdlib  [file join $pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set spinit [file join $pdk libs.tech combined spinit]
foreach f [list $models $hdlib $spinit] { if {![file exists $f]} { puts stderr "missing kit file $f"; exit 1 } }
if {[catch {exec which ngspice}]} { puts stderr "ngspice not found"; exit 1 }

if {$benchdir eq ""} { set benchdir [file join $ROOT cells $cell bench] }
set benches [lsort [glob -nocomplain -directory $benchdir *.spice]]
# -only: run these benches alone (a fault that concerns one bench)
if {[llength $only]} {
    foreach o $only { if {[file join $benchdir $o.spice] ni $benches} { puts stderr "no bench $o in $benchdir"; exit 1 } }
    set benches [lmap b $benches { expr {[file rootname [file tail $b]] in $only ? $b : [continue]} }]
}
if {![llength $benches]} { puts stderr "no benches in $benchdir"; exit 1 }

proc dut_netlist {cell view} {
    if {$::dutfile ne ""} { return $::dutfile }
    switch -- $view {
        sch { return [file join $::ROOT cells $cell $cell.spice] }
        pex { return [file join $::ROOT build $cell ${cell}_pex.spice] }
        default { error "unknown view $view" }
    }
}

# the '*@leakage NAME EXPR' lines of a deck written out (spec/spec.tcl,
# LEAKAGE); a line that does not parse is an error
proc expand_leakage {text} {
    set g [dict get $::LEAKAGE gmin]; set st [dict get $::LEAKAGE step]
    set out {}
    foreach l [split $text \n] {
        if {![regexp {^\*@leakage\M} $l]} { lappend out $l; continue }
        if {![regexp {^\*@leakage\s+([A-Za-z0-9_]+)\s+(\S.*?)\s*$} $l -> name expr]} { error "a '*@leakage' line does not parse: $l" }
        set g2 [format %g [expr {$st * $g}]]
        lappend out "* $name: leakage read by flow/sim.tcl (spec/spec.tcl, LEAKAGE), at gmin $g2 and $g" \
            "option gmin=$g2" "op" "let lk_v = $expr" "echo \"RESULT ${name}_at_step_gmin \$&lk_v\"" \
            "option gmin=$g" "op" "let lk_v = $expr" "echo \"RESULT $name \$&lk_v\""
    }
    return [join $out \n]
}

# one job = one deck in its own folder. A deck that holds the token
# @TEMPS@ is swept over the temperature grid (spec/spec.tcl, temp_grid): one
# run a process of the corner set, in the folder VIEW/PROCESS_sweep/BENCH,
# its output split afterwards into a run folder a corner (flow/lib.tcl,
# split_sweep_run)
set queue {}
set grid [temp_grid]
foreach view $views {
    set dut [dut_netlist $cell $view]
    if {![file exists $dut]} { puts stderr "missing netlist for view $view: $dut"; exit 1 }
    set swept_done {}
    foreach corner [corner_set $cornerset] {
        if {![regexp {^(tt|ss|ff|hh|ll)_(-?[0-9]+)$} $corner -> proc temp]} { puts stderr "bad corner $corner"; exit 2 }
        foreach b $benches {
            set bench [file rootname [file tail $b]]
            set body [read_file $b]
            set swept [string match *@TEMPS@* $body]
            if {$swept} {
                # once a process: the run holds the whole grid
                if {"$proc,$bench" in $swept_done} { continue }
                lappend swept_done "$proc,$bench"
                if {[regexp -line {^\*@mismatch\s*$} $body]} { puts stderr "$b: a mismatch bench is not swept over temperature"; exit 1 }
                # the deck's own temperature before its loop sets each one
                set label ${proc}_sweep; set dtemp 27
            } else {
                # a bench restricted to some corners (spec: bench_corners) runs there alone
                if {![bench_runs_at $cell $bench $corner]} { continue }
                set label $corner; set dtemp $temp
            }
            set dir [file join $outdir $view $label $bench]
            file delete -force $dir; file mkdir $dir
            set vdd [dict get $SPEC_GLOBAL vdd]
            set vref [dict get $DESIGN vref]
            set body [string map [list @VDD@ $vdd @VREF@ $vref @CU@ [dict get $DESIGN unit_cap] @T0@ $T0 @VMID@ [expr {$vdd / 2.0}] @V90@ [expr {0.9 * $vdd}] @V10@ [expr {0.1 * $vdd}] \
                @CELLS@ [file join $ROOT cells] @BUILD@ [file join $ROOT build] @TEMPS@ [join $grid { }]] $body]
            if {[regexp {@[A-Z0-9_]+@} $body tok]} { puts stderr "$b: unknown token $tok"; exit 1 }
            if {[catch {expand_leakage $body} body]} { puts stderr "$b: $body"; exit 1 }
            set section $proc
            if {[regexp -line {^\*@mismatch\s*$} $body]} {
                if {$proc ni {tt ss ff}} { puts stderr "$b: no mismatch section for corner $corner"; exit 1 }
                set section ${proc}_mm
            }
            set head "* $bench for $cell, view $view, [expr {$swept ? "process $proc over the temperature grid [join $grid {, }] °C" : "corner $corner"}]: written by flow/sim.tcl\n"
            append head ".lib \"$models\" $section\n.include \"$hdlib\"\n.include \"$dut\"\n.temp $dtemp\n"
            # after the bench's own control block, ngspice's count of its
            # iterations (flow/costs.tcl: the count CI holds each cell to)
            if {![regsub -nocase {\n\.end\s*$} [string trimright $body]\n "\n.control\nrusage totiter\n.endc\n.end\n" body]} {
                puts stderr "$b: the deck does not end with .end"; exit 1
            }
            # the bench's own title line goes after the header, as a comment
            write_file [file join $dir deck.spice] "$head*[string range $body 1 end]"
            file copy -force $spinit [file join $dir .spiceinit]
            set f [open [file join $dir .spiceinit] a]; puts $f "set num_threads=1"; close $f
            lappend queue [list $dir $view $label $bench [expr {$swept ? $proc : ""}]]
        }
    }
}

if {![llength $queue]} { puts stderr "sim: nothing to run (no bench runs at the corners [corner_set $cornerset])"; exit 1 }
# fan out: at most $jobs ngspice runs at once
puts "sim: [llength $queue] runs, at most $jobs at once; hung-simulator guard $SIM_TIMEOUT s a run (spec/ci.tcl)"
set failed 0
proc start {job} {
    set dir [lindex $job 0]
    # rc is written by the shell after ngspice exits; a time-out (timeout's 124) is a failure
    exec sh -c "cd '$dir' && timeout $::SIM_TIMEOUT ngspice -b deck.spice > out.txt 2>&1; echo \$? > rc" &
    set ::t_start($dir) [clock milliseconds]
}
set pending $queue; set active {}
while {[llength $pending] || [llength $active]} {
    while {[llength $active] < $jobs && [llength $pending]} {
        set j [lindex $pending 0]; set pending [lrange $pending 1 end]
        start $j; lappend active $j
    }
    after 200
    set still {}
    foreach j $active {
        lassign $j d view corner bench sweptproc
        if {[file exists [file join $d rc]] && [string trim [read_file [file join $d rc]]] ne ""} {
            set secs [expr {([clock milliseconds] - $::t_start($d)) / 1000.0}]
            set rc [string trim [read_file [file join $d rc]]]
            if {$rc != 0} { incr failed }
            if {$rc == 124} { puts "TIME-OUT: bench $bench of $cell, view $view, corner $corner[expr {$sweptproc ne {} ? " (process $sweptproc over the temperature grid)" : {}}]: killed by the hung-simulator guard after $SIM_TIMEOUT s" }
            set it [expr {[file exists [file join $d out.txt]] ? [costs::iterations [read_file [file join $d out.txt]]] : "-"}]
            costs::log run [costs::tag] $cell $view $corner $bench [format %.1f $secs] $it $rc
            puts "ran [file join {*}[lrange [file split $d] end-2 end]] rc=$rc [format %.1f $secs] s"
            # a swept run: a run folder a corner of the grid
            if {$sweptproc ne ""} {
                set text [expr {[file exists [file join $d out.txt]] ? [read_file [file join $d out.txt]] : "ERROR: sim.tcl: the swept run left no output"}]
                split_sweep_run $text $rc [file join $outdir $view] $bench $sweptproc $grid
            }
        } else { lappend still $j }
    }
    set active $still
}
puts "sim: [llength $queue] runs, $failed with non-zero exit"
exit [expr {$failed ? 1 : 0}]
