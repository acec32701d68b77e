# reference.tcl: the limits of the threshold and bias reference (VREF, the
# bias of the bus sources IS and IR on PB and PBC, the comparators' bias
# currents IBK1 and IBK2), read by spec/spec.tcl. Each names the row it
# serves and why; a limit marked -derived comes from that key of
# doc/budget.md (make budget) and may not be looser than it
# (tests/test_budget.tcl). T0 = 1 µs / 2^8; Cu, the unit capacitor the budget
# assumes, is DESIGN unit_cap (8.68 fF). Benches: cells/reference/bench.

# ---- T0 = VREF x Cu / the charge current, at 1.62, 1.8 and 1.98 V (bench dc:
# the operating point with EN held high; until CI was fitted into its hour a transient read
# 20 us after EN, before the core had settled, which read T0 0.4 to 1.8 %
# short)
foreach {_s _v} {1v62 1.62 1v80 1.8 1v98 1.98} {
    cell_limit reference t0_high_$_s dc le 0.08 1 "Done edge" \
        "T0 (VREF x Cu over the source stand-in's current) at most 8 % above nominal at $_v V, at every corner: the converter's full scale 256 T0 runs long by as much and the done edge moves out by half the excess. The budget allows 10.43 % for its 0.05 T share; 8 % of it goes to the corners and supply, 2.4 % to mismatch at one sigma (t0_sigma)." \
        -derived t0_spread_high
    cell_limit reference t0_low_$_s dc le 0.10 1 "Full-scale range shift over 1.62–1.98 V" \
        "T0 at most 10 % below nominal at $_v V, at every corner: no binding row limits it (DNL and INL are terminal-based); within the full-scale stretch row's ±10 %." \
        -derived t0_spread_low
    cell_limit reference t0_$_s dc report {} s "Done edge" \
        "T0 at $_v V (printed; judged through t0_high_$_s and t0_low_$_s)."
    cell_limit reference vref_$_s dc report {} V "DNL" \
        "The threshold VREF at $_v V (printed; it enters the rows through T0)."
    cell_limit reference ichg_$_s dc report {} A "DNL" \
        "The charge current of the source stand-in biased from PB and PBC, its output at half the threshold, at $_v V (printed; it enters the rows through T0)."
    cell_limit reference icmp1_$_s dc report {} A "DNL" \
        "The bias current of comparator KS (IBK1 into the comparator's bias diode) at $_v V (printed; judged through the ratio's spread)."
    cell_limit reference icmp2_$_s dc report {} A "DNL" \
        "The same for KR (IBK2) at $_v V."
    cell_limit reference supply_$_s dc report {} A "Energy per full-scale conversion at tt" \
        "The reference's own supply current at $_v V, its two comparator legs included (printed; judged at 1.8 V as active_current)."
}
cell_limit reference t0_mim_1v80 dc report {} s "Done edge" \
    "T0 at 1.8 V with a real cap_mim_m3_1 unit (8.69 fF nominal) in place of the budget's 8.68 fF: printed; at the kit's capacitor corners (not in the specification's corner set) it shows how far the capacitor alone moves T0, not judged."
unset _s _v
# the tracking ratio: the comparators' bias over the charge current
cell_limit reference ratio_spread dc le 0.01 1 "DNL" \
    "The comparators' delays scale as the charge current over their bias current: with their bias mirrored from the same core as the charge current, the delays track T0 (the budget's choice). IBK1 / ichg within ± this of its value at tt 27 °C 1.8 V, at 1.62, 1.8 and 1.98 V: at the longest ramp delays (0.9 T0) it moves them by 0.009 T0 at most, a quarter of the comparator's residual limit read in T0 of its corner (0.034 T0)." \
    -derived cmp_residual_t0 -derive {relspread ratio_ {1v62 1v80 1v98} tt_27 1v80}

# ---- supply current (bench dc: operating points; the idle current with EN
# low read as leakage, spec/spec.tcl LEAKAGE: gmin's share judged)
cell_limit reference active_current dc le 2.5e-6 A "Energy per full-scale conversion at tt" \
    "The reference's share of the energy row (6.08 pJ over the 1.35 µs active time at 1.8 V), its two comparator legs included, EN high." \
    -derived ref_active -corners {tt_*}
