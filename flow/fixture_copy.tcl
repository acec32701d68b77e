# fixture_copy.tcl DISSERTATION OUT
# Copies the rows of table 5.5 of the dissertation "A clockless successive
# time balancing time-to-digital converter" (section 5.1.3, comparators: the
# effect of the comparator delays on the reference intervals) line for line
# and unchanged (trailing spaces dropped) into OUT, under a header that says
# where they come from.
# `make fixtures` runs it; tests/test_model.tcl checks that the committed
# fixture is what this script makes from the document. The rows are the
# lines after the table's caption that start with a capacitor name C0 .. C7;
# there must be exactly eight, in order, each with four fields.
source [file join [file dirname [info script]] lib.tcl]
lassign $argv src out
if {$src eq "" || $out eq ""} { puts stderr "usage: fixture_copy.tcl DISSERTATION OUT"; exit 2 }
set state seek; set rows {}
foreach l [split [read_file $src] \n] {
    switch $state {
        seek { if {[string match "Tabela 5.5.*" $l]} { set state in } }
        in {
            if {[regexp {^C[0-9] } $l]} { lappend rows [string trimright $l] }
            if {[string match "Tabela *" $l] || [llength $rows] == 8} { break }
        }
    }
}
if {[llength $rows] != 8} { puts stderr "fixture_copy.tcl: found [llength $rows] rows of table 5.5, not 8"; exit 1 }
set k 0
foreach r $rows {
    if {[lindex $r 0] ne "C$k" || [llength $r] != 4} { puts stderr "fixture_copy.tcl: row '$r' is not C$k with four fields"; exit 1 }
    incr k
}
set f [open $out w]; fconfigure $f -encoding utf-8
puts $f "# Copied unchanged by `make fixtures` (flow/fixture_copy.tcl) from the dissertation"
puts $f "# \"A clockless successive time balancing time-to-digital converter\", section 5.1.3,"
puts $f "# table 5.5: capacitor; its charging time \[µs\]; the comparator delay ΔKCk \[ns\];"
puts $f "# the ratio of successive intervals. Decimal commas as printed. Do not edit: copy again."
foreach r $rows { puts $f $r }
close $f
puts "copied 8 rows of table 5.5 to $out"
