#!/usr/bin/env tclsh
# flow/drc.tcl CELL
# Design-rule sign-off of build/CELL/CELL.gds, the file flow/gds.tcl hands
# over (the .mag the drawing script left beside it is not read):
#   (a) Magic full DRC (drc(full), euclidean) on the GDS read into a fresh
#       Magic in its own emptied folder build/CELL/from_gds/drc
#       (flow::magic_on_gds), counting the boxes of `drc listall why`
#   (b) the kit's KLayout deck sky130A_mr.drc (feol, beol, offgrid),
#       counting the <item> elements of its report database
#   (c) the project's guard-ring check flow/guard_ring.drc (KLayout)
# Writes build/CELL/drc.rpt:
#   magic_drc_errors N
#   klayout_drc_errors N
#   guard_ring_errors N
#   DRC PASS | DRC FAIL: <reason>
# A count that could not be read is written as `unknown` and fails the run.
# Exit 0 on PASS, 1 on FAIL.

source [file join [file dirname [file normalize [info script]]] magic batch.tcl]

if {[llength $argv] != 1} { puts stderr "usage: tclsh flow/drc.tcl CELL"; exit 2 }
set cell [lindex $argv 0]
set root [flow::root]
set out  [file join $root build $cell]
set gds  [file join $out $cell.gds]
set rpt  [file join $out drc.rpt]
file mkdir $out
file delete -force $rpt

array set count {magic unknown klayout unknown guard unknown}
set reasons {}
set details {}

proc finish {} {
    global count reasons details rpt
    set lines [list "magic_drc_errors $count(magic)" \
                    "klayout_drc_errors $count(klayout)" \
                    "guard_ring_errors $count(guard)"]
    foreach k {magic klayout guard} {
        if {![string is integer -strict $count($k)]} {
            if {![llength [lsearch -all -glob $reasons "$k*"]]} { lappend reasons "$k count could not be read" }
        } elseif {$count($k) > 0} {
            lappend reasons "$k errors $count($k)"
        }
    }
    if {[llength $reasons] == 0} {
        lappend lines "DRC PASS"
    } else {
        lappend lines "DRC FAIL: [join $reasons {; }]"
    }
    flow::write_file $rpt "[join $lines \n]\n"
    foreach d $details { puts $d }
    puts [join $lines \n]
    puts "drc: report [flow::rel $rpt]"
    exit [expr {[llength $reasons] == 0 ? 0 : 1}]
}

# count <item> elements of a KLayout report database; -1 if unparsable
proc lyrdb_items {path} {
    if {![file exists $path] || [file size $path] == 0} { return -1 }
    set x [flow::read_file $path]
    if {![regexp {<report-database>} $x] || ![regexp {</report-database>\s*$} $x]} { return -1 }
    if {![regexp {<items>} $x] && ![regexp {<items/>} $x]} { return -1 }
    set n [regexp -all {<item>} $x]
    return $n
}
# per-category counts of a report database, as a list "cat n ..."
proc lyrdb_cats {path} {
    set x [flow::read_file $path]
    array set c {}
    foreach {- cat} [regexp -all -inline {<item>\s*(?:<tags>[^<]*</tags>\s*|<tags/>\s*)?<category>'?([^<']*)'?</category>} $x] {
        if {![info exists c($cat)]} { set c($cat) 0 }
        incr c($cat)
    }
    set l {}
    foreach k [lsort [array names c]] { lappend l $k $c($k) }
    return $l
}

# a missing, empty or truncated GDS fails before any tool runs
set why [flow::gds_check $gds $cell]
if {$why ne ""} {
    lappend reasons $why
    finish
}
set pdk [flow::pdk]

# ------------------------------------------------------------ (a) Magic
set t0 [clock milliseconds]
set body {
drc style drc(full)
drc euclidean on
select top cell
expand
box grow c 2um
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] {
    puts "MAGIC_DRC_RULE [llength $boxes] $why"
    foreach b $boxes { puts "MAGIC_DRC_BOX $b" }
    incr n [llength $boxes]
}
puts "MAGIC_DRC_TOTAL $n"
}
# (Magic's DRC looks at paint only: the GDS's ports are not read)
lassign [flow::magic_on_gds drc $cell $body 0] problem text
if {$problem ne ""} {
    lappend reasons "magic: $problem"
} else {
    if {[regexp -line {^MAGIC_DRC_TOTAL (\d+)\s*$} $text -> n]} {
        set count(magic) $n
        foreach line [split $text \n] {
            if {[string match MAGIC_DRC_RULE* $line]} { lappend details "  magic: [string range $line 15 end]" }
        }
    } else {
        lappend reasons "magic: no DRC total in [flow::rel $out/drc_magic.log]"
    }
    if {[regexp -line {^(?:Error|.*[Ee]rror while|Cell .* couldn't be read|.*not found).*$} $text m]} {
        lappend reasons "magic: $m"
    }
}
lappend details "drc: magic [flow::since $t0] s"

# ------------------------------------------------------------ (b) KLayout kit deck
set t0 [clock milliseconds]
set deck [file join $pdk libs.tech klayout drc sky130A_mr.drc]
set kdb  [file join $out ${cell}_klayout.lyrdb]
file delete -force $kdb
if {[auto_execok klayout] eq ""} {
    lappend reasons "klayout: not found on PATH"
} elseif {![file exists $deck]} {
    lappend reasons "kit deck missing: $deck"
} else {
    lassign [flow::run [list [flow::need klayout] -b -r $deck -rd input=$gds -rd top_cell=$cell \
        -rd report=$kdb -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1] \
        [file join $out drc_klayout.log]] rc text
    if {![regexp {FEOL section} $text] || ![regexp {BEOL section} $text]} {
        lappend reasons "klayout: deck did not run its FEOL/BEOL sections"
    }
    set n [lyrdb_items $kdb]
    if {$n < 0} {
        lappend reasons "klayout: report [flow::rel $kdb] missing or unparsable"
    } else {
        set count(klayout) $n
        foreach {c k} [lyrdb_cats $kdb] { lappend details "  klayout: $k $c" }
    }
}
lappend details "drc: klayout [flow::since $t0] s"

# ------------------------------------------------------------ (c) guard rings
set t0 [clock milliseconds]
set gdeck [file join $root flow guard_ring.drc]
set gdb   [file join $out ${cell}_guard_ring.lyrdb]
file delete -force $gdb
if {[auto_execok klayout] eq ""} {
    lappend reasons "guard: klayout not found on PATH"
} elseif {![file exists $gdeck]} {
    lappend reasons "guard-ring deck missing"
} else {
    lassign [flow::run [list [flow::need klayout] -b -r $gdeck -rd input=$gds -rd top_cell=$cell \
        -rd report=$gdb] [file join $out drc_guard_ring.log]] rc text
    set n [lyrdb_items $gdb]
    if {![regexp -line {^GR_COUNTS diff=(\d+) tdiff=(\d+) pdiff=(\d+) prings=(\d+) nrings=(\d+)} $text \
            m nd nt np npr nnr]} {
        lappend reasons "guard: deck did not finish (see [flow::rel $out/drc_guard_ring.log])"
    } elseif {$n < 0} {
        lappend reasons "guard: report [flow::rel $gdb] missing or unparsable"
    } else {
        set count(guard) $n
        lappend details "  guard: $nt transistor diffusions, $np p-diffusions, $npr closed p+ rings, $nnr closed n+ rings"
        foreach {c k} [lyrdb_cats $gdb] { lappend details "  guard: $k $c" }
    }
}
lappend details "drc: guard ring [flow::since $t0] s"

finish
