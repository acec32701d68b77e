# The two-row cell engine for full-custom sky130A cells in Magic (Tcl).
# Sourced by a cell's drawing script after flow/magic/draw.tcl; the script
# keeps its tables and calls `row_cell` once, with its (empty) cell loaded
# for editing.  Every coordinate is in µm; every size comes from a named rule
# of flow/magic/rules.tcl, through the procs of draw.tcl.  Nothing here uses
# a kit cell or Magic's device generator: shapes are painted box by box.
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
# up to the VDD rail (pfet VDD terminals).  Every port but VDD and VSS leaves
# on met2 at the left or right edge, on its own track; a net that devices
# use inside the cell may be a port too (a bias output on the right edge).
# The other nets carry a plain label on their track.
#
# MIM capacitors (sky130_fd_pr__cap_mim_m3_1, drawn by mim_cap of draw.tcl)
# sit in one row over the device rows, from the lower-left corner: the rows
# use li, met1 and met2 only, the caps metal3, mimcap, mimcc and metal4.
# Each plate is tied down by a via2 at the height of its net's met2 track:
# the bottom plate from a metal3 tab on its left, the top plate from a
# metal3 island under its metal4 column on its right.  A track that takes
# such a via2 is drawn at the via2 landing width (via2.1a + 2 via2.4) instead
# of track_w; a plate on VDD or VSS drops by a via2 and a via1 (on a met2
# pad) onto the met1 rail.  Where the caps are wider or taller than the
# rows, the outline (rings, well, rails) grows to hold them; they keep half
# of capm.2b from the outline so that two cells may abut.
#
# Rules used here besides those inside the draw.tcl procs: diff/tap.3, .10,
# .11, licon.1, .5c, .7, .8, .9, .14, li.1, .3, .5, .6, poly.5, .8, met1.2,
# .5, met2.2, .6, LU.2 (an nfet finger must stay within reach of the p+
# ring's contacts below it: more fingers otherwise), capm.2b, capm.3.
#
# Series stacks: a device named in -series is a stack of NS gates in series
# on ONE diffusion (nf = 1): the gates poly.2 apart with no contact between
# them, the contacted S column at the left end and the D column at the right
# end, every gate pad joined by the poly bar (the gate strap on the first
# pad).  W and L of the table are those of one piece.  Its schematic is NS
# instances in a chain, D -> inner nodes -> S, all gates on G; Magic
# extracts one transistor a gate with unnamed inner nodes.  A stack sits in
# its row like any device, so the ring segment under (nfet) or round (pfet)
# the row keeps a contacted tap within LU.2 / LU.3 of it along its whole
# length, however long.  A stack longer than a section's row may be split
# into two table devices with a named node between them.
#
# Sections: with -sections the cell holds several of the two-row floorplans
# above, stacked bottom to top with their p+ rings abutting, each with its
# own rings, rails, tracks and caps, all of one width (the widest).  A net
# on the tracks of more than one section gets a vertical met1 strap in a
# channel at the cell's left, with a via1 on each of its tracks (the tracks
# run out to it over the p+ ring's left side, which carries no met1); the
# VSS rails meet a VSS met1 strap at the right of that channel and the VDD
# rails a VDD met1 strap in a channel at the cell's right.  The VSS rail of
# the bottom section and the VDD rail of the top one run the cell's full
# width (no strap reaches below the one or above the other) and carry the
# VSS and VDD pins; an edge pin leaves on its net's track in the lowest
# section that has it.  Nothing of the sections above metal2 but the caps,
# which stay over their own section; the whole is one flat cell.
#
# Procs (the engine's state lives in namespace rows):
#   row_cell NAME -devices D -prow P -nrow N -tracks T -ports PORTS
#            ?-left NETS? ?-right NETS? ?-classes CLASSES? ?-caps C?
#            ?-series S?
#   row_cell NAME -devices D -sections SECS -ports PORTS
#            ?-left NETS? ?-right NETS? ?-classes CLASSES? ?-series S?
#     D        device table, 9 fields a device:
#              name type(nfet|pfet) W L nf D G S B
#              W is the total width in µm (W/nf a finger, on the grid), L in
#              µm; B is VSS for an nfet and VDD for a pfet; an nfet terminal
#              may not be VDD, a pfet terminal not VSS
#     S        {NAME NS ...}: the devices that are series stacks of NS >= 2
#              gates (nf 1; W and L of one piece; D the drain of the first
#              piece, S the source of the last)
#     SECS     list of sections, bottom to top, each a dict with the keys
#              prow, nrow, tracks (as P, N, T below, for that section) and
#              optionally caps (as C below, drawn over that section); every
#              device in one section's row
#     P, N     the pfet / nfet row, left to right (every device once)
#     T        the channel tracks, bottom (next to the NMOS row) to top:
#              every net but VDD and VSS, once
#     PORTS    {NET INDEX ...}: every port with its `port make` index (the
#              order of the schematic's .subckt line); VDD and VSS are pins
#              on their rails
#     -left, -right  the ports whose track runs out to that edge as a pin
#     CLASSES  {NET CLASS ...}: `port class` of a pin (default input on the
#              left, output on the right, inout on the rails)
#     C        cap table, 5 fields a cap: name W L plus minus; W along x,
#              L along y, in µm; plus is the top plate (c0, the first
#              terminal of sky130_fd_pr__cap_mim_m3_1 in the schematic),
#              minus the bottom plate (c1); either may be VDD or VSS
#     Prints "layout: NAME W x H um, N devices[, M MIM caps]" (devices:
#     table entries; transistors: with every piece of a stack) and returns
#     a dict {width W height H devices N caps M transistors T sections K}.
# The steps, in order (each reads and writes the namespace's state):
#   rows::check OPTS         the tables, the ports, the caps
#   rows::stack OPTS         y of the rows, tracks, well, rings, rails
#   rows::place OPTS         x of every device, the outline's width
#   rows::place_caps OPTS    x y of every cap; grows the outline
#   rows::draw_frame         rings, n-well, rails
#   rows::draw_devices OPTS  devices, straps, via1
#   rows::draw_caps OPTS     caps and their tie-downs
#   rows::draw_tracks OPTS   tracks, labels, pins
#   rows::multi NAME OPTS    with -sections: the steps above for each
#                            section in its own frame, then the channels,
#                            straps and pins
# The cell script keeps its own tables; LVS against its schematic is the
# proof that the two agree.

