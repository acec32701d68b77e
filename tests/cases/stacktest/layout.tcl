# tests/cases/stacktest/layout.tcl: a TEST INPUT written by the project for
# the layout engine's series stacks (-series) and sections (-sections); not
# a product cell, so kept out of cells/ (the sign-off loops over every folder
# there). tests/test_gates.tcl places it, with stacktest.spice, as
# cells/stacktest in a copy of the repository only (the paths below are
# those of that place).
#
# Full-custom layout of the cell `stacktest` (sky130A, Magic Tcl): the test
# cell of the row engine's series stacks (-series) and sections (-sections),
# see the head of flow/magic/rows.tcl. Sourced by flow/gds.tcl inside Magic
# with the (empty) cell `stacktest` loaded for editing; this file holds the
# tables only.
#
# Three two-row sections, bottom to top; the stacks NA, PA, NB, PB, NC, PC
# (10 to 55 pieces of W/L per piece as in the table) each on one diffusion.
# IN, VB and OUT leave on met2 at the left edge; VDD and VSS are the full
# width rails at the top and bottom. C1 sits over section 0, C2 over
# section 2.
#
# This file carries its OWN device table; LVS against
# cells/stacktest/stacktest.spice proves the two agree.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. flow magic draw.tcl]
source [file join $here .. .. flow magic rows.tcl]

# ------------------------------------------------------------ device table
# name  type  W(µm) L(µm) nf   D     G     S     B       (stacks: one piece)
set devices {
    NA    nfet  1.2   10    1   VB    VB    VSS   VSS
    MN0   nfet  0.42  0.15  1   OUT   IN    VSS   VSS
    PA    pfet  0.42  8     1   VB    VBP   VDD   VDD
    MPD   pfet  4     2     2   VBP   VBP   VDD   VDD
    NB    nfet  8     2     1   VBP   VB    VSS   VSS
    MN1   nfet  1     1     1   n1    IN    VSS   VSS
    PB    pfet  2     12    1   OUT   VBP   VDD   VDD
    MP1   pfet  1     0.5   1   n1    n1    VDD   VDD
    NC    nfet  0.42  20    1   n2    VB    VSS   VSS
    MN2   nfet  3     1     3   OUT   n1    VSS   VSS
    PC    pfet  1     5     1   n2    n2    VDD   VDD
    MP2   pfet  2     1     1   OUT   n2    VDD   VDD
}
# series stacks: name, gates in series
set series {NA 53 PA 20 NB 10 PB 30 NC 25 PC 55}

# ports, with their `port make` index (the order of the .subckt line)
set ports {IN 1 VB 2 OUT 3 VDD 4 VSS 5}

# sections, bottom to top: rows left to right, channel tracks bottom to top,
# caps (name W L plus minus) over the section
set sections {
    {prow {PA MPD}  nrow {NA MN0}  tracks {IN OUT VB VBP}
     caps {C1 30 30 VB VSS}}
    {prow {PB MP1}  nrow {NB MN1}  tracks {IN VB VBP OUT n1}}
    {prow {PC MP2}  nrow {NC MN2}  tracks {VB n1 OUT n2}
     caps {C2 30 30 n2 VDD}}
}

row_cell stacktest -devices $devices -series $series -sections $sections \
    -ports $ports -left {IN VB OUT}
