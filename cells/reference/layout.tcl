# Full-custom layout of the cell `reference` (sky130A, Magic Tcl): the
# threshold and bias reference. Sourced by flow/gds.tcl inside Magic with the
# (empty) cell `reference` loaded for editing. This file holds the cell's
# tables only; the two-row engine `row_cell` of flow/magic/rows.tcl draws
# them (floorplan, rules and procs at the head of that file).
#
# EN leaves on met2 at the left edge; the outputs VREF, PB, PBC, IBK1 and
# IBK2 at the right edge, where the comparators and the bus sources sit.
#
# This file carries its OWN device table; LVS against
# cells/reference/reference.spice proves the two agree.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. flow magic draw.tcl]
source [file join $here .. .. flow magic rows.tcl]

# ------------------------------------------------------------ device table
# name  type  W(µm) L(µm) nf   D     G     S     B
set devices {
    IP    pfet  0.42  0.15  1   enb   EN    VDD   VDD
    IN    nfet  0.42  0.15  1   enb   EN    VSS   VSS
    M1    nfet  4     8     1   n1    n1    VSS   VSS
    M2    nfet  32    8     4   d2c   n1    s     VSS
    M2C   nfet  16    2     2   PB    VREF  d2c   VSS
    R0    nfet  1.375 14.1  1   s     VREF  r01   VSS
    R1    nfet  1.375 14.1  1   r01   VREF  VSS   VSS
    D0    nfet  1.2   11    1   VREF  VREF  dd0   VSS
    D0B   nfet  1.2   11    1   dd0   VREF  dd1   VSS
    D1    nfet  1.2   11    1   dd1   VREF  dd2   VSS
    D1B   nfet  1.2   11    1   dd2   VREF  VSS   VSS
    P2    pfet  2     8     1   x2    PB    VDD   VDD
    C2    pfet  2     2     1   PB    PBC   x2    VDD
    P1    pfet  2     8     1   x1    PB    VDD   VDD
    C1    pfet  2     2     1   n1    PBC   x1    VDD
    P3    pfet  2     8     1   x3    PB    VDD   VDD
    C3    pfet  2     2     1   VREF  PBC   x3    VDD
    PB    pfet  0.42  16    1   PBC   PBC   VDD   VDD
    NB    nfet  4     8     1   PBC   n1    VSS   VSS
    L1    pfet  6     8     3   y1    PB    VDD   VDD
    K1    pfet  6     2     3   IBK1  PBC   y1    VDD
    L2    pfet  6     8     3   y2    PB    VDD   VDD
    K2    pfet  6     2     3   IBK2  PBC   y2    VDD
    S1    nfet  0.42  8     1   PB    st    VSS   VSS
    S1B   nfet  0.42  8     1   PBC   st    VSS   VSS
    S3    nfet  1     2     1   st    VREF  VSS   VSS
    S2a   pfet  0.42  10    1   st    enb   su1   VDD
    S2b   pfet  0.42  10    1   su1   enb   su2   VDD
    S2c   pfet  0.42  10    1   su2   enb   VDD   VDD
    S4    nfet  0.42  0.5   1   st    enb   VSS   VSS
    E1    pfet  0.42  0.15  1   PB    EN    VDD   VDD
    E2    pfet  0.42  0.15  1   PBC   EN    VDD   VDD
    E3    nfet  0.42  0.15  1   n1    enb   VSS   VSS
    E4    nfet  0.42  0.15  1   VREF  enb   VSS   VSS
}

# ports, with their `port make` index (the order of the .subckt line)
set ports {EN 1 VREF 2 PB 3 PBC 4 IBK1 5 IBK2 6 VDD 7 VSS 8}

# rows, left to right
set prow {IP E1 E2 S2a S2b S2c PB C2 P2 P1 C1 P3 C3 L1 K1 L2 K2}
set nrow {IN E3 E4 S4 S3 S1 S1B M1 NB M2 M2C R0 R1 D0 D0B D1 D1B}

# channel tracks, bottom (next to the NMOS row) to top
set tracks {EN enb st su1 su2 n1 d2c s r01 dd0 dd1 dd2 VREF PB PBC x1 x2 x3 y1 y2 IBK1 IBK2}

row_cell reference -devices $devices -prow $prow -nrow $nrow -tracks $tracks \
    -ports $ports -left {EN} -right {VREF PB PBC IBK1 IBK2}