namespace eval rows {
    variable dev        ;# device name -> {type W L nf d g s}
    variable g          ;# the cell's geometry: g(y_nrow), g(x_right)...
    variable ty         ;# net -> track centre y
    variable tw_of      ;# net -> track width
    variable trk_x      ;# net -> via1 x on its track (straps)
    variable trk_v2     ;# net -> via2 x on its track (caps)
    variable xpos       ;# device name -> x of its diffusion
    variable cap_at     ;# {x0 y0 ...}: each cap's lower-left corner
    variable ns_of      ;# device name -> gates in series (1: not a stack)
    variable sec        ;# (i,VAR): the state above of section i
}

# ------------------------------------------------------------ the call
proc row_cell {name args} {
    if {[llength $args] % 2} { error "row_cell: options come in pairs" }
    set o [dict create devices {} prow {} nrow {} tracks {} ports {} \
               left {} right {} classes {} caps {} series {} sections {}]
    foreach {k v} $args {
        set k [string range $k 1 end]
        if {![dict exists $o $k]} { error "row_cell: unknown option -$k" }
        dict set o $k $v
    }
    if {[llength [dict get $o sections]]} {
        foreach k {prow nrow tracks caps} {
            if {[llength [dict get $o $k]]} { error "row_cell: -$k goes inside -sections" }
        }
        return [rows::multi $name $o]
    }
    rows::check $o [list [dict create prow [dict get $o prow] nrow [dict get $o nrow] \
                              tracks [dict get $o tracks] caps [dict get $o caps]]]
    rows::stack $o
    rows::place $o
    rows::place_caps $o
    rows::draw_frame
    rows::draw_devices $o
    rows::draw_caps $o
    rows::draw_tracks $o
    return [rows::summary $name $rows::g(x_right) $rows::g(y_top) [expr {[llength [dict get $o caps]] / 5}] 1]
}

# the line row_cell prints and the dict it returns
proc rows::summary {name w h nc nsec} {
    variable ns_of
    set nd [array size ns_of]
    set nt 0
    foreach n [array names ns_of] { incr nt $ns_of($n) }
    set msg [format "layout: %s %.3f x %.3f um, %d devices" $name $w $h $nd]
    if {$nt != $nd} { append msg [format " (%d transistors)" $nt] }
    if {$nc} { append msg [format ", %d MIM caps" $nc] }
    if {$nsec > 1} { append msg [format ", %d sections" $nsec] }
    puts $msg
    return [dict create width $w height $h devices $nd caps $nc transistors $nt sections $nsec]
}

