# control.tcl: the limits of the asynchronous control and the switches
# SW7..SW0, from the budget. The cell is not built yet.
cell_limit control step_delay_residual step le 4.4e-11 s "DNL" \
    "Each k's control and switch delay within ± this of its value at tt 27 °C (the control's residual share, 0.08 LSB of DNL)." \
    -derived ctl_residual
cell_limit control step_delay step le [expr {0.25 * $T0}] s "DNL" \
    "The control's and switch's per-step delay at k = 0: the rest of the 0.75 T0 of k = 0 overhead after the comparator's 0.5 T0." \
    -derived ctl_step_delay
cell_limit control done_delay step le 20e-9 s "Done edge" \
    "From the last completion to the done output (0.02 T of the done edge)." \
    -derived done_path
cell_limit control edge_delay_common step le 10e-9 s "Done edge" \
    "The common part of the delays from each TIn edge to the first capacitor of its bus (0.01 T of the done edge)." \
    -derived edge_common
cell_limit control edge_delay_difference step le [expr {0.125 * $T0}] s "Monte Carlo samples with no missing code" \
    "|dR - dS|, an offset of the transfer; the budget's Monte Carlo run takes it at this value in the direction that loses code 0." \
    -derived edge_diff
cell_limit control energy supply le 3e-12 J "Energy per full-scale conversion at tt" \
    "The control's share of the energy row." \
    -derived ctl_energy -corners {tt_*}
cell_limit control idle_current supply le 150e-9 A "Idle supply current" \
    "The control's share of the idle row (leakage of its cells), at every corner." \
    -derived ctl_idle
