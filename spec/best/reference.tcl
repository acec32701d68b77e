# spec/best/reference.tcl: the best recorded values of reference's listed figures,
# per view and corner, that the ratchet of flow/check.tcl holds them to.
# Written by make best CELL=reference (flow/best.tcl) from the check of commit aff014c
# (tclsh flow/check.tcl reference ci), each the better of that run's value and the one recorded before.
best reference settle_error sch tt_27 2.57679
best reference settle_error sch ss_-40 2.99999
best reference settle_error sch ss_85 2.91591
best reference settle_error sch ff_-40 1.71343
best reference settle_error sch ff_85 1.53623
best reference settle_error pex tt_27 7.54131
best reference settle_error pex ss_-40 9.13743
best reference settle_error pex ss_85 11.5337
best reference settle_error pex ff_-40 5.08292
best reference settle_error pex ff_85 5.17979
best reference t0_sigma sch tt_27 0.0756431
best reference t0_sigma pex tt_27 0.100445