# ------------------------------------------------------------ helpers
# depth of a gate pad beyond its diffusion (the larger of poly, li, met1 ends)
proc rows::pad_depth {pcsp} {
    set lie [snapup [expr {max([r li_5], ([r li_6] / [r li_1] - [r licon_1]) / 2.0) + [r grid]}]]
    return [expr {$pcsp + [r licon_1] + max([r licon_8], $lie, [r met1_5])}]
}
# strap or track run-out past a via1 centre
proc rows::vh {} { return [expr {[via1_size] / 2.0 + [via1_end_ext]}] }
# width of a met2 track that takes a via2
proc rows::track_w2 {} { return [snapup [expr {max([track_w], [via2_size])}]] }

# terminal net -> destination: rail or track
proc rows::dest {type net} {
    if {$type eq "nfet" && $net eq "VSS"} { return rail }
    if {$type eq "pfet" && $net eq "VDD"} { return rail }
    if {$net eq "VDD" || $net eq "VSS"} { error "layout: $net on the wrong device type" }
    return track
}

# strap x of each terminal of a device placed with its diffusion at x0:
# {x net} for each S/D column, then the gate
proc rows::term_x {name x0} {
    variable dev; variable ns_of
    lassign $dev($name) type W L nf d g s
    set gap [mos_sdgap $L]
    set c [r licon_1]
    set out {}
    # contact to contact (as in draw_mos): one gate, or the whole stack
    set cp [expr {$c + 2 * $gap + $L}]
    set ns $ns_of($name)
    if {$ns > 1} { set cp [expr {$c + 2 * $gap + $ns * $L + ($ns - 1) * [r poly_2]}] }
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$x0 + [r licon_5c] + $k * $cp + $c / 2.0}]
        lappend out [list $xc [expr {$k % 2 == 0 ? $s : $d}]]
    }
    set xg [expr {$x0 + [r licon_5c] + $c + $gap + $L / 2.0}]
    lappend out [list $xg $g]
    return $out
}

# x extent of a track: past its first and last via1 (straps) and via2 (caps)
proc rows::track_span {net} {
    variable trk_x; variable trk_v2
    set ext {}
    foreach x $trk_x($net)  { lappend ext [expr {$x - [vh]}] [expr {$x + [vh]}] }
    set v2 [expr {[via2_size] / 2.0 + [via2_end_ext]}]
    foreach x $trk_v2($net) { lappend ext [expr {$x - $v2}] [expr {$x + $v2}] }
    set ext [lsort -real $ext]
    return [list [lindex $ext 0] [lindex $ext end]]
}

# y where a net is reached from above: its track, or the middle of its rail
proc rows::net_y {net} {
    variable g; variable ty
    switch -- $net {
        VSS { return $g(y_vss) }
        VDD { return $g(y_vdd) }
        default { return $ty($net) }
    }
}

proc rows::class {o net default} {
    set c [dict get $o classes]
    if {[dict exists $c $net]} { return [dict get $c $net] }
    return $default
}

# ------------------------------------------------------------ checks
# O the options, SECS the sections (one in a single-section cell), each a
# dict {prow .. nrow .. tracks .. ?caps ..?}
proc rows::check {o secs} {
    variable dev; variable ns_of
    array unset dev
    array set dev {}
    array unset ns_of
    array set ns_of {}
    dict with o {}
    foreach {name type W L nf d g s b} $devices {
        if {[info exists dev($name)]} { error "layout: device $name twice" }
        if {$type ni {nfet pfet}} { error "layout: $name type $type is neither nfet nor pfet" }
        if {$type eq "nfet" && $b ne "VSS"} { error "layout: $name bulk must be VSS (p-substrate)" }
        if {$type eq "pfet" && $b ne "VDD"} { error "layout: $name bulk must be VDD (n-well)" }
        if {![string is integer -strict $nf] || $nf < 1} { error "layout: $name nf = $nf" }
        set dev($name) [list $type $W $L $nf $d $g $s]
        set ns_of($name) 1
    }
    if {[llength $devices] % 9} { error "layout: the device table is not 9 fields a device" }
    if {[llength $series] % 2} { error "layout: -series is {NAME NS ...}" }
    foreach {name ns} $series {
        if {![info exists dev($name)]} { error "layout: series stack $name is not in the device table" }
        if {![string is integer -strict $ns] || $ns < 2} { error "layout: series stack $name: NS = $ns (2 or more)" }
        if {[lindex $dev($name) 3] != 1} { error "layout: series stack $name must have nf = 1" }
        if {$ns_of($name) != 1} { error "layout: series stack $name twice" }
        set ns_of($name) $ns
    }
    # every device once, in a row of its type
    set alltracks {}
    array set where {}
    foreach sc $secs {
        foreach {key t} {nrow nfet prow pfet} {
            foreach name [dict get $sc $key] {
                if {![info exists dev($name)]} { error "layout: $name of a row is not in the table" }
                if {[lindex $dev($name) 0] ne $t} { error "layout: $name is not placed in its row" }
                if {[info exists where($name)]} { error "layout: $name placed twice" }
                set where($name) 1
            }
        }
        set tr [dict get $sc tracks]
        if {[llength [lsort -unique $tr]] != [llength $tr]} { error "layout: a net has two tracks" }
        foreach net $tr {
            if {$net in {VDD VSS}} { error "layout: $net is a rail, not a track" }
        }
        lappend alltracks {*}$tr
        set cp {}
        if {[dict exists $sc caps]} { set cp [dict get $sc caps] }
        if {[llength $cp] % 5} { error "layout: the cap table is not 5 fields a cap" }
        foreach {cn W L plus minus} $cp {
            if {$plus eq $minus} { error "layout: cap $cn has both plates on $plus" }
            foreach n [list $plus $minus] {
                if {$n ni {VDD VSS} && $n ni $tr} { error "layout: cap $cn: net $n has no track" }
            }
        }
    }
    foreach name [array names dev] {
        if {![info exists where($name)]} { error "layout: $name is not placed in its row" }
    }
    foreach {net idx} $ports {
        if {$net in {VDD VSS}} continue
        if {$net ni $alltracks} { error "layout: port $net has no track" }
        if {$net in $left && $net in $right} { error "layout: port $net on both edges" }
        if {$net ni $left && $net ni $right} { error "layout: port $net on no edge (-left, -right)" }
    }
    foreach net [concat $left $right] {
        if {![dict exists $ports $net]} { error "layout: edge pin $net is not a port" }
    }
}

