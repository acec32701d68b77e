# Full-custom layout of the cell `comparator` (sky130A, Magic Tcl).
# Sourced by flow/gds.tcl inside Magic with the (empty) cell `comparator`
# loaded for editing.  Everything is in µm and built from the named rules of
# flow/magic/rules.tcl through the procs of flow/magic/draw.tcl.
#
# Floorplan (bottom to top):
#   p+ guard ring bottom segment + VSS met1 rail (full width)
#   NMOS row: diffusions bottom-aligned, gate pads above them
#   routing channel: one horizontal met2 track per signal net
#   n-well holding an n+ tap ring; PMOS row inside it, gate pads below
#   n+ ring top segment + VDD met1 rail (full width)
#   p+ guard ring top segment
# Every terminal has its own vertical met1 strap at its own x: to its net's
# track (via1 at the crossing), down to the VSS rail (nfet VSS terminals) or
# up to the VDD rail (pfet VDD terminals).  Inputs INP INN EN leave on met2
# at the left edge, OUT on met2 at the right edge.
#
# This file carries its OWN device table; LVS against
# cells/comparator/comparator.spice proves the two agree.

source [file join [file dirname [file normalize [info script]]] .. .. flow magic draw.tcl]

# ------------------------------------------------------------ device table
# name  type  W(µm) L(µm) nf   D     G     S     B
set devices {
    MEP   pfet  0.42  0.15  1   enb   EN    VDD   VDD
    MEN   nfet  0.42  0.15  1   enb   EN    VSS   VSS
    MR    pfet  0.42  16    1   nb    enb   VDD   VDD
    MD    nfet  1     1     1   nb    nb    VSS   VSS
    MOFF  nfet  0.42  0.15  1   nb    enb   VSS   VSS
    MT    nfet  4.5   1     1   tail  nb    VSS   VSS
    M1    nfet  2     0.5   1   a     INN   tail  VSS
    M2    nfet  2     0.5   1   o1    INP   tail  VSS
    M3    pfet  1     0.5   1   a     a     VDD   VDD
    M4    pfet  1     0.5   1   o1    a     VDD   VDD
    MPU   pfet  0.42  0.15  1   o1    EN    VDD   VDD
    M5    pfet  1     0.15  1   o2    o1    VDD   VDD
    M6    nfet  1     1     1   o2    nb    VSS   VSS
    MPD   nfet  0.42  0.15  1   o2    enb   VSS   VSS
    MI1   pfet  0.84  0.15  1   o3    o2    VDD   VDD
    MI2   nfet  0.42  0.15  1   o3    o2    VSS   VSS
    MI3   pfet  1.68  0.15  1   OUT   o3    VDD   VDD
    MI4   nfet  0.84  0.15  1   OUT   o3    VSS   VSS
}

# ports, with their `port make` index (the order of the .subckt line)
set ports {INP 1 INN 2 EN 3 OUT 4 VDD 5 VSS 6}

# rows, left to right
set prow {M3 M4 MPU M5 MEP MI1 MI3 MR}
set nrow {M1 M2 MT MD MOFF MEN M6 MPD MI2 MI4}

# channel tracks, bottom (next to the NMOS row) to top
set tracks {INN tail INP nb enb o2 o3 OUT EN a o1}
# nets whose track runs out to the left / right edge as a pin
set left_pins  {INP INN EN}
set right_pins {OUT}

# ------------------------------------------------------------ table checks
array set dev {}
foreach {name type W L nf d g s b} $devices {
    if {[info exists dev($name)]} { error "layout: device $name twice" }
    if {$type eq "nfet" && $b ne "VSS"} { error "layout: $name bulk must be VSS (p-substrate)" }
    if {$type eq "pfet" && $b ne "VDD"} { error "layout: $name bulk must be VDD (n-well)" }
    set dev($name) [list $type $W $L $nf $d $g $s]
}
foreach name [array names dev] {
    set t [lindex $dev($name) 0]
    set row [expr {$t eq "nfet" ? $nrow : $prow}]
    if {[lsearch -exact $row $name] < 0} { error "layout: $name is not placed in its row" }
}
if {[llength $prow] + [llength $nrow] != [array size dev]} { error "layout: rows and table differ" }

