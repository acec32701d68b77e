#!/usr/bin/env tclsh
# flow/pex.tcl CELL [c|rc]
# Parasitic extraction with Magic of build/CELL/CELL.gds, the file
# flow/gds.tcl hands over (not the drawing script's .mag), read into a fresh
# Magic in its own emptied folder build/CELL/from_gds/pex
# (flow::magic_on_gds), into build/CELL/CELL_pex.spice:
#   c (default) : extract all; ext2spice lvs; ext2spice cthresh 0
#   rc          : extract do resistance; extract all; extresist tolerance 10;
#                 extresist all; ext2spice lvs; ext2spice cthresh 0;
#                 ext2spice extresist on
#                 Not the default: with Magic 8.3.629 the resistance pass
#                 writes each net's substrate capacitance again on its
#                 resistor nodes (INP to VSS 1.67 fF against 0.35 fF without
#                 it), so the capacitance it gives is not trusted.
# The netlist holds `.subckt CELL` with the GDS's pin texts as ports, in the
# order of the port index each carries (flow/magic/gds_ports.tcl; checked
# against cells/CELL/CELL.spice's) and the devices as
# sky130_fd_pr__ X calls.  It is then simulated in a tiny ngspice deck with
# the kit's combined models (tt) to show it runs.
# The capacitance is then held (flow/capcheck.tcl, bounds spec/spec.tcl
# PEX_CAP): each net's total in the netlist against the sum of what Magic's
# extraction found (its .ext file), and against an estimate from KLayout's
# reading of the same GDS with the kit's coefficients
# (flow/cap_estimate.drc). In the rc mode the kept term fails: the netlist
# holds some 84 % more on each signal net than the extraction found (the
# substrate capacitance written again, above), at 3428457.
# Writes build/CELL/pex.rpt (per-net total capacitance in fF, what the
# extraction found and the estimate, counts, the simulation result, final
# `PEX PASS` / `PEX FAIL: reason`).
# Exit 1 if the netlist is missing, has no devices, has the wrong ports, does
# not hold the capacitance (either term, or a check that can't run: no
# klayout, no .ext, a garbled line), or does not simulate.

source [file join [file dirname [file normalize [info script]]] magic batch.tcl]
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] capcheck.tcl]
load_spec

if {[llength $argv] < 1 || [llength $argv] > 2} { puts stderr "usage: tclsh flow/pex.tcl CELL \[c|rc\]"; exit 2 }
set cell [lindex $argv 0]
set mode [expr {[llength $argv] > 1 ? [lindex $argv 1] : "c"}]
if {$mode ni {rc c}} { puts stderr "pex: mode must be rc or c"; exit 2 }
set root [flow::root]
set out  [file join $root build $cell]
file mkdir $out
set net  [file join $out ${cell}_pex.spice]
set rpt  [file join $out pex.rpt]
file delete -force $net $rpt
set sch  [file join $root cells $cell $cell.spice]

set lines {}
set reasons {}
proc finish {} {
    global lines reasons rpt
    if {[llength $reasons] == 0} { lappend lines "PEX PASS" } else { lappend lines "PEX FAIL: [join $reasons {; }]" }
    flow::write_file $rpt "[join $lines \n]\n"
    puts [join $lines \n]
    puts "pex: report [flow::rel $rpt]"
    exit [expr {[llength $reasons] == 0 ? 0 : 1}]
}
lappend lines "pex_mode $mode"
set why [flow::gds_check [file join $out $cell.gds] $cell]
if {$why ne ""} { lappend reasons $why; finish }
set pdk [flow::pdk]

# ------------------------------------------------------------ extraction
set t0 [clock milliseconds]
if {$mode eq "rc"} {
    set steps {
extract do resistance
extract all
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
}
} else {
    set steps {
extract all
ext2spice lvs
ext2spice cthresh 0
}
}
lassign [flow::magic_on_gds pex $cell [string map [list @NET@ $net @STEPS@ $steps] {
@STEPS@
ext2spice -o {@NET@}
puts "PEX_DONE"
}]] problem text xdir
if {$problem ne ""} { lappend reasons "extraction: $problem"; finish }
if {![string match *PEX_DONE* $text]} { lappend reasons "magic extraction did not finish"; finish }
if {[regexp -line {^.*(?:Error|error:).*$} $text m]} { lappend reasons "magic: [string trim $m]"; finish }
puts "pex: extracted [flow::rel $net] ($mode) in [flow::since $t0] s"
if {![file exists $net] || [file size $net] == 0} { lappend reasons "netlist missing or empty"; finish }