# ------------------------------------------------------------ vertical stack
# y = 0: outer bottom edge of the p+ guard ring
proc rows::stack {o} {
    variable dev; variable g; variable ty; variable tw_of; variable trk_x; variable trk_v2
    array unset g; array unset ty; array unset tw_of; array unset trk_x; array unset trk_v2
    dict with o {}
    set rw  [ring_w]
    set sp  [strap_pitch]
    # transistor diffusion to a tap ring: diff/tap.3
    set g(tap_gap) [snapup [r difftap_3]]
    set tap_gap $g(tap_gap)
    set g(y_nrow) [snapup [expr {$rw + $tap_gap}]]
    set wmax_n 0
    foreach n $nrow { set wmax_n [expr {max($wmax_n, [lindex $dev($n) 1] / double([lindex $dev($n) 3]))}] }
    set wmax_p 0
    foreach n $prow { set wmax_p [expr {max($wmax_p, [lindex $dev($n) 1] / double([lindex $dev($n) 3]))}] }
    # LU.2: the top of the tallest nfet finger within reach of the p+ ring's
    # contacts below it (the pfets have their n+ ring above and below them)
    set reach [expr {$g(y_nrow) + $wmax_n - ($rw - [r licon_7])}]
    if {$reach > [r lu_2] + 1e-9} {
        error [format "layout: an nfet finger ends %.3f um from the p+ ring's contacts, past LU.2 (%s um): use more fingers" $reach [r lu_2]]
    }
    # channel: above the highest nfet pad, clear by one strap pitch; one
    # track a net at its own width (the via2 landing width where a cap ties
    # down), met2.2 apart
    set wide {}
    foreach {cn W L plus minus} $caps { lappend wide $plus $minus }
    set g(y_ch0) [snapup [expr {$g(y_nrow) + $wmax_n + [pad_depth [r licon_14]] + $sp}]]
    set y $g(y_ch0)
    foreach net $tracks {
        set w [expr {$net in $wide ? [track_w2] : [track_w]}]
        set tw_of($net) $w
        set ty($net) [expr {$y + $w / 2.0}]
        set y [expr {$y + $w + [r met2_2]}]
        set trk_x($net) {}
        set trk_v2($net) {}
    }
    set y_ch1 [expr {$y - [r met2_2] + $sp}]
    # n-well and its n+ ring
    set g(y_nw0) [snapup $y_ch1]
    set g(y_nr0) [expr {$g(y_nw0) + [r difftap_10]}]
    set y_nr0i [expr {$g(y_nr0) + $rw}]
    # pfet diffusions: pads below them must clear the ring (licon.14 for the
    # poly contact, li.3 for the pad li against the ring li, poly.5 for poly)
    set lie [snapup [expr {max([r li_5], ([r li_6] / [r li_1] - [r licon_1]) / 2.0) + [r grid]}]]
    set pc_lo_off [expr {[r licon_9] + [r licon_1]}]       ;# pc bottom below diffusion
    set need [expr {max($pc_lo_off + [r licon_14], \
                        $pc_lo_off + $lie + [r li_3] - [r licon_7], \
                        $pc_lo_off + [r licon_8] + [r poly_5], \
                        $tap_gap)}]
    set g(y_prow) [snapup [expr {$y_nr0i + $need}]]
    set y_nr1i [snapup [expr {$g(y_prow) + $wmax_p + max($tap_gap, [r poly_8] + [r poly_5])}]]
    set g(y_nr1) [expr {$y_nr1i + $rw}]
    set g(y_nw1) [expr {$g(y_nr1) + [r difftap_10]}]
    set y_pr1i [snapup [expr {$g(y_nw1) + [r difftap_11]}]]
    set g(y_top) [expr {$y_pr1i + $rw}]
    set g(y_vss) [expr {$rw / 2.0}]
    set g(y_vdd) [expr {$g(y_nr1) - $rw / 2.0}]
}

