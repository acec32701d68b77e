# Helpers shared by the sign-off scripts flow/gds.tcl, drc.tcl, lvs.tcl,
# pex.tcl (plain tclsh, not Magic).  All paths are derived from the location
# of this file: the repo root is two folders up.
namespace eval flow {
    variable here [file dirname [file normalize [info script]]]
}

# repo root
proc flow::root {} {
    variable here
    return [file dirname [file dirname $here]]
}

# path relative to the repo root, for messages and reports
proc flow::rel {path} {
    set r [flow::root]/
    set p [file normalize $path]
    if {[string first $r $p] == 0} { return [string range $p [string length $r] end] }
    return $p
}

proc flow::fail {msg} {
    puts stderr $msg
    exit 1
}

proc flow::write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc flow::read_file {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# the kit root, from $PDK_ROOT
proc flow::pdk {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        flow::fail "PDK_ROOT is not set"
    }
    set p [file join $env(PDK_ROOT) sky130A]
    if {![file isdirectory $p]} { flow::fail "no sky130A under PDK_ROOT ($env(PDK_ROOT))" }
    return $p
}

# a tool on PATH, or fail
proc flow::need {tool} {
    set p [auto_execok $tool]
    if {$p eq ""} { flow::fail "required tool '$tool' not found on PATH" }
    return [lindex $p 0]
}

# run a command line (list), stdin from /dev/null, stdout+stderr to LOG.
# Returns {exitcode text-of-log}.
proc flow::run {cmd log} {
    set rc 0
    if {[catch {exec {*}$cmd </dev/null >& $log} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set rc [lindex $ec 2] } else { set rc -1 }
    }
    set text ""
    if {[file exists $log]} { set text [flow::read_file $log] }
    return [list $rc $text]
}

# Magic in batch on a driver script, with the kit's magicrc.
proc flow::run_magic {script log} {
    set magic [flow::need magic]
    set rc [file join [flow::pdk] libs.tech magic sky130A.magicrc]
    return [flow::run [list $magic -dnull -noconsole -rcfile $rc $script] $log]
}

# elapsed seconds since T0 (clock milliseconds)
proc flow::since {t0} { return [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] }

# ---------------------------------------------------------------- the GDS
# The sign-off steps (drc.tcl's Magic part, lvs.tcl's extraction, pex.tcl)
# read build/CELL/CELL.gds, the file flow/gds.tcl hands over, never the .mag
# the drawing script left beside it.

# A structural check of a GDS stream file, in plain Tcl: it starts with a
# HEADER record, every record is at least 4 bytes long and even, the records
# run to an ENDLIB with nothing but zero padding after it, every BGNSTR has
# its ENDSTR, and a structure named CELL is there. Returns "" if so, else the
# reason (a missing, empty, truncated or foreign file).
proc flow::gds_check {path cell} {
    if {![file exists $path]} { return "no GDS [flow::rel $path] (run flow/gds.tcl first)" }
    if {[file size $path] == 0} { return "GDS [flow::rel $path] is empty" }
    set f [open $path rb]
    set d [read $f]
    close $f
    set n [string length $d]
    set i 0; set open 0; set names {}; set ended 0
    while {$i + 4 <= $n} {
        binary scan $d @${i}Sucucu len type dt
        if {$i == 0 && $type != 0x00} { return "GDS [flow::rel $path] does not start with a HEADER record" }
        if {$len < 4 || $len % 2} { return "GDS [flow::rel $path]: bad record length $len at byte $i" }
        if {$i + $len > $n} { return "GDS [flow::rel $path] ends inside a record (byte $i of $n): truncated" }
        switch -- $type {
            5 { incr open }
            7 { incr open -1 }
            6 {
                set s [string range $d [expr {$i + 4}] [expr {$i + $len - 1}]]
                lappend names [string trimright $s \0]
            }
            4 { set ended 1; incr i $len; break }
        }
        incr i $len
    }
    if {!$ended} { return "GDS [flow::rel $path] has no ENDLIB record: truncated" }
    if {[string trimright [string range $d $i end] \0] ne ""} { return "GDS [flow::rel $path] has data after its ENDLIB" }
    if {$open != 0} { return "GDS [flow::rel $path]: a structure is not closed" }
    if {$cell ni $names} { return "GDS [flow::rel $path] has no structure named $cell (it has: [join $names { }])" }
    return ""
}

