#!/usr/bin/env tclsh
# flow/gds.tcl CELL
# Runs Magic in batch on cells/CELL/layout.tcl and writes
# build/CELL/CELL.gds and build/CELL/CELL.mag, then writes into the GDS the
# port index of every pin text (a property of the TEXT element, from Magic's
# own ports: see flow/magic/gds_ports.tcl; it is how the port order travels
# with the GDS whichever tool rewrites it). The GDS is what is handed over:
# flow/drc.tcl, lvs.tcl and pex.tcl read it (each into a fresh Magic, see
# flow::magic_on_gds in flow/magic/batch.tcl; KLayout reads it too). The
# .mag is the drawing script's own database, kept for looking at the layout
# in Magic; no sign-off step reads it.
# Exit 1 if Magic printed an error or the GDS is missing.
# Paths are relative to the repo root (the folder above flow/).

source [file join [file dirname [file normalize [info script]]] magic batch.tcl]

if {[llength $argv] != 1} { puts stderr "usage: tclsh flow/gds.tcl CELL"; exit 2 }
set cell [lindex $argv 0]
set root [flow::root]
set src  [file join $root cells $cell layout.tcl]
set out  [file join $root build $cell]
if {![file exists $src]} { flow::fail "gds: no layout script $src" }
file mkdir $out
set gds [file join $out $cell.gds]
set mag [file join $out $cell.mag]
file delete -force $gds $mag

set drv [file join $out gds_run.tcl]
flow::write_file $drv [string map [list @CELL@ $cell @SRC@ $src @GDS@ $gds @OUT@ $out] {
drc off
cd {@OUT@}
load @CELL@ -silent
if {[catch {source {@SRC@}} msg]} {
    puts "LAYOUT ERROR: $msg"
    puts $::errorInfo
    quit -noprompt
}
select top cell
puts "BBOX [box values]"
save @CELL@
gds write {@GDS@}
set i [port first]; set n 0
while {$i >= 0 && [incr n] < 100000} { puts "MAGIC_PORT $i [port $i name]"; set i [port $i next] }
puts "GDS_WRITTEN"
quit -noprompt
}]

set t0 [clock milliseconds]
set log [file join $out gds.log]
lassign [flow::run_magic $drv $log] rc text
set dt [expr {([clock milliseconds] - $t0) / 1000.0}]

set errs {}
foreach line [split $text \n] {
    if {[regexp -nocase {error|cannot|can't|not found|unknown|invalid} $line]} {
        lappend errs $line
    }
}
if {[llength $errs]} {
    puts stderr [join [lrange $errs 0 20] \n]
    flow::fail "gds: Magic reported errors (see $log)"
}
# the port index of each pin text, written into the GDS (Magic's ports: one
# MAGIC_PORT line per index)
if {[string match *GDS_WRITTEN* $text] && [file exists $gds]} {
    set index [dict create]
    foreach {- i name} [regexp -all -line -inline {^MAGIC_PORT (\d+) (\S+)$} $text] { dict set index $name $i }
    if {![dict size $index]} { flow::fail "gds: the drawing has no ports (see $log)" }
    set why [flow::gds_mark_ports $gds $cell $index]
    if {$why ne ""} { flow::fail "gds: $why" }
    puts "gds: port indices in the GDS: [join [lmap {n i} $index {format %s=%s $n $i}] { }]"
}
if {![string match *GDS_WRITTEN* $text]} { flow::fail "gds: Magic did not finish (see $log)" }
if {![file exists $gds] || [file size $gds] == 0} { flow::fail "gds: $gds missing or empty" }
if {![file exists $mag]} { flow::fail "gds: $mag missing" }
foreach line [split $text \n] { if {[string match layout:* $line]} { puts $line } }
puts [format "gds: wrote %s (%.1f s)" [flow::rel $gds] $dt]
exit 0