# ------------------------------------------------------------ placement
# x = 0: outer left edge of the p+ guard ring
proc rows::place {o} {
    variable dev; variable g; variable ty; variable xpos; variable ns_of
    array unset xpos
    dict with o {}
    set rw  [ring_w]
    set sp  [strap_pitch]
    set tap_gap $g(tap_gap)
    # diffusion to diffusion between neighbours: diff/tap.3, and far enough for
    # the neighbours' outer straps to keep one strap pitch
    set dev_gap [snapup [expr {max([r difftap_3], $sp - 2 * ([r licon_5c] + [r licon_1] / 2.0))}]]
    set g(x_nw0) [expr {$rw + [r difftap_11]}]
    set g(x_nr0) [expr {$g(x_nw0) + [r difftap_10]}]
    set x_p0 [snapup [expr {$g(x_nr0) + $rw + $tap_gap}]]
    set x_n0 [snapup [expr {$rw + $tap_gap}]]

    # PMOS row: abutted at dev_gap
    set x $x_p0
    set pchan {}
    foreach n $prow {
        lassign $dev($n) type W L nf
        set xpos($n) $x
        foreach t [term_x $n $x] {
            lassign $t tx net
            if {[dest pfet $net] eq "track"} {
                if {![info exists ty($net)]} { error "layout: net $net has no track" }
                lappend pchan $tx $net
            }
        }
        set x [snapup [expr {$x + [mos_width $L $nf [mos_sdgap $L] $ns_of($n)] + $dev_gap}]]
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
                if {![info exists ty($net)]} { error "layout: net $net has no track" }
                foreach {px pnet} $pchan {
                    set dx [expr {abs($px - $tx)}]
                    if {$pnet eq $net && $dx < 1e-9} continue   ;# one strap, one via
                    if {$dx < $sp - 1e-9 &&
                        $ty($net) + 2 * [vh] + [r met1_2] > $ty($pnet) - 1e-9} { set clash 1; break }
                }
                if {$clash} break
            }
            if {!$clash} break
            set x [expr {$x + [r grid] * 10}]
        }
        set xpos($n) [snapup $x]
        set x [snapup [expr {$x + [mos_width $L $nf [mos_sdgap $L] $ns_of($n)] + $dev_gap}]]
    }
    set x_nrow_end [expr {$x - $dev_gap}]

    set g(x_right) [snapup [expr {max($x_prow_end + $tap_gap + $rw + [r difftap_10] + [r difftap_11] + $rw, \
                                      $x_nrow_end + $tap_gap + $rw)}]]
}

# caps: one row from the lower-left corner, each kept half a capm.2b from
# the outline; the outline (and with it the rings, well and rails) grows to
# hold them
proc rows::place_caps {o} {
    variable g; variable cap_at
    set cap_at {}
    set caps [dict get $o caps]
    if {![llength $caps]} return
    set m [snapup [expr {[r capm_2b] / 2.0}]]
    set x $m
    set h 0
    foreach {cn W L plus minus} $caps {
        lappend cap_at $x $m
        set x [expr {$x + [mim_cap_pitch $W]}]
        set h [expr {max($h, $L + 2 * [r capm_3])}]
    }
    # a pitch ends a capm.2b past the cap's island
    set g(x_right) [snapup [expr {max($g(x_right), $x - [r capm_2b] + $m)}]]
    set g(y_top) [snapup [expr {max($g(y_top), $m + $h + $m)}]]
}