# ------------------------------------------------------------ derived sizes
set G      [r grid]
set rw     [ring_w]
set sp     [strap_pitch]
set tw     [track_w]
set tp     [track_pitch]
set vh     [expr {[via1_size] / 2.0 + [via1_end_ext]}]   ;# strap/track run-out past a via centre
# diffusion to diffusion between neighbours: diff/tap.3, and far enough for
# the neighbours' outer straps to keep one strap pitch
set dev_gap [snapup [expr {max([r difftap_3], $sp - 2 * ([r licon_5c] + [r licon_1] / 2.0))}]]
# transistor diffusion to a tap ring: diff/tap.3
set tap_gap [snapup [r difftap_3]]
# depth of a gate pad beyond its diffusion (the larger of poly, li, met1 ends)
proc pad_depth {pcsp} {
    set lie [snapup [expr {max([r li_5], ([r li_6] / [r li_1] - [r licon_1]) / 2.0) + [r grid]}]]
    return [expr {$pcsp + [r licon_1] + max([r licon_8], $lie, [r met1_5])}]
}

# terminal net -> destination: rail or track
proc dest {type net} {
    if {$type eq "nfet" && $net eq "VSS"} { return rail }
    if {$type eq "pfet" && $net eq "VDD"} { return rail }
    if {$net eq "VDD" || $net eq "VSS"} { error "layout: $net on the wrong device type" }
    return track
}

# ------------------------------------------------------------ vertical stack
# y = 0: outer bottom edge of the p+ guard ring
set y_nrow [snapup [expr {$rw + $tap_gap}]]
set wmax_n 0
foreach n $nrow { set wmax_n [expr {max($wmax_n, [lindex $dev($n) 1] / double([lindex $dev($n) 3]))}] }
set wmax_p 0
foreach n $prow { set wmax_p [expr {max($wmax_p, [lindex $dev($n) 1] / double([lindex $dev($n) 3]))}] }
# channel: above the highest nfet pad, clear by one strap pitch
set y_ch0 [snapup [expr {$y_nrow + $wmax_n + [pad_depth [r licon_14]] + $sp}]]
set ntr [llength $tracks]
array set ty {}
set k 0
foreach net $tracks {
    set ty($net) [expr {$y_ch0 + $tw / 2.0 + $k * $tp}]
    incr k
}
set y_ch1 [expr {$y_ch0 + $ntr * $tp - [r met2_2] + $sp}]
# n-well and its n+ ring
set y_nw0 [snapup $y_ch1]
set y_nr0 [expr {$y_nw0 + [r difftap_10]}]
set y_nr0i [expr {$y_nr0 + $rw}]
# pfet diffusions: pads below them must clear the ring (licon.14 for the
# poly contact, li.3 for the pad li against the ring li, poly.5 for poly)
set lie [snapup [expr {max([r li_5], ([r li_6] / [r li_1] - [r licon_1]) / 2.0) + [r grid]}]]
set pc_lo_off [expr {[r licon_9] + [r licon_1]}]       ;# pc bottom below diffusion
set need [expr {max($pc_lo_off + [r licon_14], \
                    $pc_lo_off + $lie + [r li_3] - [r licon_7], \
                    $pc_lo_off + [r licon_8] + [r poly_5], \
                    $tap_gap)}]
set y_prow [snapup [expr {$y_nr0i + $need}]]
set y_nr1i [snapup [expr {$y_prow + $wmax_p + max($tap_gap, [r poly_8] + [r poly_5])}]]
set y_nr1 [expr {$y_nr1i + $rw}]
set y_nw1 [expr {$y_nr1 + [r difftap_10]}]
set y_pr1i [snapup [expr {$y_nw1 + [r difftap_11]}]]
set y_top [expr {$y_pr1i + $rw}]

