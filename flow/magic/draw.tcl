# Drawing procs for full-custom sky130A cells in Magic (Tcl).
# Every coordinate is in µm; every size comes from flow/magic/rules.tcl.
# The two-row cell engine that places them is flow/magic/rows.tcl.
# Nothing here uses a kit cell or Magic's device generator: shapes are
# painted box by box.
#
# Procs:
#   origin X Y                      shift everything painted or boxed after
#                                   it by X Y (default 0 0; rows.tcl draws
#                                   each section of a cell in its own frame)
#   rect LAYER X1 Y1 X2 Y2          paint one box
#   contact TYPE X1 Y1 X2 Y2        paint a contact area (ndc pdc psc nsc pc mcon via1
#                                   via2 via3 mimcc)
#   via1 X Y                        one met1-met2 via centred on X Y
#   via2 X Y, via3 X Y              one met2-met3 / met3-met4 via centred on X Y
#   via_stack X Y FROM TO           contacts stacked from layer FROM up to TO (li met1 met2)
#   wire LAYER X1 Y1 X2 Y2 W        straight wire of width W on a centre line
#   strap X Y1 Y2                   vertical met1 strap (width [strap_w])
#   track Y X1 X2                   horizontal met2 track (width [track_w])
#   pin NAME LAYER X1 Y1 X2 Y2 IDX ?CLASS?
#                                   label + `port make IDX` (+ `port class`)
#   draw_mos TYPE X0 Y0 W L NF SDGAP PADDIR ?NS?
#                                   contacted nfet/pfet, returns terminals;
#                                   NS > 1: a series stack of NS gates
#   mim_cap X0 Y0 W L YB YT         one cap_mim_m3_1 with its plates brought
#                                   to YB (bottom) and YT (top) on metal3,
#                                   returns the two via2 points
#   guard_ring TYPE X1 Y1 X2 Y2     contacted p+ (psub) or n+ (nsub) tap ring
#   tap_rail X1 Y1 X2 Y2            mcon strip + met1 over a ring segment

source [file join [file dirname [info script]] rules.tcl]

# ---------------------------------------------------------------- basics
proc fmt {x} { return [format %.3f [snap $x]] }

# the drawing origin: every box below is given in the frame whose lower-left
# corner sits at ::draw::ox ::draw::oy (0 0 unless a caller moves it)
namespace eval draw {
    variable ox 0
    variable oy 0
}
proc origin {x y} {
    set ::draw::ox $x
    set ::draw::oy $y
}
# set the box to X1 Y1 X2 Y2 of the current frame
proc box_at {x1 y1 x2 y2} {
    set ox $::draw::ox; set oy $::draw::oy
    box values [fmt [expr {$x1 + $ox}]]um [fmt [expr {$y1 + $oy}]]um \
               [fmt [expr {$x2 + $ox}]]um [fmt [expr {$y2 + $oy}]]um
}

proc rect {layer x1 y1 x2 y2} {
    if {$x2 < $x1} { lassign [list $x2 $x1] x1 x2 }
    if {$y2 < $y1} { lassign [list $y2 $y1] y1 y2 }
    box_at $x1 $y1 $x2 $y2
    paint $layer
}

# A contact area: Magic turns a contact box into an array of cuts in GDS
# (cut size and spacing from its tech file, same values as licon_1/licon_2,
# mcon_1/mcon_2, via_1a/via_2; via2 and via3 / mimcc cuts are 0.2 at 0.2,
# via2.1a/via2.2 and via3.1/via3.2 of the rule table).
proc contact {type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
}

