# Full-custom layout of the cell `comparator` (sky130A, Magic Tcl).
# Sourced by flow/gds.tcl inside Magic with the (empty) cell `comparator`
# loaded for editing.  This file holds the comparator's tables only; the
# two-row engine `row_cell` of flow/magic/rows.tcl draws them (floorplan,
# rules and procs are described at the head of that file), through the
# procs of flow/magic/draw.tcl and the named rules of flow/magic/rules.tcl.
#
# Floorplan (bottom to top): p+ guard ring and VSS rail, NMOS row, a met2
# channel with one track per signal net, the PMOS row in an n-well inside an
# n+ ring, the VDD rail, the p+ ring.  Inputs INP INN EN and the bias input
# IB leave on met2 at the left edge, OUT on met2 at the right edge.  No MIM
# capacitor.
#
# This file carries its OWN device table; LVS against
# cells/comparator/comparator.spice proves the two agree.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. flow magic draw.tcl]
source [file join $here .. .. flow magic rows.tcl]

# ------------------------------------------------------------ device table
# name  type  W(µm) L(µm) nf   D     G     S     B
set devices {
    MEP   pfet  0.42  0.15  1   enb   EN    VDD   VDD
    MEN   nfet  0.42  0.15  1   enb   EN    VSS   VSS
    MD    nfet  1     1     1   IB    IB    VSS   VSS
    MOFF  nfet  0.42  0.15  1   IB    enb   VSS   VSS
    MT    nfet  4.5   1     1   tail  IB    VSS   VSS
    M1    nfet  2     0.5   1   a     INN   tail  VSS
    M2    nfet  2     0.5   1   o1    INP   tail  VSS
    M3    pfet  1     0.5   1   a     a     VDD   VDD
    M4    pfet  1     0.5   1   o1    a     VDD   VDD
    MPU   pfet  0.42  0.15  1   o1    EN    VDD   VDD
    M5    pfet  1     0.15  1   o2    o1    VDD   VDD
    M6    nfet  1     1     1   o2    IB    VSS   VSS
    MPD   nfet  0.42  0.15  1   o2    enb   VSS   VSS
    MI1   pfet  0.84  0.15  1   o3    o2    VDD   VDD
    MI2   nfet  0.42  0.15  1   o3    o2    VSS   VSS
    MI3   pfet  1.68  0.15  1   OUT   o3    VDD   VDD
    MI4   nfet  0.84  0.15  1   OUT   o3    VSS   VSS
}

# ports, with their `port make` index (the order of the .subckt line)
set ports {INP 1 INN 2 EN 3 IB 4 OUT 5 VDD 6 VSS 7}

# rows, left to right
set prow {M3 M4 MPU M5 MEP MI1 MI3}
set nrow {M1 M2 MT MD MOFF MEN M6 MPD MI2 MI4}

# channel tracks, bottom (next to the NMOS row) to top
set tracks {INN tail INP IB enb o2 o3 OUT EN a o1}
# nets whose track runs out to the left / right edge as a pin
set left_pins  {INP INN EN IB}
set right_pins {OUT}

row_cell comparator -devices $devices -prow $prow -nrow $nrow -tracks $tracks \
    -ports $ports -left $left_pins -right $right_pins