# ------------------------------------------------------------ placement
# x = 0: outer left edge of the p+ guard ring
set x_nw0 [expr {$rw + [r difftap_11]}]
set x_nr0 [expr {$x_nw0 + [r difftap_10]}]
set x_p0  [snapup [expr {$x_nr0 + $rw + $tap_gap}]]
set x_n0  [snapup [expr {$rw + $tap_gap}]]

# strap x of each terminal of a device placed with its diffusion at x0
proc term_x {name x0} {
    lassign $::dev($name) type W L nf d g s
    set gap [mos_sdgap $L]
    set c [r licon_1]
    set out {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$x0 + [r licon_5c] + $k * ($c + 2 * $gap + $L) + $c / 2.0}]
        lappend out [list $xc [expr {$k % 2 == 0 ? $s : $d}]]
    }
    set xg [expr {$x0 + [r licon_5c] + $c + $gap + $L / 2.0}]
    lappend out [list $xg $g]
    return $out
}

# PMOS row: abutted at dev_gap
array set xpos {}
set x $x_p0
set pchan {}
foreach n $prow {
    lassign $dev($n) type W L nf
    set xpos($n) $x
    foreach t [term_x $n $x] {
        lassign $t tx net
        if {[dest pfet $net] eq "track"} { lappend pchan $tx $net }
    }
    set x [snapup [expr {$x + [mos_width $L $nf [mos_sdgap $L]] + $dev_gap}]]
}
set x_prow_end [expr {$x - $dev_gap}]

# NMOS row: abutted at dev_gap, each device moved right (by grid steps)
# until none of its channel straps comes within a strap pitch of a pfet
# channel strap that it would meet: an nfet strap runs up to
# its track, a pfet strap down to its own, so the two only meet when the
# nfet's track is not at least a via and a met1 space below the pfet's.
# Strap x and track y do not depend on any W: resizing keeps this legal.
set x $x_n0
foreach n $nrow {
    lassign $dev($n) type W L nf
    while 1 {
        set clash 0
        foreach t [term_x $n $x] {
            lassign $t tx net
            if {[dest nfet $net] ne "track"} continue
            foreach {px pnet} $pchan {
                set dx [expr {abs($px - $tx)}]
                if {$pnet eq $net && $dx < 1e-9} continue   ;# one strap, one via
                if {$dx < $sp - 1e-9 &&
                    $ty($net) + 2 * $vh + [r met1_2] > $ty($pnet) - 1e-9} { set clash 1; break }
            }
            if {$clash} break
        }
        if {!$clash} break
        set x [expr {$x + $G * 10}]
    }
    set xpos($n) [snapup $x]
    set x [snapup [expr {$x + [mos_width $L $nf [mos_sdgap $L]] + $dev_gap}]]
}
set x_nrow_end [expr {$x - $dev_gap}]

set x_right [snapup [expr {max($x_prow_end + $tap_gap + $rw + [r difftap_10] + [r difftap_11] + $rw, \
                                $x_nrow_end + $tap_gap + $rw)}]]
set x_nw1 [expr {$x_right - $rw - [r difftap_11]}]
set x_nr1 [expr {$x_nw1 - [r difftap_10]}]

# ------------------------------------------------------------ rings, well, rails
guard_ring psub 0 0 $x_right $y_top
rect nwell $x_nw0 $y_nw0 $x_nw1 $y_nw1
guard_ring nsub $x_nr0 $y_nr0 $x_nr1 $y_nr1
# VSS rail: met1 over the bottom p+ ring segment, full width
tap_rail 0 0 $x_right $rw
# VDD rail: met1 over the top n+ ring segment, run out to the full width
tap_rail $x_nr0 [expr {$y_nr1 - $rw}] $x_nr1 $y_nr1 0 $x_right
set y_vss [expr {$rw / 2.0}]
set y_vdd [expr {$y_nr1 - $rw / 2.0}]

