# cells/reference/attempts/track_hold_layout.tcl: a CANDIDATE layout (sky130A,
# Magic Tcl, the row engine of flow/magic/rows.tcl) of the schematic
# cells/reference/attempts/track_hold.spice (subckt reference_th, written by
# track_hold.tcl: pins EN VREF PB PBC IBK1 IBK2 VDD VSS; 204 transistors, 42
# of them table entries with the series stacks, and three MIM caps). It is
# NOT the signed-off reference cell (that is cells/reference/layout.tcl).
#
# How to run it (in a clone, never in the shared tree): make a throw-away
# cell folder cells/reference_th/ holding reference_th.spice (a copy of
# attempts/track_hold.spice, unedited) and this file as layout.tcl, then
#   make gds drc lvs CELL=reference_th     (read build/reference_th/drc.rpt, lvs.rpt)
#   make pex CELL=reference_th             (build/reference_th/pex.rpt)
# and delete the folder afterwards (the sign-off loops over cells/).
#
# Four two-row sections (row_cell -sections), bottom to top:
#   0 outputs: R pieces 18-35 (Rb), the EN inverters, the track/hold gates;
#     pfets: the start-up pull-up S2, then the replica units RK1-6 and RKF
#     round the two legs (U W K L, L1 and L2 side by side in the middle)
#   1 core:    R pieces 1-17 (Ra), M1, M2; pfets: the mirror P1 P2 P3 side by
#     side (their row sets the cell's width)
#   2          D pieces 1-27 (Da), M2C, S1, S1B, S3; pfets: PB, C1 C2 C3
#   3          D pieces 28-53 (Db), NB; no pfets
# Splits (no schematic edit: track_hold.tcl already writes each piece as its
# own instance, and the split nodes are its inner nodes R_17 and D_27, the
# names of the tracks here): R = Ra (17) + Rb (18) joined at R_17, D = Da
# (27) + Db (26) joined at D_27.
# Pins: EN on met2 at the left edge; VREF PB PBC IBK1 IBK2 at the right edge
# (on section 0's tracks); VDD, VSS on the top and bottom rails.
#
# The MIM caps are drawn here, not by the engine (its -caps keep a cap over
# its own section and grow that section to the cap's height: a 70 um section
# holding two rows): CV (VREF/VSS 30x30), CB (PB/VDD 70x70), CC (PBC/VDD
# 70x70) in one row at the right end, over all four sections, with the
# mim_cap proc of draw.tcl (same pitch as the engine's). The bottom plates
# (metal3) drop by via2 + via1 on a met2 pad onto section 0's VSS or VDD rail
# (as the engine's tie-down); each top plate by via2 onto its net's track,
# which must be the bottom or top track of the section named in the cap
# table (the pad is widened outwards there by 0.01 um, where no met2 lies)
# and is run on along its own y to the via. The caps (70.9 um) are taller
# than the four sections (50.2 um): they stick out above the top ring, and
# their top edge is the cell's (no half-capm.2b margin there).
#
# This file carries its OWN device table; LVS against the schematic copy
# proves the two agree. The cap code reads the engine's saved section state
# (rows::sec), not a public interface: a change of rows.tcl may break it.

# the repository root: the first folder up from here that holds flow/magic
set here [file dirname [file normalize [info script]]]
set root $here
while {![file exists [file join $root flow magic rows.tcl]]} {
    set up [file dirname $root]
    if {$up eq $root} { error "track_hold_layout: no flow/magic/rows.tcl above $here" }
    set root $up
}
source [file join $root flow magic draw.tcl]
source [file join $root flow magic rows.tcl]

