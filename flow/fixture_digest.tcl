#!/usr/bin/env tclsh
# flow/fixture_digest.tcl SRC.gds DEST: writes DEST, one line, the digest of
# a case's GDS with its time stamps zeroed (flow/lib.tcl, gds_masked_digest),
# so that the repository holds what identifies the case's input without the
# GDS itself (a GDS is never committed); tests/test_cases.tcl rebuilds the
# GDS from the commit the case names and compares the digests.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
if {[llength $argv] != 2} { puts stderr "usage: tclsh flow/fixture_digest.tcl SRC.gds DEST"; exit 2 }
lassign $argv src dest
set dg [gds_masked_digest $src]
write_file $dest "$dg  [file tail $src] (sha256, the time stamps of its BGNLIB and BGNSTR records zeroed)\n"
puts "fixture_digest: $dest"
