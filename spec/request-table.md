<!-- Copied by `make spec-copy` (flow/spec_copy.tcl) from the specification table of the implant sensor team's readout request. Do not edit: copy again. -->
| Row | Limit | Status |
|---|---|---|
| DNL | within ±0.9 LSB | binding |
| INL | within ±1.5 LSB | binding |
| Energy per full-scale conversion at tt | ≤ 50 pJ | binding |
| Idle supply current | ≤ 1 µA | binding |
| Done edge | by (T + TIn)/2 + 0.1T | binding |
| Monte Carlo samples with no missing code | ≥ 36 of 40 | binding |
| Full-scale range shift over 1.62–1.98 V | ≤ ±10 % | stretch |
| Core area | ≤ 0.08 mm² | stretch |
| SRAM retention at 1.2 V | meets pattern test | stretch |