# ------------------------------------------------------------ drawing
# VSS, VDD: {x1 x2} of the rails' met1 when not the cell's full width
# (sections, see rows::multi)
proc rows::draw_frame {{vss {}} {vdd {}}} {
    variable g
    set rw [ring_w]
    set g(x_nw1) [expr {$g(x_right) - $rw - [r difftap_11]}]
    set g(x_nr1) [expr {$g(x_nw1) - [r difftap_10]}]
    guard_ring psub 0 0 $g(x_right) $g(y_top)
    rect nwell $g(x_nw0) $g(y_nw0) $g(x_nw1) $g(y_nw1)
    guard_ring nsub $g(x_nr0) $g(y_nr0) $g(x_nr1) $g(y_nr1)
    # VSS rail: met1 over the bottom p+ ring segment, full width
    tap_rail 0 0 $g(x_right) $rw {*}$vss
    # VDD rail: met1 over the top n+ ring segment, run out to the full width
    if {![llength $vdd]} { set vdd [list 0 $g(x_right)] }
    tap_rail $g(x_nr0) [expr {$g(y_nr1) - $rw}] $g(x_nr1) $g(y_nr1) {*}$vdd
}

# a strap from a terminal's met1 landing (ylo..yhi, the mcon strip) to its
# rail or to its track (with a via1 at the crossing)
proc rows::to_dest {type net x ylo yhi} {
    variable g; variable ty; variable trk_x
    set e [r met1_5]
    if {[dest $type $net] eq "rail"} {
        if {$type eq "nfet"} { strap $x $g(y_vss) [expr {$yhi + $e}] } else { strap $x [expr {$ylo - $e}] $g(y_vdd) }
        return
    }
    if {![info exists ty($net)]} { error "layout: net $net has no track" }
    set yt $ty($net)
    if {$type eq "nfet"} { strap $x [expr {$ylo - $e}] [expr {$yt + [vh]}] } else { strap $x [expr {$yt - [vh]}] [expr {$yhi + $e}] }
    via1 $x $yt
    lappend trk_x($net) $x
}

proc rows::draw_devices {o} {
    variable dev; variable g; variable xpos; variable ns_of
    foreach n [concat [dict get $o nrow] [dict get $o prow]] {
        lassign $dev($n) type W L nf d gn s
        if {$type eq "nfet"} { set y0 $g(y_nrow); set pd up } else { set y0 $g(y_prow); set pd down }
        # W in the table is the total width (as in SPICE): W/nf per finger
        set wf [expr {$W / double($nf)}]
        if {abs([snap $wf] - $wf) > 1e-9} { error "layout: $n W/nf = $wf is off the grid" }
        set t [draw_mos $type $xpos($n) $y0 [snap $wf] $L $nf [mos_sdgap $L] $pd $ns_of($n)]
        foreach term [dict get $t S] { lassign $term x ylo yhi; to_dest $type $s $x $ylo $yhi }
        foreach term [dict get $t D] { lassign $term x ylo yhi; to_dest $type $d $x $ylo $yhi }
        lassign [lindex [dict get $t G] 0] x ylo yhi
        to_dest $type $gn $x $ylo $yhi
    }
}