# ------------------------------------------------------------ devices + straps
array set trk_x {}
foreach net $tracks { set trk_x($net) {} }
proc to_dest {type net x ylo yhi} {
    # ylo..yhi: the met1 landing of the terminal (mcon strip)
    global ty y_vss y_vdd vh trk_x
    set e [r met1_5]
    if {[dest $type $net] eq "rail"} {
        if {$type eq "nfet"} { strap $x $y_vss [expr {$yhi + $e}] } else { strap $x [expr {$ylo - $e}] $y_vdd }
        return
    }
    if {![info exists ty($net)]} { error "layout: net $net has no track" }
    set yt $ty($net)
    if {$type eq "nfet"} { strap $x [expr {$ylo - $e}] [expr {$yt + $vh}] } else { strap $x [expr {$yt - $vh}] [expr {$yhi + $e}] }
    via1 $x $yt
    lappend trk_x($net) $x
}

foreach n [concat $nrow $prow] {
    lassign $dev($n) type W L nf d g s
    if {$type eq "nfet"} { set y0 $y_nrow; set pd up } else { set y0 $y_prow; set pd down }
    # W in the table is the total width (as in SPICE): W/nf per finger
    set wf [expr {$W / double($nf)}]
    if {abs([snap $wf] - $wf) > 1e-9} { error "layout: $n W/nf = $wf is off the grid" }
    set t [draw_mos $type $xpos($n) $y0 [snap $wf] $L $nf [mos_sdgap $L] $pd]
    foreach term [dict get $t S] { lassign $term x ylo yhi; to_dest $type $s $x $ylo $yhi }
    foreach term [dict get $t D] { lassign $term x ylo yhi; to_dest $type $d $x $ylo $yhi }
    lassign [lindex [dict get $t G] 0] x ylo yhi
    to_dest $type $g $x $ylo $yhi
}

# ------------------------------------------------------------ tracks and pins
foreach net $tracks {
    if {[llength $trk_x($net)] == 0} { error "layout: track $net has no terminal" }
    set xs [lsort -real $trk_x($net)]
    set x1 [expr {[lindex $xs 0] - $vh}]
    set x2 [expr {[lindex $xs end] + $vh}]
    if {$net in $left_pins}  { set x1 0 }
    if {$net in $right_pins} { set x2 $x_right }
    track $ty($net) $x1 $x2
}
set hw [expr {$tw / 2.0}]
# internal nets: a plain label on their track (names the nodes in the
# extracted netlists; not a port)
foreach net $tracks {
    if {[dict exists $ports $net]} continue
    set x1 [expr {[lindex [lsort -real $trk_x($net)] 0] - $vh}]
    box values [fmt $x1]um [fmt [expr {$ty($net) - $hw}]]um [fmt [expr {$x1 + $tw}]]um [fmt [expr {$ty($net) + $hw}]]um
    label $net c metal2
}
foreach {name idx} $ports {
    switch -- $name {
        VDD { pin VDD metal1 0 [expr {$y_nr1 - $rw}] $x_right $y_nr1 $idx inout }
        VSS { pin VSS metal1 0 0 $x_right $rw $idx inout }
        default {
            set yt $ty($name)
            if {$name in $left_pins} {
                pin $name metal2 0 [expr {$yt - $hw}] $tw [expr {$yt + $hw}] $idx input
            } else {
                pin $name metal2 [expr {$x_right - $tw}] [expr {$yt - $hw}] $x_right [expr {$yt + $hw}] $idx output
            }
        }
    }
}

puts [format "layout: comparator %.3f x %.3f um, %d devices" $x_right $y_top [array size dev]]
