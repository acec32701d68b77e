# spec_copy.tcl REQUEST OUT
# Copies the specification table of the team's request, line for line and
# unchanged, into OUT. The rows, limits and statuses are never retyped:
# `make spec-copy` makes spec/request-table.md from the request's copy in
# tests/fixtures/references (which `make fixtures` copies unchanged from the
# shared folder), and tests/test_spec.tcl checks that the two still agree.
source [file join [file dirname [info script]] lib.tcl]
lassign $argv request out
if {$request eq "" || $out eq ""} { puts stderr "usage: spec_copy.tcl REQUEST OUT"; exit 2 }
set lines [spec_table_lines [read_file $request]]
set f [open $out w]
puts $f "<!-- Copied by `make spec-copy` (flow/spec_copy.tcl) from the specification table of the implant sensor team's readout request. Do not edit: copy again. -->"
foreach l $lines { puts $f $l }
close $f
puts "copied [expr {[llength $lines] - 2}] rows to $out"