cell_limit reference idle_current dc le 150e-9 A "Idle supply current" \
    "The reference's share of the idle row, EN low, at every corner. Leakage: read at gmin 2e-15 S, gmin's share judged (spec/spec.tcl, LEAKAGE)." \
    -derived ref_idle -leakage

# ---- settling after EN (bench enable: T0 from VREF and the charge current
# against the operating point with EN held high, at every time step; the bus
# intervals against a reading long after)
cell_limit reference settle_worst enable le 7.8e-4 1 "DNL" \
    "T0 (VREF x Cu over the charge current) within 0.078 % of its operating point at every point from the leading edge of TIn (the enable set-up time, 250 ns, after EN) to the end of a full-scale conversion, both comparators and both sources switched on by the same EN edge and the sources steering (the reference's settling share of DNL, 0.05 LSB). Not met by the present core, whose slowest time constant is microseconds (cells/reference/README.md): listed." \
    -derived settle_error -status unmet
cell_limit reference settle_t1pc enable report {} s "DNL" \
    "The time from EN after which T0 stays within 1 % of its operating point (printed)."
cell_limit reference settle_t01pc enable report {} s "DNL" \
    "The same within 0.1 % (printed)."
cell_limit reference settle_tshare enable report {} s "DNL" \
    "The same within the settling share, 0.078 % (printed; settle_worst is what is judged: this time must fall under the enable set-up time, 250 ns, for it to pass)."
cell_limit reference bus_error_s enable report {} 1 "DNL" \
    "The greatest deviation of an S interval's T0, read on the bus (its time to reach VREF over 16 units), within the conversion, from the same bus's reading long after (printed: it holds the comparator's delay and its kickback on VREF beside the reference's settling)."
cell_limit reference bus_error_r enable report {} 1 "DNL" \
    "The same for bus R (8 units) (printed)."
cell_limit reference t0_first_s enable report {} 1 "DNL" \
    "The first S interval's T0 over T0 final, less 1 (printed)."
cell_limit reference t0_final enable report {} s "Done edge" \
    "T0 read on bus S long after EN (88 us; printed: the transient reading of what the dc bench gives from currents)."

# ---- mismatch (bench mc: 40 copies, the kit's mismatch sections, seed 1)
cell_limit reference t0_sigma mc le 0.024 1 "Done edge" \
    "T0's relative sigma over 40 samples: a shift of T0 is common to both buses and moves the full scale as the corners do, so one sigma of it (the budget's convention for random terms) and the worst corner (t0_high, 8 %) stay together within the budget's 10.43 %. Not met by the present core, whose loop gain near 0.9 amplifies its devices' offsets (cells/reference/README.md): listed." \
    -derive {relsigma t0_s 1 40} -status unmet
cell_limit reference vref_sigma mc report {} 1 "Done edge" \
    "VREF's relative sigma over the same samples (printed; it enters through T0)." \
    -derive {relsigma vref_s 1 40}
cell_limit reference ichg_sigma mc report {} 1 "Done edge" \
    "The charge current's relative sigma over the same samples (printed; it enters through T0)." \
    -derive {relsigma ichg_s 1 40}
cell_limit reference leg_sigma mc le 0.02 1 "DNL" \
    "The relative sigma of IBK1 / IBK2: KS and KR then differ in delay by this fraction of their delay (up to 0.9 T0), 0.018 T0 at one sigma, a tenth of the random S/R share of DNL (0.20 LSB at one sigma)." \
    -derive {relsigma leg_s 1 40}
# the mismatch run is long (40 copies of the cell): at tt 27 °C alone, where
# its limits are read
bench_corners reference mc {tt_27}
# the dc bench reads operating points: judged over the temperature grid
# (spec/spec.tcl, TEMP_STEP) at each process, its T0 being curvature
# compensated (its extremes lie inside the range)
bench_sweep reference dc
