# expect.tcl: the terms of the loop's verdict that must fail on each weights
# file of tests/cases/model (every other term must pass). Read by
# tests/test_model_loop.tcl and by the loop gate of tests/test_faults.tcl.
# The pairs gate_*_pass / gate_*_fail are one tick apart (make_cases.tcl).
set CASE_EXPECT {
    cmp_ideal                      {}
    cmp_overhead                   {}
    cmp_growing                    {}
    cmp_gain                       {}
    cmp_half_lsb                   {}
    cmp_table55                    {dnl_low inl_high inl_low missing_codes}
    cmp_table55_charging_only      {dnl_low inl_high inl_low missing_codes}
    gate_dnl_high_pass             {}
    gate_dnl_high_fail             {dnl_high}
    gate_dnl_low_pass              {}
    gate_dnl_low_fail              {dnl_low}
    gate_missing_pass              {dnl_low}
    gate_missing_fail              {dnl_low missing_codes}
    gate_inl_pass                  {}
    gate_inl_fail                  {inl_high inl_low}
    gate_done_pass                 {}
    gate_done_fail                 {done_edge}
}
