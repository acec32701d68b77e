# reference.tcl: the limits of the threshold and bias reference (VREF, the
# charge currents of IS and IR, the comparators' bias), from the budget. The
# cell is not built yet (spec/items.tcl): no bench judges these until it is.
cell_limit reference t0_spread_high t0 le 0.10 1 "Done edge" \
    "T0 (threshold times unit capacitance over charge current) at most 10 % above nominal at every corner and over 1.62 to 1.98 V: the done edge moves out by half the excess of the full scale (budget: 10.43 % for the 0.05 T share)." \
    -derived t0_spread_high
cell_limit reference t0_spread_low t0 le 0.10 1 "Full-scale range shift over 1.62–1.98 V" \
    "T0 at most 10 % below nominal: no binding row limits it (DNL and INL are terminal-based); within the full-scale stretch row." \
    -derived t0_spread_low
cell_limit reference settle_error enable le 7.8e-4 1 "DNL" \
    "T0 within 0.078 % of its settled value from the end of the enable set-up time on (the reference's settling share of DNL, 0.05 LSB)." \
    -derived settle_error
cell_limit reference active_current supply le 2.5e-6 A "Energy per full-scale conversion at tt" \
    "The reference's share of the energy row (6.08 pJ over 1.35 µs at 1.8 V)." \
    -derived ref_active -corners {tt_*}
cell_limit reference idle_current supply le 150e-9 A "Idle supply current" \
    "The reference's share of the idle row, EN low, at every corner." \
    -derived ref_idle