# a plate's tie-down at X (its metal3 reaches the net's y, see mim_cap): a
# via2 onto the net's (wide) track, or a via2 over a via1 onto a rail, on a
# met2 pad holding both (via2.5 along x, met2.6 area)
proc rows::tie_down {x net} {
    variable trk_v2
    set y [net_y $net]
    via2 $x $y
    if {$net ni {VDD VSS}} {
        lappend trk_v2($net) $x
        return
    }
    via1 $x $y
    set hx [expr {[via2_size] / 2.0 + [via2_end_ext]}]
    set hy [expr {max([via2_size], [via1_size]) / 2.0}]
    set hy [expr {max($hy, [snapup [expr {[r met2_6] / (4.0 * $hx)}]])}]
    rect metal2 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# the caps: plus on the top plate, minus on the bottom plate
proc rows::draw_caps {o} {
    variable cap_at
    foreach {cn W L plus minus} [dict get $o caps] {x0 y0} $cap_at {
        set t [mim_cap $x0 $y0 $W $L [net_y $minus] [net_y $plus]]
        tie_down [lindex [dict get $t bottom] 0] $minus
        tie_down [lindex [dict get $t top] 0] $plus
    }
}

proc rows::draw_tracks {o} {
    variable g; variable ty; variable tw_of; variable trk_x; variable trk_v2
    dict with o {}
    foreach net $tracks {
        if {[llength $trk_x($net)] + [llength $trk_v2($net)] == 0} { error "layout: track $net has no terminal" }
        lassign [track_span $net] x1 x2
        if {$net in $left}  { set x1 0 }
        if {$net in $right} { set x2 $g(x_right) }
        wire metal2 $x1 $ty($net) $x2 $ty($net) $tw_of($net)
    }
    # nets that are not ports: a plain label on their track (names the nodes
    # in the extracted netlists)
    foreach net $tracks {
        if {[dict exists $ports $net]} continue
        set w $tw_of($net)
        set x1 [lindex [track_span $net] 0]
        box_at $x1 [expr {$ty($net) - $w / 2.0}] [expr {$x1 + $w}] [expr {$ty($net) + $w / 2.0}]
        label $net c metal2
    }
    set rw [ring_w]
    foreach {net idx} $ports {
        switch -- $net {
            VDD { pin VDD metal1 0 [expr {$g(y_nr1) - $rw}] $g(x_right) $g(y_nr1) $idx [class $o VDD inout] }
            VSS { pin VSS metal1 0 0 $g(x_right) $rw $idx [class $o VSS inout] }
            default {
                set yt $ty($net)
                set w $tw_of($net)
                set hw [expr {$w / 2.0}]
                if {$net in $left} {
                    pin $net metal2 0 [expr {$yt - $hw}] $w [expr {$yt + $hw}] $idx [class $o $net input]
                } else {
                    pin $net metal2 [expr {$g(x_right) - $w}] [expr {$yt - $hw}] $g(x_right) [expr {$yt + $hw}] $idx [class $o $net output]
                }
            }
        }
    }
}

# ------------------------------------------------------------ sections
# the state of the section being planned or drawn, kept / brought back
proc rows::save {i} {
    variable sec; variable cap_at
    foreach v {g ty tw_of trk_x trk_v2 xpos} {
        variable $v
        set sec($i,$v) [array get $v]
    }
    set sec($i,cap_at) $cap_at
}
proc rows::restore {i} {
    variable sec; variable cap_at
    foreach v {g ty tw_of trk_x trk_v2 xpos} {
        variable $v
        array unset $v
        array set $v $sec($i,$v)
    }
    set cap_at $sec($i,cap_at)
}

# the options of section SC: O with its rows, tracks and caps
proc rows::section_opts {o sc} {
    set caps {}
    if {[dict exists $sc caps]} { set caps [dict get $sc caps] }
    foreach k [dict keys $sc] {
        if {$k ni {prow nrow tracks caps}} { error "row_cell: section key $k (prow nrow tracks caps)" }
    }
    return [dict merge $o [dict create prow [dict get $sc prow] nrow [dict get $sc nrow] \
                               tracks [dict get $sc tracks] caps $caps]]
}

# The cell of several sections (see the head of this file).  x = 0: the
# cell's left edge (the channel), the sections' p+ rings from x_s0; y = 0:
# the bottom of the lowest section.  Left channel, left to right: a met1
# margin, one strap a net on the tracks of more than one section (strap
# pitch), the VSS strap (ring_w wide), met1.2; right channel: met1.2, the
# VDD strap (ring_w), the margin.
proc rows::multi {name o} {
    variable g; variable ty; variable tw_of; variable trk_x; variable trk_v2
    set secs [dict get $o sections]
    set ns [llength $secs]
    rows::check $o $secs
    # each section planned in its own frame
    for {set i 0} {$i < $ns} {incr i} {
        set os($i) [section_opts $o [lindex $secs $i]]
        stack $os($i)
        place $os($i)
        place_caps $os($i)
        save $i
    }
    # one width for all
    set wsec 0
    for {set i 0} {$i < $ns} {incr i} {
        restore $i
        set wsec [expr {max($wsec, $g(x_right))}]
    }
    # nets on the tracks of more than one section, in order of first use;
    # the lowest section of a net carries its edge pin and its label
    set xnets {}
    array set first {}
    array set nsec {}
    for {set i 0} {$i < $ns} {incr i} {
        foreach net [dict get $os($i) tracks] {
            if {![info exists first($net)]} { set first($net) $i; set nsec($net) 0 }
            incr nsec($net)
            if {$nsec($net) == 2} { lappend xnets $net }
        }
    }
    set rw [ring_w]
    set sp [strap_pitch]
    set m  [snapup [r met1_2]]
    array set xs {}
    set k 0
    foreach net $xnets {
        set xs($net) [expr {$m + [strap_w] / 2.0 + $k * $sp}]
        incr k
    }
    set x_vss0 [snapup [expr {$m + [llength $xnets] * $sp}]]
    set x_s0   [snapup [expr {$x_vss0 + $rw + [r met1_2]}]]
    set x_vdd0 [snapup [expr {$x_s0 + $wsec + [r met1_2]}]]
    set x_tot  [snapup [expr {$x_vdd0 + $rw + $m}]]
    # y of each section: abutting p+ rings
    set y 0
    for {set i 0} {$i < $ns} {incr i} {
        restore $i
        set y_at($i) $y
        set y [expr {$y + $g(y_top)}]
    }
    set y_tot $y
    set top [expr {$ns - 1}]
    dict with o {}
    array set ys {}
    for {set i 0} {$i < $ns} {incr i} {
        restore $i
        set g(x_right) $wsec
        set y0 $y_at($i)
        origin $x_s0 $y0
        # rails: the bottom VSS and the top VDD over the full width, the
        # others out to their strap
        set vss [expr {$i == 0 ? [list [expr {-$x_s0}] [expr {$x_tot - $x_s0}]] : [list [expr {$x_vss0 - $x_s0}] $wsec]}]
        set vdd [expr {$i == $top ? [list [expr {-$x_s0}] [expr {$x_tot - $x_s0}]] : [list 0 [expr {$x_vdd0 + $rw - $x_s0}]]}]
        draw_frame $vss $vdd
        draw_devices $os($i)
        draw_caps $os($i)
        # tracks: out to the channel strap of their net, to the edge for a pin
        set tracks [dict get $os($i) tracks]
        foreach net $tracks {
            if {[llength $trk_x($net)] + [llength $trk_v2($net)] == 0} { error "layout: track $net has no terminal (section $i)" }
            if {[info exists xs($net)]} {
                lappend trk_x($net) [expr {$xs($net) - $x_s0}]
                lappend ys($net) [expr {$y0 + $ty($net)}]
            }
        }
        foreach net $tracks {
            lassign [track_span $net] x1 x2
            if {$first($net) == $i && $net in $left}  { set x1 [expr {-$x_s0}] }
            if {$first($net) == $i && $net in $right} { set x2 [expr {$x_tot - $x_s0}] }
            wire metal2 $x1 $ty($net) $x2 $ty($net) $tw_of($net)
            if {[info exists xs($net)]} { via1 [expr {$xs($net) - $x_s0}] $ty($net) }
            if {$first($net) != $i || [dict exists $ports $net]} continue
            set w $tw_of($net)
            box_at $x1 [expr {$ty($net) - $w / 2.0}] [expr {$x1 + $w}] [expr {$ty($net) + $w / 2.0}]
            label $net c metal2
        }
        foreach {net idx} $ports {
            if {$net in {VDD VSS}} {
                if {$net eq "VSS" && $i == 0} {
                    pin VSS metal1 [expr {-$x_s0}] 0 [expr {$x_tot - $x_s0}] $rw $idx [class $o VSS inout]
                }
                if {$net eq "VDD" && $i == $top} {
                    pin VDD metal1 [expr {-$x_s0}] [expr {$g(y_nr1) - $rw}] [expr {$x_tot - $x_s0}] $g(y_nr1) $idx [class $o VDD inout]
                }
                continue
            }
            if {$first($net) != $i} continue
            set yt $ty($net)
            set hw [expr {$tw_of($net) / 2.0}]
            if {$net in $left} {
                pin $net metal2 [expr {-$x_s0}] [expr {$yt - $hw}] [expr {$tw_of($net) - $x_s0}] [expr {$yt + $hw}] $idx [class $o $net input]
            } else {
                pin $net metal2 [expr {$x_tot - $x_s0 - $tw_of($net)}] [expr {$yt - $hw}] [expr {$x_tot - $x_s0}] [expr {$yt + $hw}] $idx [class $o $net output]
            }
        }
        set y_vss($i) [expr {$y0 + $g(y_vss)}]
        set y_nr1($i) [expr {$y0 + $g(y_nr1)}]
        save $i
    }
    origin 0 0
    # the channel straps, a via1 on every track of their net (drawn above)
    foreach net $xnets {
        set l [lsort -real $ys($net)]
        strap $xs($net) [expr {[lindex $l 0] - [vh]}] [expr {[lindex $l end] + [vh]}]
    }
    # VSS strap: from the bottom rail to the lowest rail of the top section;
    # VDD strap: from the VDD rail of the bottom section to the top one
    rect met1 $x_vss0 0 [expr {$x_vss0 + $rw}] [expr {$y_at($top) + $rw}]
    rect met1 $x_vdd0 [expr {$y_nr1(0) - $rw}] [expr {$x_vdd0 + $rw}] $y_nr1($top)
    set nc 0
    foreach sc $secs { if {[dict exists $sc caps]} { incr nc [expr {[llength [dict get $sc caps]] / 5}] } }
    return [summary $name $x_tot $y_tot $nc $ns]
}