# Runs Magic on the GDS of CELL for sign-off step STEP: checks the file
# (flow::gds_check), reads its ports (flow::gds_ports: the pin texts and the
# port index each carries, see flow/magic/gds_ports.tcl; not when PORTS is 0,
# for a step that uses no ports: DRC), empties the step's
# own folder build/CELL/from_gds/STEP (so that no .mag or .ext of the drawing
# script or of an earlier run is on Magic's search path: that folder is
# Magic's working folder and holds only what this run writes), then writes
# and runs a driver that does, in a fresh Magic: cd there, `gds read` the
# GDS, `load CELL` (only if the read made a cell of that name), sets the top
# cell's ports (unless PORTS is 0), `select top cell`, then BODY (Magic Tcl lines; @DIR@ in BODY
# is replaced by the folder).
# Ports: Magic's `gds read` makes ports from the order of the elements in the
# stream (a label whose label-purpose box comes before its text becomes a
# port, numbered in the order read), which depends on the tool that wrote the
# GDS. So the driver first turns every label back into a plain label, then
# makes a port of the label at each pin text, with the index that text
# carries (flow::magic_port_lines), and lists the ports Magic then has; they
# must be those of the GDS, name for index, or the read is a problem. The
# port order of the extracted `.subckt` is thus the one the GDS carries, never
# the schematic's.
# Returns {problem text dir}: problem is "" when the GDS was read and its
# ports set, else why not; text is Magic's log (also in
# build/CELL/STEP_magic.log).
proc flow::magic_on_gds {step cell body {useports 1}} {
    set out [file join [flow::root] build $cell]
    set gds [file join $out $cell.gds]
    set dir [file join $out from_gds $step]
    set log [file join $out ${step}_magic.log]
    file delete -force $dir $log
    set why [flow::gds_check $gds $cell]
    if {$why ne ""} { return [list $why "" $dir] }
    set fixup ""
    if {$useports} {
        lassign [flow::gds_ports $gds $cell] why ports
        if {$why ne ""} { return [list $why "" $dir] }
        set fixup [flow::magic_port_lines $ports]
    }
    if {[auto_execok magic] eq ""} { return [list "magic not found on PATH" "" $dir] }
    file mkdir $dir
    set drv [file join $dir ${step}_driver.tcl]
    flow::write_file $drv "[string map [list @CELL@ $cell @GDS@ $gds @DIR@ $dir] {
cd {@DIR@}
gds read {@GDS@}
if {[lsearch -exact [cellname list allcells] {@CELL@}] < 0} {
    puts "GDS_READ_FAIL no cell @CELL@ after gds read"
    quit -noprompt
}
load {@CELL@}
select top cell
puts "GDS_READ_OK @CELL@ [box values]"
}]\n$fixup\n[string map [list @DIR@ $dir] $body]\nquit -noprompt\n"
    lassign [flow::run_magic $drv $log] rc text
    set bad {}
    if {![regexp -line {^GDS_READ_OK } $text]} {
        if {[regexp -line {^GDS_READ_FAIL (.*)$} $text -> m]} { lappend bad $m } else { lappend bad "Magic did not read the GDS (see [flow::rel $log])" }
    }
    if {$useports && ![llength $bad]} {
        # the ports Magic has after the fix-up: those of the GDS, name for index
        set want [lmap p $ports { list [lindex $p 1] [lindex $p 0] }]
        set want [lsort -unique -integer -index 0 $want]
        set got [lmap {- i n} [regexp -all -line -inline {^GDS_PORT (-?\d+) (.*)$} $text] { list $i $n }]
        if {![regexp -line {^GDS_PORTS_DONE$} $text]} {
            lappend bad "Magic did not set the ports (see [flow::rel $log])"
        } elseif {$got ne $want} {
            lappend bad "Magic's ports after the read ([join $got {, }]) are not the GDS's pins ([join $want {, }])"
        }
    }
    foreach line [split $text \n] {
        if {[regexp {Error while reading|Unexpected EOF|[Uu]nknown layer|couldn't be read|Creating new cell|Exactly one label|already used by port|already a port} $line]} {
            lappend bad [string trim $line]
        }
    }
    return [list [join [lrange $bad 0 3] {; }] $text $dir]
}

source [file join $flow::here gds_ports.tcl]
