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

# Differences between the specification table of a request text and a copied
# table (the lines of spec/request-table.md after its comment line), and
# between each row and its reading in SPEC_READING. Returns a list of
# differences; empty when all agree.
proc spec_differences {request_text copy_lines readings} {
    set diffs {}
    set req [spec_table_rows [spec_table_lines $request_text]]
    set cpy [spec_table_rows $copy_lines]
    if {[llength $req] != [llength $cpy]} { lappend diffs "request has [llength $req] rows, copy has [llength $cpy]" }
    foreach r $req c $cpy {
        foreach what {row limit status} a $r b $c {
            if {$a ne $b} { lappend diffs "$what differs: request '$a', copy '$b'" }
        }
    }
    foreach r $req {
        lassign $r row limit status
        if {![dict exists $readings $row]} { lappend diffs "no reading for row '$row'"; continue }
        set rd [dict get $readings $row]
        set nums [numbers_in "$row $limit"]
        set want [dict get $rd numbers]
        if {[llength $nums] != [llength $want]} { lappend diffs "row '$row': numbers [list $nums] in the table, [list $want] in the reading"; continue }
        foreach n $nums w $want { if {$n != $w} { lappend diffs "row '$row': number $n in the table, $w in the reading" } }
        set num [dict get $rd number]
        if {$num ne "" && $num ni $nums} { lappend diffs "row '$row': limit number $num is not in the table's text" }
        # the reading's sense must be the one written: ≤ and 'within ±' and 'by' are upper limits, ≥ a lower one
        set kind [dict get $rd kind]
        switch -glob -- $limit {
            "≤ ±*" - "within ±*" { set k abs_le }
            "≤*" { set k le }
            "≥*" { set k ge }
            "by *" { set k done_edge }
            "meets *" { set k pattern }
            default { set k unknown }
        }
        if {$k ne $kind} { lappend diffs "row '$row': limit '$limit' reads as $k, the reading says $kind" }
    }
    foreach row [dict keys $readings] {
        if {$row ni [lmap r $req {lindex $r 0}]} { lappend diffs "reading for a row the request does not have: '$row'" }
    }
    return $diffs
}

# The output of a run swept over the temperature grid (spec/spec.tcl,
# bench_sweep: one ngspice run a process, its deck printing 'TEMP T' before
# each temperature's figures), split into a run folder a corner, as a run a
# corner would have left them: OUTROOT/PROCESS_T/BENCH/{out.txt,rc}. TEXT is
# all that ngspice printed, RC its exit code, TEMPS the grid. The lines
# before the first 'TEMP' line (ngspice's own start) go to every corner; the
# lines after 'TEMP T', up to the next, to corner PROCESS_T alone, so that an
# error printed while T was simulated fails that corner. A temperature of
# the grid with no section, or with two, and a section of a temperature not
# on the grid leave an ERROR line in the corners concerned (every corner,
# for one off the grid); each corner gets RC. Returns the corners written.
proc split_sweep_run {text rc outroot bench proc temps} {
    set head {}; set sec {}; set cur ""; set stray {}
    foreach l [split $text \n] {
        if {[regexp {^TEMP (\S+)\s*$} $l -> t]} {
            if {![string is integer -strict $t] || $t ni $temps} { lappend stray "ERROR: sim.tcl: a section of temperature '$t', not on the grid"; set cur ""; continue }
            if {[dict exists $sec $t]} { dict lappend sec $t "ERROR: sim.tcl: a second section of temperature $t" }
            set cur $t
            dict lappend sec $t "* the section of $t °C of the swept run ../../${proc}_sweep/$bench (flow/lib.tcl, split_sweep_run)"
            continue
        }
        if {$cur eq ""} { lappend head $l } else { dict lappend sec $cur $l }
    }
    set out {}
    foreach t $temps {
        set dir [file join $outroot ${proc}_$t $bench]
        file delete -force $dir; file mkdir $dir
        set body [concat $head $stray]
        if {[dict exists $sec $t]} { set body [concat $body [dict get $sec $t]] } else { lappend body "ERROR: sim.tcl: the swept run printed no section for $t °C" }
        write_file [file join $dir out.txt] "[join $body \n]\n"
        write_file [file join $dir rc] "$rc\n"
        lappend out ${proc}_$t
    }
    return $out
}

