# sram.tcl: the SRAM's shares from the budget. The cells are not built yet.
cell_limit sram cell_leakage supply le 1.5625e-9 A "Idle supply current" \
    "One bitcell's leakage at the worst corner: the SRAM's 200 nA share of the idle row over its 128 cells (the periphery's leakage comes out of the same share)." \
    -derived sram_cell_idle
cell_limit sram write_energy write le 2e-12 J "Energy per full-scale conversion at tt" \
    "One self-timed word write, from the done edge." \
    -derived sram_write_energy -corners {tt_*}
