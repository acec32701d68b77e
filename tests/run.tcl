# tests/run.tcl ?PATTERN?: runs every tests/test_*.tcl (each in its own tclsh,
# a few at once), counts the PASS, FAIL and MISS lines, prints the listed
# misses, the fault table and the unmet list, and ends with the line
# 'N passed, N failed'. A test file that exits non-zero, or prints a line that
# is none of these, is printed as it is. Exit 1 if anything failed.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
catch { fconfigure stdout -encoding utf-8 }
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "test_*.tcl"}]
set files [lsort [glob -nocomplain -directory $here $pattern]]
set jobs [expr {[info exists env(TEST_JOBS)] ? $env(TEST_JOBS) : 3}]
set pass 0; set fail 0; set misses {}; set fails {}
if {![llength $files]} { puts "no test files"; puts "0 passed, 1 failed"; exit 1 }
# the cost log of this run (flow/costs.tcl): every ngspice run and test case
# appends a line; printed as the table of where the time goes, and each
# cell's runs held to its share (spec/ci.tcl) when every test file ran
source [file join $root flow costs.tcl]
set costlog [file join $root build ci-time costs.txt]
file mkdir [file dirname $costlog]
file delete $costlog
close [open $costlog w]
set env(UXBAL_COSTLOG) $costlog
set full_run [expr {$pattern eq "test_*.tcl"}]
# the start of this run: a file the sign-off writes after it counts as this
# run's (test_faults.tcl reads the sign-off's runs as the unpatched figures)
set env(UXBAL_RUN_START) [clock seconds]
# a test file that starts only after another of this run has finished: the
# planted faults compare with the sign-off's runs of test_design.tcl
set AFTER {test_faults.tcl test_design.tcl}

array set chan {}
set active {}
proc start {f} {
    global chan active
    set c [open "|tclsh [list $f] 2>@1" r]
    fconfigure $c -blocking 1 -encoding utf-8
    set chan($c) $f; set ::outbuf($c) ""; set ::started($c) [clock seconds]
    fileevent $c readable [list collect $c]
    lappend active $c
}
proc collect {c} {
    global chan active pass fail misses fails
    if {[gets $c line] >= 0} { append ::outbuf($c) $line\n; return }
    fileevent $c readable {}
    set f [file tail $chan($c)]
    set rc [catch {close $c} err]
    set secs [expr {[clock seconds] - $::started($c)}]
    costs::log file $f $secs
    puts "---- $f ($secs s)"
    foreach l [split [string trimright $::outbuf($c)] \n] {
        puts "  $l"
        if {[string match "PASS *" $l]} { incr pass } \
        elseif {[string match "FAIL *" $l]} { incr fail; lappend fails "$f: $l" } \
        elseif {[string match "MISS *" $l]} { lappend misses "$f: $l" }
    }
    if {$rc} { incr fail; lappend fails "$f: exited with an error: [string range $err 0 300]" }
    set active [lsearch -all -inline -not -exact $active $c]
    set ::done_one 1
}
set t_start [clock seconds]
set queue $files
# the next file of the queue whose prerequisite (AFTER) is neither queued
# nor running; "" if none can start yet
proc next_ready {} {
    global queue active chan AFTER
    set busy [concat [lmap f $queue {file tail $f}] [lmap c $active {file tail $chan($c)}]]
    foreach f $queue {
        set t [file tail $f]
        if {[dict exists $AFTER $t] && [dict get $AFTER $t] in $busy} { continue }
        return $f
    }
    return ""
}
while {[llength $queue] || [llength $active]} {
    while {[llength $active] < $jobs && [llength $queue] && [set f [next_ready]] ne ""} {
        start $f; set queue [lsearch -all -inline -not -exact $queue $f]
    }
    vwait ::done_one
}
# each cell's ngspice runs and iterations against its share (spec/ci.tcl),
# on a full run only (a run of some test files is not CI's)
if {[catch {costs::read $costlog} clog]} {
    incr fail; lappend fails "cost log: $clog"; set clog {}
} elseif {$full_run} {
    if {[catch {source -encoding utf-8 [file join $root spec ci.tcl]; costs::judge_shares $clog $CI_SHARES} verdicts]} {
        incr fail; lappend fails "ci shares: $verdicts"
    } else {
        foreach v $verdicts {
            lassign $v name ok why
            if {$ok} { puts "PASS $name: $why"; incr pass } else { puts "FAIL $name: $why"; incr fail; lappend fails "run.tcl: FAIL $name: $why" }
        }
    }
}
puts "==== listed misses (kept, not failing CI): [llength $misses]"
foreach m $misses { puts "  $m" }
puts "==== failures: [llength $fails]"
foreach m $fails { puts "  $m" }
# the unmet list, from this run's build folder
if {[catch {exec tclsh [file join $root flow unmet.tcl] 2>@1} u]} { puts $u; incr fail; puts "unmet list could not be printed" } else { puts $u }
# a listed limit or a row that is met now must be made a gate: the unmet
# list prints it as MET NOW, and the run fails until its status is changed
foreach l [split $u \n] {
    set l [string trim $l]
    if {[string match "MET NOW: *" $l] || [string match "FAIL row *" $l]} { incr fail; lappend fails "unmet list: $l" }
}
if {$clog ne {}} { puts -nonewline [costs::table $clog] }
puts "test run: [expr {[clock seconds] - $t_start}] s, [llength $files] files"
puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
