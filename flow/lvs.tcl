#!/usr/bin/env tclsh
# flow/lvs.tcl CELL [layout_netlist] [schematic_netlist]
# Layout-versus-schematic of CELL.
#   layout_netlist     default: extracted here by Magic from build/CELL/CELL.gds,
#                      the file flow/gds.tcl hands over (not the drawing
#                      script's .mag), read into a fresh Magic in its own
#                      emptied folder build/CELL/from_gds/lvs
#                      (flow::magic_on_gds; extract all; ext2spice lvs;
#                      ext2spice -o) into build/CELL/CELL_lvs.spice. Its
#                      `.subckt CELL` ports are the GDS's pin texts, in the
#                      order of the port index each carries (a property of
#                      the text, see flow/magic/gds_ports.tcl), whichever tool
#                      wrote the GDS; never taken from the schematic. Give
#                      "-" for the default.
#   schematic_netlist  default: cells/CELL/CELL.spice
# Runs netgen -batch lvs with the kit's sky130A_setup.tcl into build/CELL/lvs.out.
# PASS only if lvs.out says "Final result: Circuits match uniquely." and has
# none of "Property errors were found", "Mismatch", "failed pin matching",
# "do not match"; and the ports of the layout's `.subckt CELL` line equal,
# in order, those of the schematic's (netgen alone accepts swapped top ports).
# Writes build/CELL/lvs.rpt:
#   netgen_result match|mismatch|property_errors|missing
#   port_order ok|differs: <layout ports> vs <schematic ports>
#   LVS PASS | LVS FAIL: <reason>
# Exit 0 on PASS, 1 on FAIL.

source [file join [file dirname [file normalize [info script]]] magic batch.tcl]

if {[llength $argv] < 1 || [llength $argv] > 3} {
    puts stderr "usage: tclsh flow/lvs.tcl CELL \[layout_netlist|-\] \[schematic_netlist\]"
    exit 2
}
set cell [lindex $argv 0]
set lay  [lindex $argv 1]
set sch  [lindex $argv 2]
set root [flow::root]
set out  [file join $root build $cell]
file mkdir $out
set rpt  [file join $out lvs.rpt]
set lvsout [file join $out lvs.out]
file delete -force $rpt $lvsout
if {$sch eq "" || $sch eq "-"} { set sch [file join $root cells $cell $cell.spice] }
set sch [file normalize $sch]

set result missing
set portline "differs: not checked"
set reasons {}

proc finish {} {
    global result portline reasons rpt
    set lines [list "netgen_result $result" "port_order $portline"]
    if {[llength $reasons] == 0} { lappend lines "LVS PASS" } else { lappend lines "LVS FAIL: [join $reasons {; }]" }
    flow::write_file $rpt "[join $lines \n]\n"
    puts [join $lines \n]
    puts "lvs: report [flow::rel $rpt]"
    exit [expr {[llength $reasons] == 0 ? 0 : 1}]
}

# ports of the `.subckt CELL` line of a SPICE file (with + continuations);
# returns "" if there is no such line
proc subckt_ports {path cell} {
    set text [flow::read_file $path]
    # join continuation lines
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set l [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> name rest]} {
            if {[string equal -nocase $name $cell]} {
                set ports {}
                foreach w $rest {
                    if {[string first = $w] >= 0} break   ;# parameters
                    lappend ports $w
                }
                return [list 1 $ports]
            }
        }
    }
    return [list 0 {}]
}

if {![file exists $sch]} { lappend reasons "schematic netlist missing: $sch"; finish }
set pdk [flow::pdk]
set setup [file join $pdk libs.tech netgen sky130A_setup.tcl]
if {![file exists $setup]} { lappend reasons "netgen setup missing: $setup"; finish }

# ------------------------------------------------------------ extraction
set t0 [clock milliseconds]
if {$lay eq "" || $lay eq "-"} {
    set lay [file join $out ${cell}_lvs.spice]
    file delete -force $lay
    lassign [flow::magic_on_gds lvs $cell [string map [list @NET@ $lay] {
extract all
ext2spice lvs
ext2spice -o {@NET@}
puts "EXTRACT_DONE"
}]] problem text
    if {$problem ne ""} { lappend reasons "extraction: $problem"; finish }
    if {![string match *EXTRACT_DONE* $text]} { lappend reasons "magic extraction did not finish"; finish }
    if {[regexp -line {^.*(?:Error|error:).*$} $text m]} { lappend reasons "magic: [string trim $m]"; finish }
    puts "lvs: extracted [flow::rel $lay] in [flow::since $t0] s"
} else {
    set lay [file normalize $lay]
}
if {![file exists $lay] || [file size $lay] == 0} { lappend reasons "layout netlist missing or empty: $lay"; finish }

# ------------------------------------------------------------ netgen
set t0 [clock milliseconds]
if {[auto_execok netgen] eq ""} { lappend reasons "netgen not found"; finish }
set here [pwd]
cd $out
lassign [flow::run [list [flow::need netgen] -batch lvs "$lay $cell" "$sch $cell" $setup $lvsout] \
    [file join $out netgen.log]] rc text
cd $here
puts "lvs: netgen [flow::since $t0] s"
if {![file exists $lvsout] || [file size $lvsout] == 0} {
    set result missing
    lappend reasons "netgen wrote no output"
} else {
    set o [flow::read_file $lvsout]
    set final [regexp {Final result: Circuits match uniquely\.} $o]
    set prop  [regexp {Property errors were found} $o]
    set bad   [regexp {Mismatch|failed pin matching|do not match} $o]
    if {$final && !$prop && !$bad} {
        set result match
    } elseif {$final && $prop && !$bad} {
        set result property_errors
        lappend reasons "netgen: property errors"
    } else {
        set result mismatch
        lappend reasons "netgen: circuits do not match"
    }
    # the (short) reasons netgen gives, for the log
    foreach line [split $o \n] {
        if {[regexp {Property errors|Mismatch|failed pin|do not match|Final result|Netlists match} $line]} {
            puts "  netgen: [string trim $line]"
        }
    }
}

# ------------------------------------------------------------ port order
lassign [subckt_ports $lay $cell] okl pl
lassign [subckt_ports $sch $cell] oks ps
if {!$okl} {
    set portline "differs: no .subckt $cell in layout netlist"
    lappend reasons "port order: no .subckt $cell line in the layout netlist"
} elseif {!$oks} {
    set portline "differs: no .subckt $cell in schematic netlist"
    lappend reasons "port order: no .subckt $cell line in the schematic netlist"
} elseif {$pl ne $ps} {
    set portline "differs: layout ($pl) vs schematic ($ps)"
    lappend reasons "port order differs"
} else {
    set portline ok
}
finish
