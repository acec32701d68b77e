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
