# The one fixed list of planted faults, run on every CI run in this order.
# Each: patch (under tests/faults), cell, the gate that must catch it, what the
# gate must show, and the expectation:
#   must   the named gate must fail (a FAIL of the test if it does not)
#   miss   the named gate is expected to catch it but is known not to: kept as
#          a listed miss (MISS line), never removed, never hidden
#   record run every cell-level gate and record which ones fail
# gates: sim_sch (benches on the patched schematic, judged on the schematic),
#        sim_pex (the patched layout drawn, extracted, its benches judged on
#        the extraction; for faults patched in both schematic and drawing
#        script, so that LVS agrees and only the figures can catch them),
#        lvs, drc, model (a test file of the behavioural model, run in the
#        patched copy: the tests named in "shows" must fail). "shows" names the report line or figure that must fail;
# benches: the benches a sim_sch gate runs (those whose figures the fault is
#        about), "-" for the layout gates, the test file for the model gate.
# corners: the corners a figure gate simulates at, fixed here for each fault
#        (a comma list; "-" for the gates that do not simulate): where its
#        figures show it, and tt_27 wherever a figure needs it (the delay
#        residual is taken from tt 27 °C; the energy share is judged at tt).
#        The unpatched figures it is compared with are the sign-off's own
#        runs of the same benches at the same corners (test_design.tcl, in
#        the same CI run), not simulated again.
# comparator_bias_diode_half was caught (must) while the comparator made its
# own bias; with the bias now the reference's, the cell's supply current no
# longer holds the bias branch and its doubled tail stays under the 5 µA
# share (the fault table of each test run prints both figures): a listed
# miss, kept.
# comparator_mirror_cap_20f and comparator_sink2_half were found open by a
# random fault draw. The mirror-node capacitance makes OUT
# rise while the bus waits 50 mV below VREF: the figures of OUT before the
# crossing catch it (and the overdrive delays, now judged positive, read
# negative). The half-width second-stage sink doubles the recovery delays and
# OUT's fall time, whose limits the design already misses (listed unmet): a
# listed figure's own verdict cannot tell the fault apart; the ratchet, which
# holds it to its best recorded value (spec/best/comparator.tcl), does: the
# recovery delays read far worse than their best at tt 27 °C (the fault
# table of each test run prints the figures).
set FAULTS {
    reference_en_gate_on         reference  sim_sch {idle_current}                              must   dc     tt_27
    reference_vref_device_double reference  sim_pex {t0_high_1v62 t0_high_1v80 t0_high_1v98 t0_low_1v62 t0_low_1v80 t0_low_1v98} must dc tt_27
    comparator_bias_diode_half   comparator sim_pex {active_current_below}                      miss   supply tt_27
    comparator_output_nfet_half  comparator sim_pex {recovery_delay_k1 recovery_delay_k7}          miss   recovery tt_27
    comparator_pair_half_width   comparator record  {}                                           record ramp,overdrive,supply tt_27
    comparator_mirror_cap_20f    comparator sim_sch {out_before_crossing_5mV out_before_crossing_10mV out_before_crossing_20mV out_before_crossing_50mV out_before_crossing_100mV out_while_below_after_enable od_delay_50mV} must overdrive,enable ff_85
    comparator_sink2_half        comparator sim_pex {recovery_delay_k1 recovery_delay_k7 out_fall_time} must   recovery tt_27
    comparator_w_past_tolerance  comparator lvs     {netgen_result property_errors}              must   -      -
    comparator_ports_swapped     comparator lvs     {port_order differs}                         must   -      -
    comparator_layout_short      comparator lvs     {netgen_result}                              must   -      -
    comparator_layout_open       comparator lvs     {netgen_result}                              must   -      -
    comparator_gds_shape_removed comparator lvs     {netgen_result}                              must   -      -
    comparator_spacing_cut       comparator drc     {drc_errors}                                 must   -      -
    comparator_no_guard_ring     comparator drc     {guard_ring_errors}                          must   -      -
    model_tie_to_s               model      model   {model_fact_2a}                              must   test_model.tcl -
    model_ideal_c3_long          model      model   {model_fact_2a model_fact_2b}                must   test_model.tcl -
    model_overhead_dropped       model      model   {indep_agrees_on_cmp_overhead}               must   test_model_loop.tcl -
    model_extremes_swapped       model      model   {loop_extremes_both_orders}                  must   test_model_loop.tcl -
    model_done_edge_least        model      model   {loop_done_edge_greatest_early loop_done_edge_greatest_late} must test_model_loop.tcl -
}
