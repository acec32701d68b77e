# sky130A layout rules used by the full-custom cells, in µm.
# Names follow the SkyWater sky130 periphery rule table (diff/tap.N -> difftap_N,
# licon.N -> licon_N, ...).  Values are the kit's minima; the drawing procs
# add nothing but what they derive from these names.  Sourced by
# flow/magic/draw.tcl inside Magic; the via2 / metal3 / via3 / metal4 / capm
# rules serve the MIM capacitors of flow/magic/rows.tcl.
namespace eval rule {
    # manufacturing grid
    variable grid        0.005

    # diff/tap
    variable difftap_1   0.15   ;# min width of diff or tap
    variable difftap_2   0.42   ;# min transistor width (W)
    variable difftap_3   0.27   ;# diff-to-diff / tap spacing
    variable difftap_8   0.18   ;# n-well enclosure of p-diffusion
    variable difftap_9   0.34   ;# n-diffusion spacing to n-well
    variable difftap_10  0.18   ;# n-well enclosure of n+ tap
    variable difftap_11  0.13   ;# p+ tap spacing to n-well

    # nwell
    variable nwell_1     0.84   ;# min width
    variable nwell_2a    1.27   ;# spacing

    # poly
    variable poly_1a     0.15   ;# min width (min L)
    variable poly_2      0.21   ;# poly spacing
    variable poly_4      0.075  ;# poly (not gate) spacing to diffusion
    variable poly_5      0.055  ;# poly spacing to tap
    variable poly_7      0.25   ;# diffusion extension beyond gate
    variable poly_8      0.13   ;# poly end cap beyond diffusion

    # licon (diff, tap and poly contacts)
    variable licon_1     0.17   ;# cut size
    variable licon_2     0.17   ;# cut spacing
    variable licon_5a    0.04   ;# diff enclosure of licon
    variable licon_5c    0.06   ;# diff enclosure of licon, one direction
    variable licon_7     0.12   ;# tap enclosure of licon, one direction
    variable licon_8     0.05   ;# poly enclosure of poly licon
    variable licon_8a    0.08   ;# poly enclosure of poly licon, one direction
    variable licon_9     0.235  ;# poly licon spacing to p-diffusion (licon.9 + psdm.5a)
    variable licon_11    0.055  ;# diff licon spacing to gate
    variable licon_14    0.19   ;# poly licon spacing to diffusion

    # local interconnect
    variable li_1        0.17   ;# width
    variable li_3        0.17   ;# spacing
    variable li_5        0.08   ;# li enclosure of licon, one direction
    variable li_6        0.0561 ;# min area (µm²)

    # mcon (li-met1 contact)
    variable mcon_1      0.17   ;# cut size
    variable mcon_2      0.19   ;# cut spacing

    # metal1
    variable met1_1      0.14   ;# width
    variable met1_2      0.14   ;# spacing
    variable met1_4      0.03   ;# met1 enclosure of mcon
    variable met1_5      0.06   ;# met1 enclosure of mcon, one direction
    variable met1_6      0.083  ;# min area (µm²)

    # via (met1-met2)
    variable via_1a      0.15   ;# cut size
    variable via_2       0.17   ;# cut spacing
    variable via_4a      0.055  ;# met1 enclosure of via
    variable via_5a      0.085  ;# met1 enclosure of via, one direction

    # metal2
    variable met2_1      0.14   ;# width
    variable met2_2      0.14   ;# spacing
    variable met2_4      0.055  ;# met2 enclosure of via
    variable met2_5      0.085  ;# met2 enclosure of via, one direction
    variable met2_6      0.0676 ;# min area (µm²)

    # via2 (met2-met3)
    variable via2_1a     0.2    ;# cut size
    variable via2_4      0.04   ;# met2 enclosure of via2
    variable via2_5      0.085  ;# met2 enclosure of via2, one of two adjacent sides

    # metal3
    variable met3_1      0.3    ;# width
    variable met3_4      0.065  ;# met3 enclosure of via2
    variable met3_6      0.24   ;# min area (µm²)

    # via3 (met3-met4; also the MIM top plate contact)
    variable via3_1      0.2    ;# cut size
    variable via3_4      0.06   ;# met3 enclosure of via3
    variable via3_5      0.09   ;# met3 enclosure of via3, one of two adjacent sides

    # metal4
    variable met4_1      0.3    ;# width
    variable met4_3      0.065  ;# met4 enclosure of via3

    # MIM capacitor cap_mim_m3_1 (capm: the top plate; metal3 the bottom)
    variable capm_1      1.0    ;# min width of capm
    variable capm_2b     1.2    ;# bottom plate to bottom plate (or unrelated met3)
    variable capm_3      0.14   ;# met3 enclosure of capm
    variable capm_4      0.14   ;# capm enclosure of via3
    variable capm_6      20     ;# max aspect ratio (length / width)
    variable capm_8      0.14   ;# via2 spacing to capm

    # latch-up: a contacted tap within this distance of every diffusion
    variable lu_2        15.0
}

# r NAME -> the value of rule NAME (error on an unknown name)
proc r {name} {
    if {![info exists ::rule::$name]} {
        error "rules.tcl: no rule named '$name'"
    }
    return [set ::rule::$name]
}

# snap a length UP to the manufacturing grid
proc snapup {x} {
    set g [r grid]
    return [expr {ceil($x / $g - 1e-6) * $g}]
}
# snap a coordinate to the nearest grid point
proc snap {x} {
    set g [r grid]
    return [expr {round($x / $g) * $g}]
}