# ------------------------------------------------------------ device table
# name  type  W(µm) L(µm) nf   D     G     S     B       (stacks: one piece)
set devices {
    IP    pfet  0.42  0.15  1   enb   EN    VDD   VDD
    IN    nfet  0.42  0.15  1   enb   EN    VSS   VSS
    IP2   pfet  0.84  0.15  1   enk   enb   VDD   VDD
    IN2   nfet  0.42  0.15  1   enk   enb   VSS   VSS
    M1    nfet  4     19.2  1   n1    n1    VSS   VSS
    M2    nfet  8     16    1   d2c   n1    s     VSS
    M2C   nfet  2     6     1   pbk   VREF  d2c   VSS
    Ra    nfet  1.375 19.78 1   s     VREF  R_17  VSS
    Rb    nfet  1.375 19.78 1   R_17  VREF  VSS   VSS
    Da    nfet  1.2   19.92 1   VREF  VREF  D_27  VSS
    Db    nfet  1.2   19.92 1   D_27  VREF  VSS   VSS
    P1    pfet  2     19.2  1   x1    pbk   VDD   VDD
    P2    pfet  2     19.2  1   x2    pbk   VDD   VDD
    P3    pfet  2     19.2  1   x3    pbk   VDD   VDD
    C1    pfet  0.5   12    1   n1    pbck  x1    VDD
    C2    pfet  0.5   12    1   pbk   pbck  x2    VDD
    C3    pfet  0.5   12    1   VREF  pbck  x3    VDD
    PB    pfet  0.42  19.2  1   pbck  pbck  VDD   VDD
    NB    nfet  1     16    1   pbck  n1    VSS   VSS
    S1    nfet  0.42  8     1   pbk   st    VSS   VSS
    S1B   nfet  0.42  8     1   pbck  st    VSS   VSS
    S3    nfet  1     2     1   st    VREF  VSS   VSS
    S2    pfet  0.42  20    1   st    VREF  VDD   VDD
    TPN   nfet  0.42  0.15  1   PB    enb   pbk   VSS
    TPP   pfet  0.42  0.15  1   PB    EN    pbk   VDD
    TCN   nfet  0.42  0.15  1   PBC   enb   pbck  VSS
    TCP   pfet  0.42  0.15  1   PBC   EN    pbck  VDD
    RK1   pfet  2     8     1   enk   PB    enk   VDD
    RK2   pfet  2     8     1   enk   PB    enk   VDD
    RK3   pfet  2     8     1   enk   PB    enk   VDD
    RK4   pfet  2     8     1   enk   PB    enk   VDD
    RK5   pfet  2     8     1   enk   PB    enk   VDD
    RK6   pfet  2     8     1   enk   PB    enk   VDD
    RKF   pfet  0.6   8     1   enk   PB    enk   VDD
    L1    pfet  6     8     3   y1    PB    VDD   VDD
    U1    pfet  0.42  0.15  1   y1    EN    VDD   VDD
    W1    pfet  1     0.15  1   z1    enb   y1    VDD
    K1    pfet  6     2     3   IBK1  PBC   z1    VDD
    L2    pfet  6     8     3   y2    PB    VDD   VDD
    U2    pfet  0.42  0.15  1   y2    EN    VDD   VDD
    W2    pfet  1     0.15  1   z2    enb   y2    VDD
    K2    pfet  6     2     3   IBK2  PBC   z2    VDD
}
# series stacks: name, gates in series
set series {M1 10 M2 3 Ra 17 Rb 18 Da 27 Db 26 P1 10 P2 10 P3 10 PB 20 NB 3 S2 20}
# ports, with their `port make` index (the order of the .subckt line)
set ports {EN 1 VREF 2 PB 3 PBC 4 IBK1 5 IBK2 6 VDD 7 VSS 8}
# sections, bottom to top: rows left to right, channel tracks bottom to top
# (PB, PBC bottom and top of section 0 and VREF bottom of section 2: the caps'
# top plates land there)
set sections {
    {nrow {Rb IN IN2 TPN TCN}
     prow {S2 IP IP2 TPP TCP RK1 RK2 RK3 U1 W1 K1 L1 RKF L2 K2 W2 U2 RK4 RK5 RK6}
     tracks {PB R_17 VREF enb EN enk pbk pbck st y1 z1 IBK1 y2 z2 IBK2 PBC}}
    {nrow {Ra M1 M2}  prow {P1 P2 P3}
     tracks {VREF s R_17 n1 d2c pbk x1 x2 x3}}
    {nrow {Da M2C S1 S1B S3} prow {PB C1 C2 C3}
     tracks {VREF D_27 d2c st pbk pbck n1 x1 x2 x3}}
    {nrow {Db NB} prow {}
     tracks {D_27 VREF pbck n1}}
}
set info [row_cell reference_th -devices $devices -series $series -sections $sections \
    -ports $ports -left {EN} -right {VREF PB PBC IBK1 IBK2}]

