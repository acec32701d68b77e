# lib.tcl: procs shared by the flow scripts and the tests.
# Every reader here fails loudly: a missing file, an unparsed line or a missing
# value raises an error; nothing is read as zero or as a pass.

proc repo_root {} {
    return [file normalize [file join [file dirname [info script]] ..]]
}
set ::ROOT [file normalize [file join [file dirname [file normalize [info script]]] ..]]

proc read_file {path} {
    if {![file exists $path]} { error "missing file: $path" }
    set f [open $path r]; fconfigure $f -encoding utf-8
    set t [read $f]; close $f
    return $t
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]; fconfigure $f -encoding utf-8
    puts -nonewline $f $text; close $f
}

# The lines of the first markdown table that follows the heading line starting
# "Specification table" (header and rule line included).
proc spec_table_lines {text} {
    set out {}; set state seek
    foreach l [split $text \n] {
        switch $state {
            seek { if {[string match "Specification table*" $l]} { set state pre } }
            pre  { if {[string match "|*" $l]} { lappend out $l; set state in } }
            in   { if {[string match "|*" $l]} { lappend out $l } else { break } }
        }
    }
    if {[llength $out] < 3} { error "no specification table found" }
    return $out
}

# Rows of a specification table as a list of {row limit status} triples.
proc spec_table_rows {lines} {
    set rows {}
    set header [lindex $lines 0]
    set cells [lmap c [lrange [split $header |] 1 end-1] {string trim $c}]
    if {$cells ne {Row Limit Status}} { error "specification table header is '$cells', not 'Row Limit Status'" }
    if {![regexp {^\|[-| :]+\|$} [string trim [lindex $lines 1]]]} { error "no rule line under the table header" }
    foreach l [lrange $lines 2 end] {
        set cells [lmap c [lrange [split [string trim $l] |] 1 end-1] {string trim $c}]
        if {[llength $cells] != 3} { error "table line does not have three cells: $l" }
        lappend rows $cells
    }
    return $rows
}

# Every number written in a text, in order (decimal numbers only).
proc numbers_in {text} {
    return [regexp -all -inline {[0-9]+(?:\.[0-9]+)?} $text]
}

# Loads spec/spec.tcl into the global namespace (UTF-8: the rows hold µ, ±, –).
proc load_spec {} {
    uplevel #0 [list source -encoding utf-8 [file join $::ROOT spec spec.tcl]]
}
catch { fconfigure stdout -encoding utf-8 }