# The layout figures of a cell from the reports of make drc, make lvs and
# make pex in DIR (drc.rpt, lvs.rpt, pex.rpt): a flat list {name value ...}
# in the order a README prints them. A missing report, a missing line or a
# report whose verdict line is missing is an error (never a blank figure).
proc report_lines {path} {
    set d {}
    foreach l [split [read_file $path] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w]} { continue }
        dict lappend d [lindex $w 0] [lrange $w 1 end]
    }
    return $d
}
proc report_value {d key path} {
    if {![dict exists $d $key]} { error "no '$key' line in $path" }
    set v [dict get $d $key]
    if {[llength $v] != 1} { error "'$key' given [llength $v] times in $path" }
    return [join [lindex $v 0]]
}
# each report: its file, its verdict key, and {label key} of its lines
set LAYOUT_REPORTS {
    drc.rpt DRC {
        "DRC verdict" DRC
        "Magic drc(full) errors" magic_drc_errors
        "KLayout sky130A_mr.drc errors" klayout_drc_errors
        "guard-ring check errors" guard_ring_errors
    }
    lvs.rpt LVS {
        "LVS verdict" LVS
        "netgen result" netgen_result
        "port order" port_order
    }
    pex.rpt PEX {
        "PEX verdict (the extraction and its check simulation)" PEX
        "extracted ports, in order" subckt_ports
        "extracted devices" devices
        "extracted capacitors" capacitors
        "capacitance held (kept as found, and against the layout's estimate)" CAPS
        "extracted over estimated, least (net, ratio)" cap_estimate_least
        "extracted over estimated, greatest (net, ratio)" cap_estimate_greatest
    }
}
proc layout_figures {cell dir} {
    set out {}
    foreach {f verdict lines} $::LAYOUT_REPORTS {
        set p [file join $dir $f]; set d [report_lines $p]
        if {![dict exists $d $verdict]} { error "no $verdict verdict line in $p" }
        foreach {label key} $lines { lappend out $label [report_value $d $key $p] }
    }
    # the pex report's per-net capacitances
    set p [file join $dir pex.rpt]; set d [report_lines $p]
    if {![dict exists $d cap_total_fF]} { error "no cap_total_fF lines in $p" }
    set caps {}
    foreach x [dict get $d cap_total_fF] {
        lassign $x net v
        if {![string is double -strict $v]} { error "cap_total_fF of $net in $p is '$v'" }
        lappend caps "$net [format %.3f $v]"
    }
    lappend out "each net's total capacitance, fF" [join $caps {, }]
    # the estimate from the layout (flow/cap_estimate.drc), with the ratio
    # of the extracted total to it; the supplies are not estimated
    if {![dict exists $d cap_estimate_fF]} { error "no cap_estimate_fF lines in $p" }
    set est {}
    foreach x [dict get $d cap_estimate_fF] {
        lassign $x net v r
        if {![string is double -strict $v] || ![string is double -strict $r]} { error "cap_estimate_fF of $net in $p is '$v $r'" }
        lappend est "$net [format %.3f $v] ([format %.3f $r])"
    }
    lappend out "each net's estimate from the layout, fF (extracted over estimated)" [join $est {, }]
    return $out
}

# The commit a run of CELL names: HEAD's short hash, with " with uncommitted
# changes" when the cell's sources, the spec or the flow differ from it
proc source_commit {cell} {
    if {[catch {exec git -C $::ROOT rev-parse --short HEAD} c]} { return "unknown (no git)" }
    if {![catch {exec git -C $::ROOT status --porcelain -- cells/$cell spec flow} st] && [string trim $st] ne ""} { append c " with uncommitted changes" }
    return $c
}

# The SHA-256 of a GDS stream file with the time stamps of its BGNLIB and
# BGNSTR records set to zero (the rest byte for byte): two writes of the same
# layout at different times give the same digest. A file that is not a
# sequence of whole records raises an error.
proc gds_masked_digest {path} {
    if {![file exists $path]} { error "no GDS $path" }
    set f [open $path rb]; set d [read $f]; close $f
    set n [string length $d]; set i 0; set out ""
    while {$i + 4 <= $n} {
        binary scan $d @${i}Sucu len type
        if {$len < 4 || $i + $len > $n} { error "GDS $path: a record at byte $i does not fit ($len bytes)" }
        set rec [string range $d $i [expr {$i + $len - 1}]]
        # BGNLIB (1) and BGNSTR (5): two dates of six 2-byte integers
        if {$type == 1 || $type == 5} { set rec "[string range $rec 0 3][string repeat \0 [expr {$len - 4}]]" }
        append out $rec
        incr i $len
        if {$type == 4} { break }
    }
    append out [string range $d $i end]
    set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] "uxbal-gds-[pid]-[clock clicks].bin"]
    set f [open $tmp wb]; puts -nonewline $f $out; close $f
    set rc [catch {exec sha256sum $tmp} o]
    file delete $tmp
    if {$rc} { error "sha256sum: $o" }
    return [lindex $o 0]
}