# ------------------------------------------------------------ netlist contents
set text [flow::read_file $net]
regsub -all {\n\+} $text { } text
set ports {}
set found 0
set ndev 0; set ncap 0; set nres 0
array set ctot {}
proc base {n} { regsub {\.[tn][0-9]+$} $n {} n; return $n }
proc fF {v} {
    # SPICE value with suffix -> fF
    if {![regexp -nocase {^([-+0-9.eE]+)([a-z]*)$} $v -> x s]} { return 0 }
    switch -nocase -- [string range $s 0 0] {
        f { return [expr {$x}] }
        p { return [expr {$x * 1e3}] }
        n { return [expr {$x * 1e6}] }
        a { return [expr {$x * 1e-3}] }
        u { return [expr {$x * 1e9}] }
        "" { return [expr {$x * 1e15}] }
        default { return 0 }
    }
}
set insub 0
foreach line [split $text \n] {
    set l [string trim $line]
    if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> name rest]} {
        if {[string equal -nocase $name $cell]} {
            set found 1; set insub 1
            foreach w $rest { if {[string first = $w] >= 0} break; lappend ports $w }
        }
        continue
    }
    if {[regexp -nocase {^\.ends} $l]} { set insub 0; continue }
    if {!$insub} continue
    if {[regexp -nocase {^X\S*\s.*\msky130_fd_pr__\S+} $l]} { incr ndev }
    if {[regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} {
        incr ncap
        set f [fF $v]
        foreach n [list [base $a] [base $b]] {
            if {![info exists ctot($n)]} { set ctot($n) 0.0 }
            set ctot($n) [expr {$ctot($n) + $f}]
        }
    }
    if {[regexp -nocase {^R\S*\s} $l]} { incr nres }
}
lappend lines "subckt_ports $ports" "devices $ndev" "capacitors $ncap" "resistors $nres"
# cap_total_fF NET: sum of every capacitor on NET (to VSS and coupling to
# all other nets), device capacitances not included
foreach n [lsort -dictionary [array names ctot]] {
    lappend lines [format "cap_total_fF %s %.3f" $n $ctot($n)]
}
if {!$found} { lappend reasons "no .subckt $cell in the netlist"; finish }
if {$ndev == 0} { lappend reasons "no sky130_fd_pr__ devices in the netlist"; finish }

