# comparator.tcl: the limits of the comparator cell (KS and KR), read by
# spec/spec.tcl. Each names the row it serves and why; a limit marked
# -derived comes from that key of doc/budget.md (make budget) and may not be
# looser than it (tests/test_budget.tcl). T0 = 1 µs / 2^8.
#
# -positive (spec/spec.tcl) marks every time figure of this cell: each is
# timed from its cause (the input crossing VREF, EN rising, OUT leaving 90 %),
# and at the nominal corners these benches run at a value of zero or less is
# always a fault, never a fast cell: OUT moved before its cause. Why for each
# is given with it below.

# ---- delay: the per-step overhead that the weights are compensated for
# Positive: a ramp delay of zero or less means OUT rose before the bus
# reached VREF, a false crossing or a systematic offset larger than the ramp's
# slope times the cell's propagation delay (at k = 7, 1.6 mV/ns times a few
# ns: more than the whole random offset budget, 1.75 mV at one sigma); at the
# nominal corners either is a fault.
cell_limit comparator ramp_delay_k0 ramp lt [expr {0.5 * $T0}] s "DNL" \
    "The comparator's part of the k = 0 per-step overhead (budget: 0.75 T0 in all, 0.5 T0 of it the comparator's), at every corner: the compensated C0 interval must keep T0 less that overhead to charge in, and the comparator must have recovered within it." \
    -derived cmp_k0_delay -status unmet -positive
foreach k {1 2 3 4 5 6 7} {
    cell_limit comparator ramp_delay_k$k ramp report {} s "DNL" \
        "Delay at ramp k (threshold over 2^k T0): the per-step overhead the weights are compensated for (dissertation, section 5.1.3, condition b); its movement over corners is judged as ramp_delay_residual." \
        -positive
}
cell_limit comparator ramp_delay_residual ramp le 1.33e-10 s "DNL" \
    "Each k's delay within ± this of its value at tt 27 °C, where the weights are compensated, with T0 held at its nominal value: the budget's comparator share of DNL (0.24 LSB) and INL (0.35 LSB) over the step patterns of the behavioural loop. Greatest over k = 0..7 of |delay_k(corner) - delay_k(tt 27 °C)|." \
    -derived cmp_residual -status unmet -derive {residual ramp_delay_k 0 7 tt_27} \
    -ratchet_tol 0.16
# (the ratchet's tolerance for the residual: a difference of delays up to
# 11 ns that is about 2 ns, so the 1.0 % move of the delays under another
# solver (spec/spec.tcl, RATCHET_TOL) moves it by up to 0.11 ns, 5.3 %;
# three times that)
cell_limit comparator ramp_delay_residual_supply supply_ramp le 1.33e-10 s "DNL" \
    "The same residual over 1.62 to 1.98 V (the budget's share covers corners and supply together). Its bench, the ramp bench at 1.62 and 1.98 V, is not built yet (the comparator's redesign issue)." \
    -derived cmp_residual -status unmeasured

# ---- recovery: the falling edge when the bus restarts from its reset level
# Positive: a recovery delay of zero or less means OUT fell before the bus
# fell through VREF, while the bus was still above the threshold (a false
# low); a fall time of zero or less means the 10 % crossing came before the
# 90 % one, which no falling edge does (a glitch was measured).
cell_limit comparator recovery_delay_k1 recovery lt [expr {0.25 * $T0}] s "DNL" \
    "After a k = 1 interval (the steepest one that another interval on the same bus can follow), the bus reset to 0 V: OUT must be low again before the compensated C0 interval (T0 less the 0.75 T0 of k = 0 overhead) can end, or the next completion is missed." \
    -derived recovery -status unmet -positive
cell_limit comparator recovery_delay_k7 recovery lt [expr {0.25 * $T0}] s "DNL" \
    "The same after a k = 7 interval (the slowest ramp, the longest time above the threshold before the reset)." \
    -derived recovery -status unmet -positive
cell_limit comparator out_fall_time recovery lt [expr {0.25 * $T0}] s "DNL" \
    "OUT's falling transition (90 % to 10 % of VDD) in the recovery after k = 1, within the recovery allowance (budget key recovery: 0.25 T0, what the compensated C0 interval leaves of T0 after the k = 0 overhead). OUT is low again for the control once it is below 10 % of VDD, and its 90 % crossing comes after the bus falls through VREF (the edge's cause): the whole 90 %-to-10 % fall lies inside the interval from the bus crossing to OUT low, which must fit in 0.25 T0 or the next completion is missed. A necessary condition, not a sufficient one: the recovery delay (to vdd/2) is judged beside it." \
    -derived recovery -status unmet -positive

# ---- supply current
cell_limit comparator idle_current_inp_low supply le 150e-9 A "Idle supply current" \
    "The comparators' share of the idle row is 300 nA for two (budget): 150 nA each with EN low and the bus at 0 V (the idle state), at every corner. Leakage: read at gmin 2e-15 S, gmin's share judged (spec/spec.tcl, LEAKAGE)." \
    -derived cmp_idle -leakage
cell_limit comparator idle_current_inp_high supply le 150e-9 A "Idle supply current" \
    "The same with the bus input left at VDD, the other state an idle bus can be in." \
    -derived cmp_idle -leakage
cell_limit comparator active_current_below supply le 5e-6 A "Energy per full-scale conversion at tt" \
    "The comparators' share of the energy row is 24.3 pJ for two over the active time (enable set-up time, T and 0.1 T: 1.35 µs) at 1.8 V: 5 µA each. Judged with the bus below the threshold, where a comparator spends all but the per-step overheads of a conversion; at tt (the row's corners), the others printed." \
    -derived cmp_active -corners {tt_*}
