# test_capcheck.tcl: the gate that holds the extraction's parasitic
# capacitance (flow/capcheck.tcl, flow/cap_estimate.drc; bounds spec/spec.tcl
# PEX_CAP; run by flow/pex.tcl).
#  verdict_*      capcheck::verdict on planted dicts: each term, each side,
#                 just past and just inside, one net at a time
#  found_*        capcheck::found on hand-made .ext texts, summed by hand
#  coefficients_* capcheck::coefficients on the kit's tech file against the
#                 kit's tech LEF (an independent source of the same data)
#  estimate_*     flow/cap_estimate.drc and capcheck::estimate on hand-made
#                 layouts, against the definitions computed by hand
#  pex_*          make pex in repository copies: a pass, a dropped capacitor,
#                 the estimate's tool crashing or missing, its script missing
#                 or not finishing
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join $::ROOT flow capcheck.tcl]

set TECH [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
set TLEF [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
set KTOL  [dict get $PEX_CAP kept]
set KFLOOR [dict get $PEX_CAP kept_floor_fF]
set ETOL  [dict get $PEX_CAP estimate]
set SUPPLIES [dict get $PEX_CAP supplies]

# ============================================================ the verdict
# Three signal nets (A, B at 10 and 20 fF; C, a tiny one, at 0.5 fF, where
# the floor is more than the fraction) and the supplies; kept = found, each
# signal net's estimate equal to it (ratio 1), the supplies' estimates far
# off (not judged in the estimate term).
set BASE_KEPT {A 10.0 B 20.0 C 0.5 VDD 50.0 VSS 60.0}
set BASE_EST  {A 10.0 B 20.0 C 0.5 VDD 20.0 VSS 90.0}
proc verdict_of {kept found est} { capcheck::verdict $kept $found $est $::PEX_CAP }
proc reasons_of {v} { join [dict get $v reasons] { | } }
proc assert_pass {v what} {
    assert {![llength [dict get $v reasons]]} "$what failed: [reasons_of $v]"
}
# fails, and a reason names NET (and no other signal net fails with it)
proc assert_fail_on {v net what} {
    set r [dict get $v reasons]
    assert {[llength $r]} "$what passed"
    assert {[string match "*net $net:*" [join $r |]]} "$what: no reason names $net: [join $r { | }]"
    foreach x $r {
        assert {[string match "net $net:*" $x]} "$what: a reason names another net: $x"
    }
}

test verdict_base_case_passes {
    set v [verdict_of $BASE_KEPT $BASE_KEPT $BASE_EST]
    assert_pass $v "the planted base case"
    assert {[string match "*cap_estimate_fF A 10.000 1.000*" [join [dict get $v lines] |]]} "[dict get $v lines]"
}

# ---- the kept term: one net past or inside the fraction, each side
foreach {name k pass} [list \
    past_above  [expr {10.0 * (1 + 1.01 * $KTOL)}] 0 \
    inside_above [expr {10.0 * (1 + 0.99 * $KTOL)}] 1 \
    past_below  [expr {10.0 * (1 - 1.01 * $KTOL)}] 0 \
    inside_below [expr {10.0 * (1 - 0.99 * $KTOL)}] 1] {
    test verdict_kept_one_net_just_${name}_[expr {$pass ? "passes" : "fails"}] [list apply {{k pass} {
        assert {$::KTOL * 10.0 > $::KFLOOR} "the case is meant for the fraction, not the floor"
        set kept [dict replace $::BASE_KEPT A $k]
        set v [verdict_of $kept $::BASE_KEPT $::BASE_EST]
        if {$pass} { assert_pass $v "A kept $k of 10 fF" } else {
            assert_fail_on $v A "A kept $k of 10 fF"
            assert {[string match "*the netlist keeps*" [reasons_of $v]]} [reasons_of $v]
        }
    }} $k $pass]
}
# ---- the floor: a tiny net (0.5 fF: the fraction is 0.0005 fF) off by
# 0.95 and 1.05 times the floor, each side
foreach {name off pass} [list \
    inside_above [expr {0.95 * $KFLOOR}] 1 past_above [expr {1.05 * $KFLOOR}] 0 \
    inside_below [expr {-0.95 * $KFLOOR}] 1 past_below [expr {-1.05 * $KFLOOR}] 0] {
    test verdict_kept_floor_tiny_net_just_${name}_[expr {$pass ? "passes" : "fails"}] [list apply {{off pass} {
        assert {$::KTOL * 0.5 < 0.5 * $::KFLOOR} "the case is meant for the floor"
        set kept [dict replace $::BASE_KEPT C [expr {0.5 + $off}]]
        set est [dict replace $::BASE_EST C [expr {0.5 + $off}]]
        set v [verdict_of $kept $::BASE_KEPT $est]
        if {$pass} { assert_pass $v "C off by $off fF" } else { assert_fail_on $v C "C off by $off fF" }
    }} $off $pass]
}
test verdict_net_in_netlist_not_found_fails {
    set kept [dict replace $BASE_KEPT D 1.0]
    set v [verdict_of $kept $BASE_KEPT [dict replace $BASE_EST D 1.0]]
    assert_fail_on $v D "D in the netlist, not in the .ext"
}
test verdict_net_found_not_kept_fails {
    set v [verdict_of $BASE_KEPT [dict replace $BASE_KEPT D 1.0] $BASE_EST]
    assert_fail_on $v D "D found (1 fF), not in the netlist"
}
# found and not kept: the floor holds on that side too
test verdict_net_found_not_kept_just_past_floor_fails {
    set v [verdict_of $BASE_KEPT [dict replace $BASE_KEPT D [expr {1.05 * $KFLOOR}]] $BASE_EST]
    assert_fail_on $v D "D found just past the floor, not in the netlist"
}
test verdict_net_found_not_kept_just_inside_floor_passes {
    set v [verdict_of $BASE_KEPT [dict replace $BASE_KEPT D [expr {0.95 * $KFLOOR}]] $BASE_EST]
    assert_pass $v "D found just inside the floor, not in the netlist"
}
test verdict_empty_netlist_fails {
    set v [verdict_of {} $BASE_KEPT $BASE_EST]
    assert {[llength [dict get $v reasons]]} "an empty netlist passed"
    set v [verdict_of {} {} $BASE_EST]
    assert {[llength [dict get $v reasons]]} "an empty netlist and .ext passed"
    set v [verdict_of {} {} {}]
    assert {[llength [dict get $v reasons]]} "nothing at all passed"
}

# ---- the estimate term: one net's ratio just past or inside, each side
foreach {name r pass} [list \
    inside_above [expr {1 + $ETOL - 1e-4}] 1 past_above [expr {1 + $ETOL + 1e-4}] 0 \
    inside_below [expr {1 - $ETOL + 1e-4}] 1 past_below [expr {1 - $ETOL - 1e-4}] 0] {
    test verdict_estimate_one_net_ratio_[format %.4f $r]_just_${name}_[expr {$pass ? "passes" : "fails"}] [list apply {{r pass} {
        set est [dict replace $::BASE_EST B [expr {20.0 / $r}]]
        set v [verdict_of $::BASE_KEPT $::BASE_KEPT $est]
        set line [lsearch -inline [dict get $v lines] "cap_estimate_fF B *"]
        assert {abs([lindex $line 3] - $r) < 1e-3} "B's ratio reported as [lindex $line 3], planted $r"
        if {$pass} { assert_pass $v "B at ratio $r" } else {
            assert_fail_on $v B "B at ratio $r"
            assert {[string match "*estimated from the layout*" [reasons_of $v]]} [reasons_of $v]
        }
    }} $r $pass]
}
foreach s $SUPPLIES {
    test verdict_supply_${s}_ratio_3_passes_estimate_term {
        set est [dict replace $BASE_EST $::s [expr {[dict get $BASE_KEPT $::s] / 3.0}]]
        assert_pass [verdict_of $BASE_KEPT $BASE_KEPT $est] "$::s at 3 times its estimate"
        set est [dict replace $BASE_EST $::s [expr {[dict get $BASE_KEPT $::s] * 3.0}]]
        assert_pass [verdict_of $BASE_KEPT $BASE_KEPT $est] "$::s at a third of its estimate"
        assert_pass [verdict_of $BASE_KEPT $BASE_KEPT [dict remove $BASE_EST $::s]] "$::s with no estimate"
    }
    test verdict_supply_${s}_kept_off_1_percent_fails {
        set est [dict replace $BASE_EST $::s [expr {[dict get $BASE_KEPT $::s] / 3.0}]]
        set kept [dict replace $BASE_KEPT $::s [expr {[dict get $BASE_KEPT $::s] * 1.01}]]
        assert_fail_on [verdict_of $kept $BASE_KEPT $est] $::s "$::s kept 1 % more than found"
    }
}
test verdict_signal_net_missing_from_estimate_fails {
    set v [verdict_of $BASE_KEPT $BASE_KEPT [dict remove $BASE_EST A]]
    assert_fail_on $v A "A with no estimate"
}
test verdict_estimate_zero_fails {
    assert_fail_on [verdict_of $BASE_KEPT $BASE_KEPT [dict replace $BASE_EST A 0.0]] A "A estimated 0 fF"
    assert_fail_on [verdict_of $BASE_KEPT $BASE_KEPT [dict replace $BASE_EST A -1.0]] A "A estimated -1 fF"
}
test verdict_net_estimated_not_in_netlist_fails {
    assert_fail_on [verdict_of $BASE_KEPT $BASE_KEPT [dict replace $BASE_EST {$3} 1.0]] {$3} "an estimated net not in the netlist"
}
test verdict_only_supplies_judged_fails {
    set k {VDD 50.0 VSS 60.0}
    set v [verdict_of $k $k {VDD 50.0 VSS 60.0}]
    assert {[string match "*no net judged*" [reasons_of $v]]} "only supplies: [reasons_of $v]"
}
# least and greatest: the net at 0.9 and the net at 1.1, whichever name
# sorts first and whichever is inserted first; a supply at 3 is not judged
foreach {lo hi} {a b b a} {
    foreach order {lo_first hi_first} {
        test verdict_least_greatest_${lo}_at_0.9_${hi}_at_1.1_${order} [list apply {{lo hi order} {
            set kept [list $lo 9.0 $hi 11.0 VDD 30.0 VSS 60.0]
            set est [expr {$order eq "lo_first" ? [list $lo 10.0 $hi 10.0] : [list $hi 10.0 $lo 10.0]}]
            lappend est VDD 10.0 VSS 60.0
            if {$order ne "lo_first"} { set kept [list $hi 11.0 $lo 9.0 VDD 30.0 VSS 60.0] }
            set v [verdict_of $kept $kept $est]
            assert_pass $v "ratios 0.9 and 1.1"
            lassign [dict get $v least] ln lr
            lassign [dict get $v greatest] gn gr
            assert_eq $ln $lo "(least)"
            assert_eq $gn $hi "(greatest)"
            assert {abs($lr - 0.9) < 1e-9 && abs($gr - 1.1) < 1e-9} "least $lr greatest $gr"
        }} $lo $hi $order]
    }
}

# ============================================================ found (.ext)
proc ext_text {{cscale 1} {drop ""} {extra ""} {nodeb 250.5}} {
    set l [list "timestamp 1" "version 8.3" "tech sky130A" "style ngspice()" \
        "scale 1000 $cscale 500000" \
        {substrate "VSS" 0 0 0 0 m1 0 0 0 0} \
        {node "A" 100 1500 10 10 m1 0 0 0 0} \
        "node \"B\" 100 $nodeb 20 20 m1 0 0 0 0" \
        {cap "A" "B" 300}]
    if {$drop ne ""} { set l [lsearch -all -inline -not $l "$drop *"] }
    return "[join [concat $l $extra] \n]\n"
}
proc ext_file {text} {
    set f [file join [tmpdir capext] t.ext]
    write_file $f $text
    return $f
}
# by hand (aF): A = 1500 + 300, B = 250.5 + 300, VSS = 1500 + 250.5
proc assert_sums {got k} {
    set want [list A [expr {1.8 * $k}] B [expr {0.5505 * $k}] VSS [expr {1.7505 * $k}]]
    assert_eq [lsort [dict keys $got]] {A B VSS} "(nets)"
    dict for {n w} $want {
        assert {abs([dict get $got $n] - $w) < 1e-9} "$n: [dict get $got $n] fF, by hand $w fF"
    }
}
test found_hand_made_ext_sums_by_hand {
    assert_sums [capcheck::found [ext_file [ext_text 1]]] 1
}
test found_cscale_2_doubles {
    assert_sums [capcheck::found [ext_file [ext_text 2]]] 2
}
# each with the reason it must give
foreach {name text why} [list \
    use_line_raises          [ext_text 1 "" {{use sub_cell sub_0 1 0 0 0 1 0}}] "subcells" \
    no_substrate_line_raises [ext_text 1 substrate] "no substrate line" \
    no_scale_line_raises     [ext_text 1 scale] "no scale line" \
    garbled_scale_raises     [string map {"scale 1000 1 500000" "scale 1000 x1 500000"} [ext_text 1]] "scale line does not parse" \
    garbled_node_value_raises [ext_text 1 "" "" 250.5x] "node line does not parse" \
    node_value_missing_raises [string map {{node "A" 100 1500 10 10 m1 0 0 0 0} {node "A" 100}} [ext_text 1]] "node line does not parse" \
    garbled_cap_line_raises  [string map {{cap "A" "B" 300} {cap "A" "B" 3oo}} [ext_text 1]] "cap line does not parse" \
    no_node_lines_raises     [ext_text 1 node] "no node lines" \
    empty_file_raises        "" "no scale line"] {
    test found_$name [list apply {{text why} {
        set f [ext_file $text]
        set rc [catch {capcheck::found $f} r]
        assert {$rc} "read without an error: $r"
        assert {[string match "*$why*" $r]} "not the reason '$why': $r"
    }} $text $why]
}
test found_missing_file_raises {
    set d [tmpdir capext]
    set rc [catch {capcheck::found [file join $d none.ext]} r]
    assert {$rc} "read without an error: $r"
}

# ============================================================ coefficients
# The kit's tech LEF: CAPACITANCE CPERSQDIST (pF/um^2) and EDGECAPACITANCE
# (pF/um) of a routing layer, in aF
proc tlef_caps {file layer} {
    set t [read_file $file]
    if {![regexp "\\nLAYER $layer\\s*\\n(.*?)\\nEND $layer\\s*\\n" $t -> body]} { error "no layer $layer in $file" }
    if {![regexp {\mCAPACITANCE\s+CPERSQDIST\s+(\S+)\s*;} $body -> a]} { error "no CPERSQDIST for $layer" }
    if {![regexp {\mEDGECAPACITANCE\s+(\S+)\s*;} $body -> p]} { error "no EDGECAPACITANCE for $layer" }
    return [list [expr {$a * 1e6}] [expr {$p * 1e6}]]
}
test coefficients_agree_with_kit_tech_lef_within_4_percent {
    set c [capcheck::coefficients $TECH]
    set bad {}
    foreach {t l} {allli li1 allm1 met1 allm2 met2 allm3 met3 allm4 met4 allm5 met5} {
        lassign [tlef_caps $TLEF $l] a p
        foreach {k ref} [list area,$t $a perim,$t $p] {
            assert {[dict exists $c $k]} "no $k from the tech file"
            set v [dict get $c $k]
            assert {[string is double -strict $v]} "$k is $v"
            if {abs($v / $ref - 1) > 0.04} { lappend bad "$k [dict get $c $k] against $ref (LEF $l)" }
        }
    }
    assert {![llength $bad]} [join $bad {; }]
}
test coefficients_missing_tech_file_raises {
    set rc [catch {capcheck::coefficients [file join [tmpdir capcoef] none.tech]} r]
    assert {$rc} "read without an error: $r"
}
test coefficients_garbled_tech_file_raises {
    set f [file join [tmpdir capcoef] g.tech]
    write_file $f "tech\n format 35\n sky130A\nend\n\x01\x02 garbage \{ not a tech file\n"
    set rc [catch {capcheck::coefficients $f} r]
    assert {$rc} "read without an error: $r"
    write_file $f ""
    set rc [catch {capcheck::coefficients $f} r]
    assert {$rc} "an empty file read without an error: $r"
}
# the kit's tech file with one line of the nominal block changed
proc tech_with {from to} {
    set t [read_file $::TECH]
    set i [string first $from $t]
    if {$i < 0} { error "no '$from' in the tech file" }
    set f [file join [tmpdir capcoef] g.tech]
    write_file $f [string replace $t $i [expr {$i + [string length $from] - 1}] $to]
    return $f
}
test coefficients_garbled_value_raises {
    # a reader that stores a value that is no number passes it on to be
    # read later (or never, for a layer the layout does not use)
    set f [tech_with "defaultareacap     allm1 metal1 25.78" "defaultareacap     allm1 metal1 25.7x8"]
    set rc [catch {capcheck::coefficients $f} r]
    assert {$rc} "read a garbled areacap without an error: allm1 area [expr {[dict exists $r area,allm1] ? [dict get $r area,allm1] : {none}}]"
}

# ============================================================ the estimate
# hand-made layouts, drawn by KLayout: cell t, dbu 0.001; a p-tap (VSS) at
# the origin; far from it (> 5 um) on met1: a) A 10 x 2 um; b) A and B,
# 10 x 1 um each, 0.5 um apart; c) b with B's label removed; m) a with a
# capm shape
set LAYDIR [tmpdir caplay]
write_file [file join $LAYDIR mk.rb] {
def box(ly, t, l, d, x1, y1, x2, y2)
  t.shapes(ly.layer(l, d)).insert(RBA::DBox::new(x1, y1, x2, y2))
end
def label(ly, t, l, d, s, x, y)
  t.shapes(ly.layer(l, d)).insert(RBA::DText::new(s, RBA::DTrans::new(RBA::DVector::new(x, y))))
end
%w(a b c m).each do |v|
  ly = RBA::Layout::new
  ly.dbu = 0.001
  t = ly.create_cell("t")
  # the p-tap: tap and psdm, a licon, li1 over the tap, labelled VSS
  box(ly, t, 65, 44, 0, 0, 1, 1)
  box(ly, t, 94, 20, -0.2, -0.2, 1.2, 1.2)
  box(ly, t, 66, 44, 0.415, 0.415, 0.585, 0.585)
  box(ly, t, 67, 20, 0, 0, 1, 1)
  label(ly, t, 67, 5, "VSS", 0.5, 0.5)
  if v == "a" || v == "m"
    box(ly, t, 68, 20, 20, 0, 30, 2)
    label(ly, t, 68, 5, "A", 25, 1)
    box(ly, t, 89, 44, 22, 0.5, 24, 1.5) if v == "m"
  else
    box(ly, t, 68, 20, 20, 0, 30, 1)
    label(ly, t, 68, 5, "A", 25, 0.5)
    box(ly, t, 68, 20, 20, 1.5, 30, 2.5)
    label(ly, t, 68, 5, "B", 25, 2) if v == "b"
  end
  ly.write(File.join($dir, "#{v}.gds"))
end
}
# the geometry lines of a layout variant (the GDS drawn first; each read
# once)
proc geometry {v} {
    if {[info exists ::GEOM($v)]} { return $::GEOM($v) }
    set gds [file join $::LAYDIR $v.gds]
    if {![file exists $gds]} {
        lassign [run_in $::LAYDIR [list klayout -b -r mk.rb -rd dir=$::LAYDIR]] rc out
        if {$rc || ![file exists $gds]} { error "drawing layout $v: $out" }
    }
    lassign [run_in $::LAYDIR [list klayout -b -r [file join $::ROOT flow cap_estimate.drc] -rd input=$gds -rd top_cell=t -rd halo=[dict get $::PEX_CAP halo_um]]] rc out
    if {$rc} { error "cap_estimate.drc on layout $v exited $rc: $out" }
    return [set ::GEOM($v) $out]
}
# the nominal block of the kit's tech file read here, not by capcheck: a
# layer's sidewall {cap offset}, area and perimeter values
proc kit_nominal {kw type} {
    set t [read_file $::TECH]
    set i [string first "# Nominal capacitances" $t]
    if {$i < 0} { error "no nominal block in the tech file" }
    set t [string range $t $i end]
    regexp -indices -line {^\s*variants } $t m
    set t [string range $t 0 [lindex $m 0]]
    if {![regexp -line "^\\s*$kw\\s+$type\\s+\\S+\\s+(\\S+)(?:\\s+(\\S+))?\\s*\$" $t -> v off]} { error "no $kw $type in the nominal block" }
    return [expr {$kw eq "defaultsidewall" ? [list $v $off] : $v}]
}
set COEFS [capcheck::coefficients $TECH]
proc near {got want tol what} {
    assert {abs($got / $want - 1) <= $tol} "$what: [format %.5f $got] fF, by hand [format %.5f $want] fF ([format %+.2f [expr {100 * ($got / $want - 1)}]] %)"
}
test estimate_one_plate_area_and_fringe_by_hand {
    set e [capcheck::estimate [geometry a] $COEFS]
    assert_eq [dict get $e substrate] VSS
    set n [dict get $e nets]
    assert_eq [lsort [dict keys $n]] {A VSS}
    # A: its area over the substrate and its whole outline's fringe
    set ca [expr {(20 * 25.78 + 24 * 40.57) / 1000.0}]
    near [dict get $n A] $ca 0.01 A
}
test estimate_substrate_net_holds_the_others_plates_and_fringes_not_its_own {
    set n [dict get [capcheck::estimate [geometry a] $COEFS] nets]
    set ca [expr {(20 * 25.78 + 24 * 40.57) / 1000.0}]
    # VSS: A's plate and fringe go to the substrate's net; VSS's own li
    # (1 x 1 um over its own tap) has no plate, and its fringe, to the
    # substrate's net, is to itself: none (as a plate over its own net; in
    # Magic's .ext the substrate node has no capacitance to itself). Its li
    # fringe would be 4 * allli's perimeter value: counted once or twice,
    # the sum is off by 10 or 20 %.
    near [dict get $n VSS] $ca 0.01 VSS
}
test estimate_two_facing_lines_sidewall_by_hand {
    set e [capcheck::estimate [geometry b] $COEFS]
    set n [dict get $e nets]
    assert_eq [lsort [dict keys $n]] {A B VSS}
    lassign [kit_nominal defaultsidewall allm1] sw off
    set area [kit_nominal defaultareacap allm1]; set per [kit_nominal defaultperimeter allm1]
    assert {$sw == 44 && $off == 0.25} "allm1's sidewall in the kit: $sw $off"
    # each: 10 um^2 over the substrate, a free outline of 22 - 10 um, and
    # the 10 um facing the other net at 0.5 um
    set c [expr {(10 * $area + 12 * $per + $sw * 10 / (0.5 + $off)) / 1000.0}]
    near [dict get $n A] $c 0.01 A
    near [dict get $n B] $c 0.01 B
}
test estimate_unlabelled_net_fails_the_check {
    set e [capcheck::estimate [geometry c] $COEFS]
    set n [dict get $e nets]
    assert {![dict exists $n B]} "an unlabelled line is named B: [dict keys $n]"
    set un [lsearch -inline -glob [dict keys $n] {$*}]
    assert {$un ne ""} "no unnamed net in the estimate: [dict keys $n]"
    # a netlist that holds B, as the extraction would name the line
    set b [geometry b]
    set good [dict get [capcheck::estimate $b $COEFS] nets]
    set v [verdict_of $good $good [dict get $n]]
    set r [reasons_of $v]
    assert {[string match "*net B: no estimate*" $r]} "B's missing estimate not reported: $r"
    assert {[string match "*net $un: estimated*" $r]} "the unnamed net not reported: $r"
    # the same netlist against the labelled layout's estimate passes
    assert_pass [verdict_of $good $good $good] "the labelled layout"
}
test estimate_capm_shape_raises {
    set g [geometry m]
    assert {[string match "*UNMODELLED capm*" $g]} "no UNMODELLED line: $g"
    set rc [catch {capcheck::estimate $g $COEFS} r]
    assert {$rc} "estimated a layout with a MIM capacitor: $r"
    assert {[string match "*capm*" $r]} $r
}
# the geometry of layout b garbled, line by line (planted text)
set GEOM_B [geometry b]
foreach {name from to why} {
    no_estimate_done_raises    "ESTIMATE_DONE"  ""                            "no ESTIMATE_DONE"
    garbled_line_raises        "ESTIMATE_DONE"  "garbage 1 2\nESTIMATE_DONE" "does not parse"
    no_substrate_raises        "SUBSTRATE VSS"  "SUBSTRATE ?"                 "no substrate net"
    unnamed_facing_net_raises  "SIDE A m1 B"    "SIDE A m1 ?"                 "could not name the net facing"
    unknown_layer_raises       "OVER A m1 sub"  "OVER A m9 sub"               "layer m9"
    no_net_lines_raises        "NET"            ""                            "names no net"
} {
    test estimate_geometry_${name} [list apply {{from to why} {
        set i [string first $from $::GEOM_B]
        assert {$i >= 0} "no '$from' in the geometry"
        set g [string replace $::GEOM_B $i [expr {$i + [string length $from] - 1}] $to]
        if {$from eq "NET"} { regsub -all -line {^NET .*$} $::GEOM_B "" g }
        set rc [catch {capcheck::estimate $g $::COEFS} r]
        assert {$rc} "estimated a garbled geometry: $r"
        assert {[string match "*$why*" $r]} "not the reason '$why': $r"
    }} $from $to $why]
}
test estimate_empty_geometry_raises {
    set rc [catch {capcheck::estimate "" $COEFS} r]
    assert {$rc} "estimated nothing: $r"
}
# a tech file whose allm1 value is garbled or gone: the estimate of a
# layout on met1 fails (whichever reader finds it)
foreach {name from to} {
    garbled "defaultareacap     allm1 metal1 25.78" "defaultareacap     allm1 metal1 25.7x8"
    missing "defaultareacap     allm1 metal1 25.78" "defaultareacap     allm1 metal1"
} {
    test estimate_with_tech_file_allm1_area_${name}_raises [list apply {{from to} {
        set f [tech_with $from $to]
        set rc [catch {capcheck::estimate [geometry a] [capcheck::coefficients $f]} r]
        assert {$rc} "estimated with a $from line changed: $r"
    }} $from $to]
}

# ============================================================ make pex
# A copy of the repository for make pex (tests/lib.tcl, repo_copy)
proc pex_copy {tag} { repo_copy $tag }
proc make_pex {d {pre {}}} { run_in $d [concat $pre [list make -s pex CELL=reference]] }
proc caps_line {d} {
    set f [file join $d build reference pex.rpt]
    if {![file exists $f]} { return "" }
    if {[regexp -line {^CAPS .*$} [read_file $f] m]} { return $m }
    return ""
}
proc assert_caps_fail {d rc out what {why ""}} {
    assert {$rc != 0} "make pex passed $what: $out"
    set c [caps_line $d]
    assert {[string match "CAPS FAIL*" $c]} "$what: pex.rpt's CAPS line: '$c'"
    assert {[string match "*PEX FAIL*capacitance: *" $out]} "$what: no PEX FAIL on the capacitance: $out"
    if {$why ne ""} { assert {[string match "*$why*" $c]} "$what: the reason is not '$why': $c" }
}
test pex_reference_caps_pass {
    set d [pex_copy cappex]
    lassign [make_pex $d] rc out
    assert {$rc == 0} "make pex failed: $out"
    assert_eq [caps_line $d] "CAPS PASS"
    set t [read_file [file join $d build reference pex.rpt]]
    foreach k {cap_found_fF cap_estimate_fF cap_estimate_least cap_estimate_greatest} {
        assert {[regexp -line "^$k " $t]} "no $k line in pex.rpt"
    }
}
test pex_with_cthresh_half_fF_fails_kept_term {
    set d [pex_copy cappex]
    apply_patch $d tests/cases/c003_cthresh_half_fF.patch
    lassign [make_pex $d] rc out
    assert_caps_fail $d $rc $out "with ext2spice cthresh 0.5" "the netlist keeps"
}
test pex_with_crashing_klayout_fails {
    set d [pex_copy cappex]
    set b [fake_bin klayout {exit 3}]
    lassign [with_path $b { make_pex $d }] rc out
    assert_caps_fail $d $rc $out "with a klayout that exits 3" "exited 3"
}
test pex_without_klayout_fails {
    set d [pex_copy cappex]
    # a PATH of one folder: a link to every tool on PATH but klayout
    set b [tmpdir capbin]
    foreach p [split $::env(PATH) :] {
        foreach f [glob -nocomplain -directory $p -types {f l} *] {
            set n [file tail $f]
            if {$n eq "klayout" || [file exists [file join $b $n]] || ![file executable $f]} { continue }
            file link -symbolic [file join $b $n] $f
        }
    }
    foreach t {magic ngspice tclsh make sh} { assert {[file exists [file join $b $t]]} "no $t for the PATH" }
    assert {![file exists [file join $b klayout]]}
    lassign [make_pex $d [list env PATH=$b]] rc out
    assert_caps_fail $d $rc $out "without klayout" "klayout not found"
}
test pex_without_cap_estimate_drc_fails {
    set d [pex_copy cappex]
    file delete [file join $d flow cap_estimate.drc]
    lassign [make_pex $d] rc out
    assert_caps_fail $d $rc $out "without flow/cap_estimate.drc" "KLayout run exited"
}
test pex_with_cap_estimate_drc_not_finishing_fails {
    set d [pex_copy cappex]
    set f [file join $d flow cap_estimate.drc]
    set t [read_file $f]
    assert {[regsub -line {^puts "ESTIMATE_DONE"\s*$} $t "" t]} "no ESTIMATE_DONE line in the script"
    write_file $f $t
    lassign [make_pex $d] rc out
    assert_caps_fail $d $rc $out "with a cap_estimate.drc that prints no ESTIMATE_DONE" "ESTIMATE_DONE"
}