# derived sizes used by several procs
proc via1_size {} { return [expr {[r via_1a] + 2 * [r via_4a]}] }
proc strap_w {} {
    # a met1 strap must hold a via1 (with via.4a) and an mcon (with met1.4)
    set a [via1_size]
    set b [expr {[r mcon_1] + 2 * [r met1_4]}]
    return [snapup [expr {max($a, $b, [r met1_1])}]]
}
proc strap_pitch {} { return [snapup [expr {[strap_w] + [r met1_2]}]] }
# met1 / met2 run past a via1 by this much along the wire (via.5a, met2.5
# less the via.4a / met2.4 already in the via box)
proc via1_end_ext {} {
    return [snapup [expr {max([r via_5a] - [r via_4a], [r met2_5] - [r met2_4])}]]
}
proc track_w {} { return [snapup [expr {max([via1_size], [r met2_1])}]] }
proc track_pitch {} { return [snapup [expr {[track_w] + [r met2_2]}]] }
# width of a contacted tap ring: licon with licon.7 on both sides
proc ring_w {} { return [snapup [expr {[r licon_1] + 2 * [r licon_7]}]] }

proc via1 {x y} {
    set h [expr {[via1_size] / 2.0}]
    contact via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via2 and via3: the Magic contact box is the cut with the lower metal's
# all-round enclosure (via2.4 of met2, via3.4 of met3); Magic puts the cut
# in its middle in GDS
proc via2_size {} { return [expr {[r via2_1a] + 2 * [r via2_4]}] }
proc via3_size {} { return [expr {[r via3_1] + 2 * [r via3_4]}] }
# met2 past a via2 box along a wire (via2.5 less the via2.4 in the box)
proc via2_end_ext {} { return [snapup [expr {[r via2_5] - [r via2_4]}]] }
proc via2 {x y} {
    set h [expr {[via2_size] / 2.0}]
    contact via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc via3 {x y} {
    set h [expr {[via3_size] / 2.0}]
    contact via3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# contacts stacked at X Y from FROM (li|met1) up to TO (met1|met2), with
# enough metal around them
proc via_stack {x y from to} {
    set levels {li met1 met2}
    set i [lsearch $levels $from]
    set j [lsearch $levels $to]
    if {$i < 0 || $j < 0 || $j <= $i} { error "via_stack: bad levels $from $to" }
    for {set k $i} {$k < $j} {incr k} {
        switch [lindex $levels $k] {
            li {
                set h [expr {[r mcon_1] / 2.0}]
                set e [expr {$h + [r met1_5]}]
                contact mcon [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
                rect met1 [expr {$x - $h - [r met1_5]}] [expr {$y - $h - [r met1_4]}] \
                          [expr {$x + $h + [r met1_5]}] [expr {$y + $h + [r met1_4]}]
            }
            met1 {
                via1 $x $y
                set h [expr {[via1_size] / 2.0 + [via1_end_ext]}]
                rect met1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
                rect met2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
            }
        }
    }
}

proc wire {layer x1 y1 x2 y2 w} {
    set h [expr {$w / 2.0}]
    if {abs($y2 - $y1) < 1e-9} {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    } elseif {abs($x2 - $x1) < 1e-9} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    } else {
        error "wire: only straight wires ($x1,$y1)-($x2,$y2)"
    }
}

proc strap {x y1 y2} { wire met1 $x $y1 $x $y2 [strap_w] }
proc track {y x1 x2} { wire met2 $x1 $y $x2 $y [track_w] }

# Pin: a label on LAYER over the box, made a port with an explicit index.
proc pin {name layer x1 y1 x2 y2 idx {class ""}} {
    box_at $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
    if {$class ne ""} { port class $class }
    if {$name in {VDD}} { port use power } elseif {$name in {VSS}} { port use ground } else { port use signal }
}

# ---------------------------------------------------------------- MOSFET
# draw_mos TYPE X0 Y0 W L NF SDGAP PADDIR ?NS?
#   TYPE   nfet | pfet
#   X0 Y0  lower-left corner of the diffusion
#   W      width of one finger (vertical), L gate length (horizontal)
#   NF     number of fingers (gates); S/D columns alternate S D S D ...
#   SDGAP  distance from a S/D contact to the gate (>= licon.11)
#   PADDIR up | down: side of the diffusion where the gate pads sit
#   NS     (default 1) NS > 1 with NF = 1: a series stack, NS gates of
#          length L poly.2 apart on one diffusion, no contact between them;
#          the S column at the left end, the D column at the right end
# Draws diffusion, gates, contacted S/D columns with li and mcon strips,
# contacted poly pads with li and mcon (one per gate; gates of a multi-finger
# device or of a stack are joined by a poly bar through the pads).
# Returns a dict:
#   S, D  lists of {x ylo yhi}: column centre and the mcon strip extent
#   G     list of {x ylo yhi}: pad centre and its pc extent (the first pad
#         carries the mcon and met1 landing)
#   bbox  {x1 y1 x2 y2} of everything drawn (poly, li, diff)
#   diff  {x1 y1 x2 y2}
proc draw_mos {type x0 y0 W L nf sdgap paddir {ns 1}} {
    if {$W < [r difftap_2] - 1e-9} { error "draw_mos: W=$W below difftap.2 [r difftap_2]" }
    if {$ns > 1 && $nf != 1} { error "draw_mos: a stack of $ns gates must have nf = 1" }
    if {$L < [r poly_1a] - 1e-9}   { error "draw_mos: L=$L below poly.1a [r poly_1a]" }
    if {$sdgap < [r licon_11] - 1e-9} { error "draw_mos: S/D gap $sdgap below licon.11" }
    switch $type {
        nfet { set dl ndiff; set gl nfet; set cl ndc; set pcsp [r licon_14] }
        pfet { set dl pdiff; set gl pfet; set cl pdc; set pcsp [r licon_9] }
        default { error "draw_mos: type $type" }
    }
    set c   [r licon_1]
    set e5c [r licon_5c]
    set x1 $x0
    set y1 $y0
    set y2 [expr {$y0 + $W}]
    set xw [mos_width $L $nf $sdgap $ns]
    set x2 [expr {$x0 + $xw}]
    rect $dl $x1 $y1 $x2 $y2

    # S/D columns: contact, li strip (li.5 beyond the contact ends), mcon strip
    set cy1 [expr {$y1 + [r licon_5a]}]
    set cy2 [expr {$y2 - [r licon_5a]}]
    set S {}; set D {}; set G {}
    set gates {}
    # contact to contact: one gate, or the whole stack (gates poly.2 apart)
    set cpitch [expr {$c + 2 * $sdgap + $L}]
    if {$ns > 1} { set cpitch [expr {$c + 2 * $sdgap + $ns * $L + ($ns - 1) * [r poly_2]}] }
    for {set k 0} {$k <= $nf} {incr k} {
        set cx1 [expr {$x1 + $e5c + $k * $cpitch}]
        set cx2 [expr {$cx1 + $c}]
        set xc  [expr {($cx1 + $cx2) / 2.0}]
        contact $cl $cx1 $cy1 $cx2 $cy2
        rect li $cx1 [expr {$cy1 - [r li_5]}] $cx2 [expr {$cy2 + [r li_5]}]
        contact mcon $cx1 $cy1 $cx2 $cy2
        rect met1 [expr {$xc - [strap_w] / 2.0}] [expr {$cy1 - [r met1_5]}] \
                  [expr {$xc + [strap_w] / 2.0}] [expr {$cy2 + [r met1_5]}]
        if {$k % 2 == 0} { lappend S [list $xc $cy1 $cy2] } else { lappend D [list $xc $cy1 $cy2] }
        if {$k < $nf} {
            for {set i 0} {$i < $ns} {incr i} {
                lappend gates [expr {$cx2 + $sdgap + $L / 2.0 + $i * ($L + [r poly_2])}]
            }
        }
    }

    # gates and contacted pads
    set h [expr {$c / 2.0}]
    set lie [snapup [expr {max([r li_5], ([r li_6] / [r li_1] - $c) / 2.0) + [r grid]}]]
    if {$paddir eq "up"} {
        set pc1 [expr {$y2 + $pcsp}]
        set pc2 [expr {$pc1 + $c}]
        set gy1 [expr {$y1 - [r poly_8]}]
        set gy2 [expr {$pc2 + [r licon_8]}]
    } else {
        set pc2 [expr {$y1 - $pcsp}]
        set pc1 [expr {$pc2 - $c}]
        set gy1 [expr {$pc1 - [r licon_8]}]
        set gy2 [expr {$y2 + [r poly_8]}]
    }
    set padx [expr {$h + [r licon_8a]}]
    foreach gx $gates {
        rect poly [expr {$gx - $L / 2.0}] $gy1 [expr {$gx + $L / 2.0}] $gy2
        rect poly [expr {$gx - $padx}] [expr {$pc1 - [r licon_8]}] \
                  [expr {$gx + $padx}] [expr {$pc2 + [r licon_8]}]
        contact pc [expr {$gx - $h}] $pc1 [expr {$gx + $h}] $pc2
        rect li [expr {$gx - $h}] [expr {$pc1 - $lie}] [expr {$gx + $h}] [expr {$pc2 + $lie}]
        # met1 landing on the first pad only: the poly bar joins the others
        if {[llength $G] == 0} {
            contact mcon [expr {$gx - $h}] $pc1 [expr {$gx + $h}] $pc2
            rect met1 [expr {$gx - [strap_w] / 2.0}] [expr {$pc1 - [r met1_5]}] \
                      [expr {$gx + [strap_w] / 2.0}] [expr {$pc2 + [r met1_5]}]
        }
        lappend G [list $gx $pc1 $pc2]
    }
    # poly bar joining the pads of a multi-finger device or of a stack
    if {[llength $gates] > 1} {
        rect poly [expr {[lindex $gates 0] - $padx}] [expr {$pc1 - [r licon_8]}] \
                  [expr {[lindex $gates end] + $padx}] [expr {$pc2 + [r licon_8]}]
    }
    # painting poly across the diffusion made the channel: repaint the gate
    # region as the transistor type (Magic does this itself; kept explicit)
    foreach gx $gates {
        rect $gl [expr {$gx - $L / 2.0}] $y1 [expr {$gx + $L / 2.0}] $y2
    }
    set by1 [expr {min($y1 - [r li_5], $gy1, $pc1 - $lie)}]
    set by2 [expr {max($y2 + [r li_5], $gy2, $pc2 + $lie)}]
    set bx1 [expr {min($x1, [lindex $gates 0] - $padx)}]
    set bx2 [expr {max($x2, [lindex $gates end] + $padx)}]
    return [dict create S $S D $D G $G bbox [list $bx1 $by1 $bx2 $by2] \
                diff [list $x1 $y1 $x2 $y2]]
}

# Width of the diffusion draw_mos makes (for placement before drawing);
# NS > 1: a stack of NS gates (nf = 1), poly.2 apart.
proc mos_width {L nf sdgap {ns 1}} {
    if {$ns > 1} {
        return [expr {2 * [r licon_5c] + 2 * [r licon_1] + 2 * $sdgap + $ns * $L + ($ns - 1) * [r poly_2]}]
    }
    return [expr {2 * [r licon_5c] + ($nf + 1) * [r licon_1] + $nf * ($L + 2 * $sdgap)}]
}
# S/D contact-to-gate gap that puts S, G and D straps one strap pitch apart.
proc mos_sdgap {L} {
    return [snapup [expr {max([r licon_11], [strap_pitch] - [r licon_1] / 2.0 - $L / 2.0)}]]
}

# ---------------------------------------------------------------- MIM cap
# mim_cap X0 Y0 W L YB YT
#   One sky130_fd_pr__cap_mim_m3_1 (top plate: Magic's mimcap, c0; bottom
#   plate: metal3, c1) of W along x by L along y.  From left to right:
#     a metal3 tab mim_tab_w wide from X0, part of the bottom plate, running
#       from the plate to YB (where a via2 lands: met3.4 round its cut, the
#       cut met3.4 + capm.3 >= capm.8 off the mimcap)
#     the bottom plate: metal3, the mimcap grown by capm.3; its lower edge
#       at Y0
#     the mimcap; mimcc over it inset by capm.4 less via3.4 (Magic cuts it
#       into via3 cuts); metal4 over the mimcc by met4.3 less via3.4
#     a metal4 arm to the right, as tall as the metal4 plate, out to a
#       column mim_island_w wide whose left edge is capm.2b + capm.3 past
#       the mimcap (Magic checks unrelated metal3 against a mimcap at that
#       distance: capm.2b from the plate grown by capm.3); the column runs
#       to YT, where a via3 drops to a metal3 island (via3.5 along y, met3.6
#       area) for a via2
#   Returns a dict: bottom {x YB} and top {x YT}, the two points where a
#   via2 must drop from metal3 to metal2 (the caller draws it), box {x1 y1
#   x2 y2} the mimcap.  Extraction gives `X.. top bottom
#   sky130_fd_pr__cap_mim_m3_1 l=L w=W`, and with parasitics a metal4 over
#   metal3 capacitor between the same two nets (the metal4 plate over the
#   bottom plate: about 4.5 % of the device on 10 to 20 µm squares).
proc mim_tab_w {} {
    return [snapup [expr {max([r via2_1a] + 2 * [r met3_4], [r met3_1])}]]
}
proc mim_island_w {} {
    return [snapup [expr {max([r via2_1a] + 2 * [r met3_4], [r via3_1] + 2 * [r via3_4], \
                              [r via3_1] + 2 * [r met4_3], [r met3_1], [r met4_1])}]]
}
# x from the left edge of a cap's tab to that of the next cap's tab, for
# caps in a row (their metal3 capm.2b apart)
proc mim_cap_pitch {W} {
    return [expr {[mim_tab_w] + 2 * [r capm_3] + $W + [r capm_2b] + [mim_island_w] + [r capm_2b]}]
}
proc mim_cap {x0 y0 W L yb yt} {
    if {$W < [r capm_1] - 1e-9 || $L < [r capm_1] - 1e-9} { error "mim_cap: ${W}x$L below capm.1 [r capm_1]" }
    if {max($W, $L) / min($W, $L) > [r capm_6] + 1e-9} { error "mim_cap: ${W}x$L past the capm.6 aspect ratio [r capm_6]" }
    if {abs([snap $W] - $W) > 1e-9 || abs([snap $L] - $L) > 1e-9} { error "mim_cap: ${W}x$L off the grid" }
    if {[r met3_4] + [r capm_3] < [r capm_8] - 1e-9} { error "mim_cap: the tab's via2 would break capm.8" }
    set c3  [r capm_3]
    set tab [mim_tab_w]
    set hv  [expr {[mim_island_w] / 2.0}]
    # bottom plate and mimcap
    set px1 [expr {$x0 + $tab}]
    set px2 [expr {$px1 + $W + 2 * $c3}]
    set py2 [expr {$y0 + $L + 2 * $c3}]
    set mx1 [expr {$px1 + $c3}]; set mx2 [expr {$mx1 + $W}]
    set my1 [expr {$y0 + $c3}];  set my2 [expr {$my1 + $L}]
    rect metal3 $px1 $y0 $px2 $py2
    rect mimcap $mx1 $my1 $mx2 $my2
    set ci [expr {[r capm_4] - [r via3_4]}]
    contact mimcc [expr {$mx1 + $ci}] [expr {$my1 + $ci}] [expr {$mx2 - $ci}] [expr {$my2 - $ci}]
    # the bottom plate's tab, from the plate to YB
    set xb [expr {$x0 + $tab / 2.0}]
    rect metal3 $x0 [expr {min($y0, $yb - $tab / 2.0)}] $px1 [expr {max($py2, $yb + $tab / 2.0)}]
    # top plate: metal4 over the mimcc, the arm, the column to YT
    set m4 [expr {$ci - ([r met4_3] - [r via3_4])}]
    set xt [expr {$mx2 + [r capm_2b] + $c3 + $hv}]
    rect metal4 [expr {$mx1 + $m4}] [expr {$my1 + $m4}] [expr {$mx2 - $m4}] [expr {$my2 - $m4}]
    rect metal4 [expr {$mx2 - $m4}] [expr {$my1 + $m4}] [expr {$xt + $hv}] [expr {$my2 - $m4}]
    rect metal4 [expr {$xt - $hv}] [expr {min($my1 + $m4, $yt - $hv)}] \
                [expr {$xt + $hv}] [expr {max($my2 - $m4, $yt + $hv)}]
    # via3 onto the metal3 island
    set hi [snapup [expr {max([via3_size] / 2.0 + [r via3_5] - [r via3_4], [r met3_6] / (4.0 * $hv))}]]
    rect metal3 [expr {$xt - $hv}] [expr {$yt - $hi}] [expr {$xt + $hv}] [expr {$yt + $hi}]
    via3 $xt $yt
    return [dict create bottom [list $xb $yb] top [list $xt $yt] box [list $mx1 $my1 $mx2 $my2]]
}

# ---------------------------------------------------------------- taps
# guard_ring TYPE X1 Y1 X2 Y2: a closed tap ring whose OUTER edge is the box.
#   TYPE psub: p+ tap (psd) for the p-substrate; nsub: n+ tap (nsd) in n-well.
# The tap is licon_1 + 2*licon_7 wide; on each side a contact strip runs
# along the middle and stops short of the corners (so the strips of two
# sides keep licon.2 apart); li covers the whole ring.
# Returns {inner_x1 inner_y1 inner_x2 inner_y2}, the hole of the ring.
proc guard_ring {type x1 y1 x2 y2} {
    switch $type {
        psub { set tl psd; set cl psc }
        nsub { set tl nsd; set cl nsc }
        default { error "guard_ring: type $type" }
    }
    set w  [ring_w]
    set c  [r licon_1]
    set e7 [r licon_7]
    # strip end inset from the outer corner: past the crossing strip by licon.2
    set inset [snapup [expr {$e7 + $c + [r licon_2]}]]
    set ix1 [expr {$x1 + $w}]; set iy1 [expr {$y1 + $w}]
    set ix2 [expr {$x2 - $w}]; set iy2 [expr {$y2 - $w}]
    if {$ix2 - $ix1 < [r difftap_1] || $iy2 - $iy1 < [r difftap_1]} {
        error "guard_ring: box too small"
    }
    # tap diffusion
    rect $tl $x1 $y1 $x2 $iy1
    rect $tl $x1 $iy2 $x2 $y2
    rect $tl $x1 $iy1 $ix1 $iy2
    rect $tl $ix2 $iy1 $x2 $iy2
    # li over the centre line of the ring (li.1 wide = licon_1)
    set lo [expr {$e7}]
    rect li $x1 [expr {$y1 + $lo}] $x2 [expr {$y1 + $lo + $c}]
    rect li $x1 [expr {$y2 - $lo - $c}] $x2 [expr {$y2 - $lo}]
    rect li [expr {$x1 + $lo}] $y1 [expr {$x1 + $lo + $c}] $y2
    rect li [expr {$x2 - $lo - $c}] $y1 [expr {$x2 - $lo}] $y2
    # contact strips
    contact $cl [expr {$x1 + $inset}] [expr {$y1 + $lo}] [expr {$x2 - $inset}] [expr {$y1 + $lo + $c}]
    contact $cl [expr {$x1 + $inset}] [expr {$y2 - $lo - $c}] [expr {$x2 - $inset}] [expr {$y2 - $lo}]
    contact $cl [expr {$x1 + $lo}] [expr {$y1 + $inset}] [expr {$x1 + $lo + $c}] [expr {$y2 - $inset}]
    contact $cl [expr {$x2 - $lo - $c}] [expr {$y1 + $inset}] [expr {$x2 - $lo}] [expr {$y2 - $inset}]
    return [list $ix1 $iy1 $ix2 $iy2]
}

# tap_rail X1 Y1 X2 Y2: a met1 rail over a horizontal ring segment (the
# segment's outer box), tied to the ring's li by an mcon strip that keeps
# the same corner inset as the licon strip.
proc tap_rail {x1 y1 x2 y2 {mx1 ""} {mx2 ""}} {
    set c  [r licon_1]
    set lo [r licon_7]
    set inset [snapup [expr {$lo + $c + [r licon_2]}]]
    if {$mx1 eq ""} { set mx1 $x1 }
    if {$mx2 eq ""} { set mx2 $x2 }
    contact mcon [expr {$x1 + $inset}] [expr {$y1 + $lo}] [expr {$x2 - $inset}] [expr {$y1 + $lo + $c}]
    rect met1 $mx1 $y1 $mx2 $y2
}
