# capbank.tcl: the limits of the capacitor bank C7..C0, from the budget. The
# cell is not built yet.
cell_limit capbank weight_error weights le 0.0112 LSB "DNL" \
    "Each weight's interval within ± this of 2^k T0 after compensation (parasitics left, rounding): the parasitics share of DNL (0.08 LSB) and INL (0.15 LSB) over the step patterns." \
    -derived weight_error
cell_limit capbank unit_sigma mc le 0.0043 1 "DNL" \
    "One unit capacitor's relative sigma: the capacitor-mismatch share of DNL (0.05 LSB at one sigma)." \
    -derived unit_sigma
cell_limit capbank unit_cap units le 8.68e-15 F "Energy per full-scale conversion at tt" \
    "The unit capacitor: T0 = C_unit VREF / I, with each source's current at its energy limit (2 µA)." \
    -derived unit_cap_max