# ------------------------------------------------------------ the capacitance held
# (flow/capcheck.tcl; bounds spec/spec.tcl PEX_CAP): the netlist's totals
# against what the extraction found (the .ext file) and against the estimate
# that KLayout's reading of the same GDS gives (flow/cap_estimate.drc)
set t0 [clock milliseconds]
set kept [array get ctot]
set capwhy {}
# (a cell with subcells fails here: capcheck::found sums a flat .ext only)
if {[catch {capcheck::found [file join $xdir $cell.ext]} capfound]} {
    lappend capwhy "what the extraction found: $capfound"
}
set capest ""
if {[auto_execok klayout] eq ""} {
    lappend capwhy "klayout not found: the layout's capacitance estimate can't run"
} else {
    set elog [file join $out cap_estimate.log]
    lassign [flow::run [list [flow::need klayout] -b -r [file join $root flow cap_estimate.drc] \
        -rd input=[file join $out $cell.gds] -rd top_cell=$cell -rd halo=[dict get $PEX_CAP halo_um]] $elog] erc etext
    if {$erc != 0} {
        lappend capwhy "the estimate's KLayout run exited $erc (see [flow::rel $elog])"
    } elseif {[catch {capcheck::estimate $etext [capcheck::coefficients [file join $pdk libs.tech magic sky130A.tech]]} capest]} {
        lappend capwhy "the layout's capacitance estimate: $capest"; set capest ""
    }
}
if {![llength $capwhy]} {
    set v [capcheck::verdict $kept $capfound [dict get $capest nets] $PEX_CAP]
    lappend lines {*}[dict get $v lines]
    lassign [dict get $v least] ln lr
    lassign [dict get $v greatest] gn gr
    if {$ln ne ""} { lappend lines [format "cap_estimate_least %s %.3f" $ln $lr] [format "cap_estimate_greatest %s %.3f" $gn $gr] }
    set capwhy [dict get $v reasons]
}
if {[llength $capwhy]} {
    lappend lines "CAPS FAIL: [join $capwhy {; }]"
    lappend reasons {*}[lmap r $capwhy { string cat "capacitance: " $r }]
} else {
    lappend lines "CAPS PASS" "caps_time_s [flow::since $t0]"
}
if {[file exists $sch]} {
    set st [flow::read_file $sch]
    regsub -all {\n\+} $st { } st
    if {[regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s+(\[^\n\]*)$" $st -> rest]} {
        set sp {}
        foreach w $rest { if {[string first = $w] >= 0} break; lappend sp $w }
        if {$sp ne $ports} { lappend reasons "port order differs from the schematic ($ports vs $sp)" }
    }
}

# ------------------------------------------------------------ simulation check
# A tiny deck: supplies on the power ports; for the comparator a slow ramp of
# INP through INN, which must switch OUT (its bias current forced into IB);
# for the reference, EN raised: VREF must come up (0.6 to 1.2 V) and a
# comparator leg must carry current; for other cells an operating point.
set t0 [clock milliseconds]
if {[auto_execok ngspice] eq ""} { lappend reasons "ngspice not found"; finish }
set sdir [file join $out pex_sim]
file mkdir $sdir
set spinit [file join $pdk libs.tech combined spinit]
if {![file exists $spinit]} { lappend reasons "kit spinit missing"; finish }
flow::write_file [file join $sdir .spiceinit] "[flow::read_file $spinit]\nset num_threads=1\n"
set lib [file join $pdk libs.tech combined sky130.lib.spice]
set src {}
set ok_meas {}
# the control block's first command (runs the deck's analysis)
set runcmd run
foreach p $ports {
    switch -regexp -- $p {
        {^(VDD|VPWR|VCC)$}  { lappend src "V$p $p 0 1.8" }
        {^(VSS|VGND|GND)$}  { lappend src "V$p $p 0 0" }
    }
}
if {$cell eq "comparator"} {
    lappend src "VEN EN 0 1.8" "VINN INN 0 0.9" "VINP INP 0 PWL(0 0.85 0.5u 0.85 2.5u 0.95)" "CL OUT 0 10f" "IIB VDD IB 0.7u"
    set ana ".tran 5n 3u"
    set ctl "meas tran vout_lo find v(OUT) at=0.4u\nmeas tran vout_hi find v(OUT) at=2.9u\nmeas tran tsw when v(OUT)=0.9 rise=1\nmeas tran vinp_sw find v(INP) when v(OUT)=0.9 rise=1"
    set ok_meas {vout_lo vout_hi tsw vinp_sw}
} elseif {$cell eq "reference"} {
    # enabled at 10 ns; the comparator legs into 0.6 V; VREF, PB, PBC unloaded
    lappend src "VEN EN 0 PWL(0 0 10n 0 10.1n 1.8)" "VK1 IBK1 0 0.6" "VK2 IBK2 0 0.6"
    set ana ".tran 10n 2u"
    set ctl "meas tran vref_end find v(VREF) at=1.9u\nmeas tran ibk1_end find i(VK1) at=1.9u"
    set ok_meas {vref_end ibk1_end}
} else {
    foreach p $ports {
        if {![regexp {^(VDD|VPWR|VCC|VSS|VGND|GND)$} $p]} { lappend src "R$p $p mid 1meg" }
    }
    lappend src "VMID mid 0 0.9"
    # the operating point from the control block: a deck `.op` is run again
    # after it in batch mode and prints every model's parameters, NaN ones
    # as "<<NAN, error = 7>>"
    set ana ""
    set runcmd op
    # the port voltages ('print all' also prints model parameters as NaN)
    set ctl "print [join [lmap p $ports {format v(%s) $p}] { }]"
}
set deck [file join $sdir pex_check.spice]
flow::write_file $deck "* pex check of $cell ($mode)
.lib $lib tt
.include [file join .. [file tail $net]]
X1 $ports $cell
[join $src \n]
$ana
.control
$runcmd
$ctl
.endc
.end
"
set here [pwd]
cd $sdir
lassign [flow::run [list [flow::need ngspice] -b pex_check.spice] [file join $sdir pex_check.log]] rc stext
cd $here
set simok 1
if {[regexp -line {^.*(?:[Ee]rror|could not find|aborted|Timestep too small|singular matrix).*$} $stext m]} {
    set simok 0; lappend reasons "ngspice: [string trim $m]"
}
foreach m $ok_meas {
    if {[regexp -line "^$m\\s*=\\s*(\\S+)" $stext -> v]} {
        lappend lines "sim_$m $v"
    } else {
        set simok 0; lappend reasons "ngspice: measurement $m failed"
    }
}
if {$cell eq "comparator" && $simok} {
    regexp -line {^vout_lo\s*=\s*(\S+)} $stext -> lo
    regexp -line {^vout_hi\s*=\s*(\S+)} $stext -> hi
    if {!($lo < 0.2 && $hi > 1.6)} { set simok 0; lappend reasons "comparator did not switch (OUT $lo -> $hi)" }
}
if {$cell eq "reference" && $simok} {
    regexp -line {^vref_end\s*=\s*(\S+)} $stext -> vr
    regexp -line {^ibk1_end\s*=\s*(\S+)} $stext -> ik
    if {!($vr > 0.6 && $vr < 1.2 && $ik > 1e-7)} { set simok 0; lappend reasons "reference did not start (VREF $vr V, IBK1 $ik A)" }
}
if {$rc != 0} { set simok 0; lappend reasons "ngspice exit $rc" }
lappend lines "sim [expr {$simok ? {ok} : {fail}}] ([flow::since $t0] s)"
finish
