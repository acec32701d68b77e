# isource.tcl: the limits of the bus current sources IS and IR, from the
# budget. The cell is not built yet.
cell_limit isource ratio_sigma mc le 0.0015 1 "DNL" \
    "IS/IR current ratio, one sigma of mismatch: the sources' part of the random S/R share (a design allocation of the budget)." \
    -derived src_sigma
cell_limit isource ratio_systematic ratio le 7.8e-4 1 "DNL" \
    "IS/IR ratio away from 1 at the worst corner (output resistance at the bus's swing, layout): the S/R systematic share, 0.05 LSB of DNL." \
    -derived sr_systematic
cell_limit isource active_current supply le 2e-6 A "Energy per full-scale conversion at tt" \
    "Each source's current while active (sources' share of the energy row, 9.72 pJ for two over 1.35 µs at 1.8 V)." \
    -derived src_active -corners {tt_*}
cell_limit isource idle_current supply le 50e-9 A "Idle supply current" \
    "Each source with EN low, at every corner (sources' share of the idle row, 100 nA for two)." \
    -derived src_idle