# ------------------------------------------------------------ caps
# cap table: name W L plus(top) minus(bottom) tie-section side
set caps {
    CV 30 30 VREF VSS 2 below
    CB 70 70 PB   VDD 0 below
    CC 70 70 PBC  VDD 0 above
}
origin 0 0
set Wc [dict get $info width]
set nsec [llength $sections]
set y 0
for {set i 0} {$i < $nsec} {incr i} {
    set G($i) [dict create {*}$rows::sec($i,g)]
    set TY($i) [dict create {*}$rows::sec($i,ty)]
    set TW($i) [dict create {*}$rows::sec($i,tw_of)]
    set TX($i) [dict create {*}$rows::sec($i,trk_x)]
    set ybase($i) $y
    set y [expr {$y + [dict get $G($i) y_top]}]
}
set wsec [dict get $G(0) x_right]
set rw [ring_w]
set mm [snapup [r met1_2]]
set x_s0 [snap [expr {$Wc - $mm - $rw - [r met1_2] - $wsec}]]
set mc [snapup [expr {[r capm_2b] / 2.0}]]
set P 0
foreach {cn W L plus minus si side} $caps { set P [expr {$P + [mim_cap_pitch $W]}] }
set x [snap [expr {$Wc - $mc - ($P - [r capm_2b])}]]
# a plate's via2 over a via1 onto a met1 rail, on a met2 pad (as rows::tie_down)
proc th_rail_tie {x y} {
    via2 $x $y
    via1 $x $y
    set hx [expr {[via2_size] / 2.0 + [via2_end_ext]}]
    set hy [expr {max([via2_size], [via1_size]) / 2.0}]
    set hy [expr {max($hy, [snapup [expr {[r met2_6] / (4.0 * $hx)}]])}]
    rect metal2 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}
foreach {cn W L plus minus si side} $caps {
    # the top plate's net: the bottom (below) or top (above) track of section si
    set tr [dict get [lindex $sections $si] tracks]
    set edge [expr {$side eq "below" ? [lindex $tr 0] : [lindex $tr end]}]
    if {$edge ne $plus} { error "caps: $plus is not the $side track of section $si" }
    set ty [expr {$ybase($si) + [dict get $TY($si) $plus]}]
    set tw [dict get $TW($si) $plus]
    set d [snapup [expr {max(0, [via2_size] - $tw) / 2.0}]]
    set yt [expr {$side eq "below" ? $ty - $d : $ty + $d}]
    # the bottom plate's rail: section 0's VSS or VDD rail
    set yb [expr {$minus eq "VSS" ? [dict get $G(0) y_vss] : [dict get $G(0) y_vdd]}]
    set c [mim_cap $x $mc $W $L $yb $yt]
    th_rail_tie [lindex [dict get $c bottom] 0] $yb
    set xt [lindex [dict get $c top] 0]
    # via2 on the track, widened outwards (nothing on met2 there), and the
    # track run on to xt from its nearest via1
    via2 $xt $yt
    set hx [expr {[via2_size] / 2.0 + [via2_end_ext]}]
    set hv [expr {[via2_size] / 2.0}]
    rect metal2 [expr {$xt - $hx}] [expr {$yt - $hv}] [expr {$xt + $hx}] [expr {$yt + $hv}]
    set near {}
    foreach tx [dict get $TX($si) $plus] {
        set tx [expr {$tx + $x_s0}]
        if {$near eq "" || abs($tx - $xt) < abs($near - $xt)} { set near $tx }
    }
    wire metal2 $near $ty $xt $ty $tw
    puts [format "cap %s %sx%s at x %.3f: top %s (track y %.3f, section %d), bottom %s" $cn $W $L $x $plus $ty $si $minus]
    set x [expr {$x + [mim_cap_pitch $W]}]
}
set ytop [snap [expr {[dict get $info height]}]]
foreach {cn W L plus minus si side} $caps { set ytop [expr {max($ytop, $mc + $L + 2 * [r capm_3])}] }
puts [format "layout: reference_th with its caps %.3f x %.3f um (the sections %.3f high)" $Wc $ytop [dict get $info height]]
