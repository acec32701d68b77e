# spec/best/reference.tcl: the best recorded values of reference's listed figures,
# per view and corner, that the ratchet of flow/check.tcl holds them to.
# Written by make best CELL=reference (flow/best.tcl -reset) from the check of commit db4a81b
# (tclsh flow/check.tcl reference ci), each the better of that run's value and the one recorded before.
best reference settle_worst sch tt_27 1.39479
best reference settle_worst sch ss_-40 2.25112
best reference settle_worst sch ss_85 1.36378
best reference settle_worst sch ff_-40 1.06562
best reference settle_worst sch ff_85 1.09899
best reference settle_worst pex tt_27 8.47612
best reference settle_worst pex ss_-40 14.5887
best reference settle_worst pex ss_85 10.1083
best reference settle_worst pex ff_-40 7.59399
best reference settle_worst pex ff_85 3.15652
best reference t0_sigma sch tt_27 0.0829966
best reference t0_sigma pex tt_27 0.0772263
