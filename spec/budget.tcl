# budget.tcl: the split of each binding row of the specification between the
# blocks of the converter, and the design choices the split rests on. These
# are allocations (choices), not limits of the specification and not
# figures: model/budget.tcl reads them with spec/spec.tcl, turns each share
# into cell-level limits through the behavioural model and writes
# doc/budget.md (`make budget`). The cell limits themselves live in
# spec/cells/*.tcl; tests/test_budget.tcl holds them against what the budget
# derives and against the rows, so that a limit eased by hand fails.
#
# BUDGET_SPLIT: for each row, its unit, how its terms add, and the terms:
#   {key block share why}
# share is a decimal number in the row's unit; the shares of a row with
# "add linear" add up (worst case: systematic terms at their worst corner,
# random terms at one sigma) and must not exceed the row's limit; "margin"
# is what is left on purpose. The unit of each row is the row's own:
# DNL and INL in LSB, the done edge in T (the specification's full scale),
# energy in pJ, idle current in nA.

set BUDGET_SPLIT {
    "DNL" {unit LSB add linear terms {
        {cmp_residual comparator 0.24 "KS and KR: the movement of each per-step delay (ramp k = 0..7) from the value the weights are compensated for (tt 27 °C, 1.8 V), over the nine corners and 1.62 to 1.98 V"}
        {ctl_residual control 0.08 "control and switches SW7..SW0: the same movement of their per-step delay"}
        {sr_systematic isource 0.05 "S/R interval ratio away from 1 by design or layout (sources' output resistance, unequal wiring), at the worst corner"}
        {sr_random comparator+isource 0.20 "S/R interval ratio at one sigma of mismatch: comparator offsets of KS and KR, mismatch of IS and IR (the threshold VREF is one node for both)"}
        {cap_random capbank 0.05 "capacitor mismatch at one sigma (both buses share the bank)"}
        {parasitic capbank 0.08 "weights left away from binary after the compensation of section 5.2 (parasitics, rounding)"}
        {settling reference 0.05 "the reference still settling after EN when the conversion starts"}
        {noise comparator 0.05 "comparator and source noise, turned into timing jitter"}
        {margin - 0.10 "kept"}
    }}
    "INL" {unit LSB add linear terms {
        {cmp_residual comparator 0.35 "as for DNL"}
        {ctl_residual control 0.12 "as for DNL"}
        {sr_systematic isource 0.08 "as for DNL"}
        {sr_random comparator+isource 0.25 "as for DNL"}
        {cap_random capbank 0.10 "as for DNL"}
        {parasitic capbank 0.15 "as for DNL"}
        {settling reference 0.08 "as for DNL"}
        {noise comparator 0.05 "as for DNL"}
        {margin - 0.32 "kept"}
    }}
    "Done edge" {unit T add linear terms {
        {t0_spread reference 0.05 "the converter's own full scale 256 T0 running long at a corner or supply: the done edge moves out by half the excess"}
        {step_residual comparator+control 0.005 "per-step delays left over after compensation at the slow corners (both residual shares at their limits)"}
        {done_path control 0.02 "from the last completion to the done output"}
        {edge_common control 0.01 "the delay from each TIn edge to the first capacitor of its bus, common part"}
        {margin - 0.015 "kept"}
    }}
    "Energy per full-scale conversion at tt" {unit pJ add linear terms {
        {comparators comparator 24.3 "KS and KR, active from EN to done"}
        {sources isource 9.72 "IS and IR, running from EN to done (steered into a dummy load while not charging), which includes the charge of the bank"}
        {reference reference 6.08 "threshold, bias and its mirrors, from EN to done"}
        {control control 3.0 "switching of the control cells and of the switch gates"}
        {sram_write sram 2.0 "one self-timed word write"}
        {margin - 4.9 "kept"}
    }}
    "Idle supply current" {unit nA add linear terms {
        {comparators comparator 300 "two comparators, 150 nA each"}
        {sources isource 100 "two sources, 50 nA each"}
        {reference reference 150 "the reference, gated off"}
        {control control 150 "leakage of the control cells"}
        {sram sram 200 "128 bitcells and their periphery"}
        {margin - 100 "kept"}
    }}
}

# The design choices the split assumes (each used by model/budget.tcl):
#   en_lead_t0     EN rises this many T0 before the leading edge of TIn: the
#                  comparators and the reference settle meanwhile, and the
#                  energy row pays for it (64 T0 = 250 ns)
#   compensate_at  the corner whose per-step delays the weights are
#                  compensated for (section 5.2 of the dissertation)
#   k0_overhead_t0 the per-step overhead at k = 0 (comparator delay, control
#                  and switch) at most this many T0, so that the compensated
#                  C0 still charges for the rest of T0
#   k0_cmp_t0      the comparator's part of it; the rest is the control's
#   edge_diff_t0   |dR - dS|: the difference of the two edge delays, an
#                  offset of the transfer, at most this many T0
#   sigma_src      the S/R current mismatch allocated to IS/IR (one sigma,
#                  fraction of the ratio); the comparators take the rest of
#                  the random S/R share
#   cmp_count, src_count  two of each (KS, KR; IS, IR)
#   sram_cells     16 words of 8 bits
#   mc_samples mc_seed mc_big  the sampled run of the Monte Carlo row: 40
#                  samples of seed 1 as the row counts them, and a larger
#                  run of the same seed for the yield per sample
set BUDGET_DESIGN {
    en_lead_t0 64
    compensate_at tt_27
    k0_overhead_t0 0.75
    k0_cmp_t0 0.5
    edge_diff_t0 0.125
    sigma_src 0.0015
    cmp_count 2
    src_count 2
    sram_cells 128
    mc_samples 40
    mc_seed 1
    mc_big 400
}