cell_limit comparator active_current_above supply report {} A "Energy per full-scale conversion at tt" \
    "Supply current with EN high and the bus above the threshold (from each crossing to the bus's reset only)."

# ---- enable
# Positive: the cell draws leakage alone while EN is low, so its supply
# current can reach 90 % of its settled value only after EN rises; a settling
# time of zero or less means the cell was not off before EN (or the crossing
# read was not the cell's). The k = 0 delay: as ramp_delay_k0.
cell_limit comparator enable_settle enable lt 250e-9 s "DNL" \
    "EN rises the enable set-up time (64 T0 = 250 ns, budget) before the leading edge of TIn: the comparator's bias must have settled (supply current within 10 % of its final value) by then, or the first intervals move." \
    -derived enable_settle -positive
cell_limit comparator ramp_delay_k0_after_enable enable lt [expr {0.5 * $T0}] s "DNL" \
    "The k = 0 delay of a comparator just enabled (the threshold crossed 64 T0 after EN rises): the same limit as ramp_delay_k0." \
    -derived cmp_k0_delay -status unmet -positive
# ---- OUT low until its input crosses (a false crossing is a wrong decision)
# Limit: half the specification's supply (vdd/2 = 0.9 V at 1.8 V), the level
# the benches time OUT's edges at, about where the control's inv_1 inputs
# switch: OUT above it while the bus is still below the threshold is a rising
# edge the control takes for a completion.
set _outlow [expr {$vdd / 2.0}]
cell_limit comparator out_before_crossing_k0_after_enable enable lt $_outlow V "DNL" \
    "The greatest OUT of the enable bench's k = 0 instance from t = 0 to its input crossing VREF, through EN rising and the wait at 0 V: OUT high before the bus crosses is a completion the balancing loop takes for a decision that was not made, a wrong bit (a code error: DNL, missing codes)."
cell_limit comparator out_while_below_after_enable enable lt $_outlow V "DNL" \
    "The greatest OUT, from EN rising to the end of the run (490 ns), of an instance whose input sits 50 mV below VREF throughout: a comparator enabled while its bus waits just below the threshold must not answer (a wrong decision of the balancing loop: DNL, missing codes)."

# ---- mismatch
cell_limit comparator offset_sigma mc le 1.75e-3 V "Monte Carlo samples with no missing code" \
    "Input offset, one sigma over the kit's mismatch models: the comparators' part of the random S/R share of DNL (0.20 LSB at one sigma, with 0.15 % to the sources), which also keeps 36 of 40 Monte Carlo samples free of missing codes in the budget's sampled run. Its bench (a fixed-seed 40-sample run, make mc) is the comparator's redesign issue's." \
    -derived cmp_offset_sigma -status unmeasured

# ---- what the comparators may leave on VREF (the reference's interface:
# cells/reference/README.md): VREF is a node of the reference held by its
# capacitance (0.42 pF extracted at tt 27 °C, the present cell) against the
# charge the comparators' inputs put on it; T0 moves with VREF, and the
# reference's settling share is 0.078 % of T0 (budget key settle_error).
cell_limit comparator vref_charge kickback le 1.35e-16 C "DNL" \
    "The net charge one comparator leaves on its INN (VREF) over a full-scale conversion, every crossing and reset counted: the two comparators together at most 0.078 % x VREF (0.81 V) x C_VREF (0.42 pF, the reference extracted at commit db4a81b, a one-off reading) = 0.27 fC, half each, so that VREF and T0 stay within the reference's settling share. Its bench (kickback) is the comparator's redesign issue's; the limit moves with the reference's C_VREF (the fourth attempt's, at commit 510e102, is in cells/reference/attempts/README.md)." \
    -status unmeasured

# ---- the request's bench of delay against overdrive (printed)
# Positive: the step is the only cause; OUT before it is a false crossing.
foreach od {5 10 20 50 100} {
    cell_limit comparator od_delay_${od}mV overdrive report {} s "DNL" \
        "Delay after a step to ${od} mV above the threshold: reported (the request's bench of delay against overdrive)." \
        -positive
}

# ---- OUT low until its input crosses, in the overdrive bench
foreach od {5 10 20 50 100} {
    cell_limit comparator out_before_crossing_${od}mV overdrive lt $_outlow V "DNL" \
        "The greatest OUT from t = 0 to the input's crossing of VREF, the input resting 50 mV below the threshold (through EN rising) until its step to ${od} mV above: OUT above vdd/2 there is a false crossing, a completion the balancing loop takes for a decision that was not made (a code error: DNL, missing codes)."
}

# ---- validity of the recovery cases: OUT must have risen before the reset
# Positive: as the ramp delays (OUT rising before its bus crossed VREF).
cell_limit comparator rise_before_reset_k1 recovery lt [expr {2 * $T0}] s "DNL" \
    "The k = 1 recovery case holds only if OUT rose before the bench resets the bus (2 T0 after the crossing)." \
    -positive
cell_limit comparator rise_before_reset_k7 recovery lt [expr {4 * $T0}] s "DNL" \
    "The k = 7 recovery case holds only if OUT rose before the bench resets the bus (4 T0 after the crossing)." \
    -positive
unset _outlow
# the supply bench reads operating points: judged over the temperature grid
# (spec/spec.tcl, TEMP_STEP) at each process (the active current at tt over
# -40 to 85 °C, the energy row's range)
bench_sweep comparator supply
