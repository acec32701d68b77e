# spec.tcl: the project's one specification file. Every check, the unmet list
# and the datasheet read it; nothing else holds a limit.
#
# The rows, limits and statuses come from spec/request-table.md, which
# `make spec-copy` copies unchanged from the specification table of the team's
# readout request; tests/test_spec.tcl fails if the copy differs from the
# request or if any reading below disagrees with the numbers of its row.
# A limit is never changed here: a row that cannot be met stays unmet.

set _here [file dirname [file normalize [info script]]]
if {![llength [info procs read_file]]} { source [file join $_here .. flow lib.tcl] }

# ---- the rows, as copied --------------------------------------------------
set _lines [lrange [split [string trim [read_file [file join $_here request-table.md]]] \n] 1 end]
set SPEC_ROWS [spec_table_rows $_lines]   ;# list of {row limit status}

# ---- how each row's limit is read ------------------------------------------
# kind: le (value <= limit), ge (value >= limit), abs_le (|value| <= limit),
#       done_edge (t_done <= (T + TIn)/2 + margin*T), pattern (a pass/fail test)
# number: the number written in the limit text that the limit is made of;
# scale: the factor from the written unit to SI; limit = number * scale.
# numbers: every number in "row text + limit text", in order (checked by test).
set SPEC_READING {
    "DNL" {kind abs_le number 0.9 scale 1 unit LSB
        numbers {0.9}}
    "INL" {kind abs_le number 1.5 scale 1 unit LSB
        numbers {1.5}}
    "Energy per full-scale conversion at tt" {kind le number 50 scale 1e-12 unit J
        numbers {50} corners {tt}}
    "Idle supply current" {kind le number 1 scale 1e-6 unit A
        numbers {1}}
    "Done edge" {kind done_edge number 0.1 scale 1 unit T
        numbers {2 0.1}}
    "Monte Carlo samples with no missing code" {kind ge number 36 scale 1 unit samples of 40
        numbers {36 40}}
    "Full-scale range shift over 1.62–1.98 V" {kind abs_le number 10 scale 0.01 unit fraction
        numbers {1.62 1.98 10} vdd_range {1.62 1.98}}
    "Core area" {kind le number 0.08 scale 1e-6 unit m2
        numbers {0.08}}
    "SRAM retention at 1.2 V" {kind pattern number {} scale {} unit {} vdd 1.2
        numbers {1.2}}
}

# ---- what the whole converter is --------------------------------------------
set SPEC_GLOBAL {
    bits 8
    full_scale 1e-6
    vdd 1.8
    vdd_fs_row {1.62 1.98}
    processes {tt ss ff}
    temps {-40 27 85}
    sram_words 16
    sram_bits 8
}
dict with SPEC_GLOBAL {}
# T0: one LSB of the 1 µs full scale at 8 bits
set T0 [expr {$full_scale / (2 ** $bits)}]

# corners: process_temperature; the nine of `make corners` and the CI set
# (typical and the four process-temperature extremes)
set CORNERS_ALL {}
foreach p $processes { foreach t $temps { lappend CORNERS_ALL ${p}_$t } }
set CORNERS_CI {tt_27 ss_-40 ss_85 ff_-40 ff_85}

# ---- design values (chosen here, not limits) -------------------------------
# vref: the threshold of KS and KR; 0.9 V keeps the nfet input pair of the
# comparator in saturation at ss -40 °C and leaves the bus current sources
# 0.7 V of headroom at 1.62 V.
set DESIGN {
    vref 0.9
}

# ---- cell-level limits derived from the rows -------------------------------
# Each: cell figure bench kind limit unit row why. kind lt = strictly below.
# None is looser than the row it serves. Figures with kind "report" are printed
# and not judged (a missing value still fails: a check that can't run fails).
set CELL_FIGURES [list \
    comparator ramp_delay_k0 ramp lt $T0 s "Done edge" \
        "An interval Tk ends when its comparator answers. At the steepest ramp (k = 0, the threshold reached in T0) a comparator slower than T0 stretches the shortest interval by more than one LSB, which the 0.1T margin of the done edge and the ±0.9 LSB of the DNL row cannot absorb once the converter adds its own delays; T0 = 1 µs / 2^8." \
    comparator idle_current_inp_low supply le 1e-6 A "Idle supply current" \
        "With EN low the converter must draw at most 1 µA in all; this cell is part of it, so alone it must draw no more (bus at 0 V, the idle state)." \
    comparator idle_current_inp_high supply le 1e-6 A "Idle supply current" \
        "The same with the bus input left at VDD, the other state an idle bus can be in." \
]
foreach k {1 2 3 4 5 6 7} {
    lappend CELL_FIGURES comparator ramp_delay_k$k ramp report {} s "Done edge" \
        "Delay at ramp k (threshold over 2^k T0): reported, it sets the binary ratio of the intervals (dissertation, section 5.1.3, condition b)."
}
lappend CELL_FIGURES comparator active_current_below supply report {} A "Energy per full-scale conversion at tt" \
    "Supply current with EN high and the bus below the threshold: the largest share of the energy row."
lappend CELL_FIGURES comparator active_current_above supply report {} A "Energy per full-scale conversion at tt" \
    "Supply current with EN high and the bus above the threshold."

set T64 [expr {64 * $T0}]
lappend CELL_FIGURES comparator enable_settle enable lt $T64 s "Done edge" \
    "The first interval a comparator ends can come 64 T0 after EN rises (bus S charging C6 right after a short TIn); a bias still settling then would change the delay of that interval. Settling (supply current within 90 % of its final value) must be done by then: 64 T0 = 250 ns."
lappend CELL_FIGURES comparator ramp_delay_k0_after_enable enable lt $T0 s "Done edge" \
    "The k = 0 delay, with the threshold crossed 64 T0 after EN rises: the same reason and limit as ramp_delay_k0, for a comparator just enabled."

# the views a cell is simulated in; the judged one is the extracted layout
set VIEWS {sch pex}
set JUDGED_VIEW pex

proc cell_figures {cell} {
    set out {}
    foreach {c fig bench kind limit unit row why} $::CELL_FIGURES {
        if {$c eq $cell} { lappend out [dict create figure $fig bench $bench kind $kind limit $limit unit $unit row $row why $why] }
    }
    return $out
}
proc corner_set {name} {
    switch -- $name {
        ci  { return $::CORNERS_CI }
        all { return $::CORNERS_ALL }
        default { return [split $name ,] }
    }
}
foreach od {5 10 20 50 100} {
    lappend CELL_FIGURES comparator od_delay_${od}mV overdrive report {} s "DNL" \
        "Delay after a step to ${od} mV above the threshold: reported (the request's bench of delay against overdrive)."
}
