* tests/cases/stacktest/stacktest.spice: a TEST INPUT written by the
* project for the layout engine's series stacks (-series) and sections
* (-sections); not a product cell, so kept out of cells/ (the sign-off
* loops over every folder there). tests/test_gates.tcl places it, with
* layout.tcl, as cells/stacktest in a copy of the repository only.
* stacktest: a test cell of the row engine's series stacks and sections
* (flow/magic/rows.tcl), not a circuit of the converter. Three sections;
* series stacks of 10 to 55 pieces (each piece its own instance, the inner
* nodes local), plain devices, two 30x30 um MIM caps, nets on more than one
* section (IN, OUT, VB, VBP, n1). Flat.
.subckt stacktest IN VB OUT VDD VSS
* section 0 (bottom)
XNA_1 VB VB na_1 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_2 na_1 VB na_2 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_3 na_2 VB na_3 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_4 na_3 VB na_4 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_5 na_4 VB na_5 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_6 na_5 VB na_6 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_7 na_6 VB na_7 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_8 na_7 VB na_8 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_9 na_8 VB na_9 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_10 na_9 VB na_10 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_11 na_10 VB na_11 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_12 na_11 VB na_12 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_13 na_12 VB na_13 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_14 na_13 VB na_14 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_15 na_14 VB na_15 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_16 na_15 VB na_16 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_17 na_16 VB na_17 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_18 na_17 VB na_18 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_19 na_18 VB na_19 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_20 na_19 VB na_20 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_21 na_20 VB na_21 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_22 na_21 VB na_22 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_23 na_22 VB na_23 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_24 na_23 VB na_24 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_25 na_24 VB na_25 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_26 na_25 VB na_26 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_27 na_26 VB na_27 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_28 na_27 VB na_28 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_29 na_28 VB na_29 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_30 na_29 VB na_30 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_31 na_30 VB na_31 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_32 na_31 VB na_32 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_33 na_32 VB na_33 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_34 na_33 VB na_34 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_35 na_34 VB na_35 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_36 na_35 VB na_36 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_37 na_36 VB na_37 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_38 na_37 VB na_38 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_39 na_38 VB na_39 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_40 na_39 VB na_40 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_41 na_40 VB na_41 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_42 na_41 VB na_42 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_43 na_42 VB na_43 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_44 na_43 VB na_44 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_45 na_44 VB na_45 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_46 na_45 VB na_46 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_47 na_46 VB na_47 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_48 na_47 VB na_48 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_49 na_48 VB na_49 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_50 na_49 VB na_50 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_51 na_50 VB na_51 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_52 na_51 VB na_52 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XNA_53 na_52 VB VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=10
XMN0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPA_1 VB VBP pa_1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8
XPA_2 pa_1 VBP pa_2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8
XPA_3 pa_2 VBP pa_3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8
XPA_4 pa_3 VBP pa_4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8
XPA_5 pa_4 VBP pa_5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8
XPA_6 pa_5 VBP pa_6 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8
XPA_7 pa_6 VBP pa_7 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8
XPA_8 pa_7 VBP pa_8 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8
XPA_9 pa_8 VBP pa_9 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8
XPA_10 pa_9 VBP pa_10 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8
XPA_11 pa_10 VBP pa_11 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8
XPA_12 pa_11 VBP pa_12 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8
XPA_13 pa_12 VBP pa_13 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8
XPA_14 pa_13 VBP pa_14 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8
XPA_15 pa_14 VBP pa_15 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8
XPA_16 pa_15 VBP pa_16 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8
XPA_17 pa_16 VBP pa_17 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8
XPA_18 pa_17 VBP pa_18 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8
XPA_19 pa_18 VBP pa_19 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8
XPA_20 pa_19 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8
XMPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=2
XC1 VB VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
* section 1
XNB_1 VBP VB nb_1 VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XNB_2 nb_1 VB nb_2 VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XNB_3 nb_2 VB nb_3 VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XNB_4 nb_3 VB nb_4 VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XNB_5 nb_4 VB nb_5 VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XNB_6 nb_5 VB nb_6 VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XNB_7 nb_6 VB nb_7 VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XNB_8 nb_7 VB nb_8 VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XNB_9 nb_8 VB nb_9 VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XNB_10 nb_9 VB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2
XMN1 n1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
XPB_1 OUT VBP pb_1 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_2 pb_1 VBP pb_2 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_3 pb_2 VBP pb_3 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_4 pb_3 VBP pb_4 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_5 pb_4 VBP pb_5 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_6 pb_5 VBP pb_6 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_7 pb_6 VBP pb_7 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_8 pb_7 VBP pb_8 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_9 pb_8 VBP pb_9 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_10 pb_9 VBP pb_10 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_11 pb_10 VBP pb_11 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_12 pb_11 VBP pb_12 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_13 pb_12 VBP pb_13 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_14 pb_13 VBP pb_14 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_15 pb_14 VBP pb_15 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_16 pb_15 VBP pb_16 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_17 pb_16 VBP pb_17 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_18 pb_17 VBP pb_18 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_19 pb_18 VBP pb_19 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_20 pb_19 VBP pb_20 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_21 pb_20 VBP pb_21 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_22 pb_21 VBP pb_22 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_23 pb_22 VBP pb_23 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_24 pb_23 VBP pb_24 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_25 pb_24 VBP pb_25 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_26 pb_25 VBP pb_26 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_27 pb_26 VBP pb_27 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_28 pb_27 VBP pb_28 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_29 pb_28 VBP pb_29 VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XPB_30 pb_29 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=12
XMP1 n1 n1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5
* section 2 (top)
XNC_1 n2 VB nc_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_2 nc_1 VB nc_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_3 nc_2 VB nc_3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_4 nc_3 VB nc_4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_5 nc_4 VB nc_5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_6 nc_5 VB nc_6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_7 nc_6 VB nc_7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_8 nc_7 VB nc_8 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_9 nc_8 VB nc_9 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_10 nc_9 VB nc_10 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_11 nc_10 VB nc_11 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_12 nc_11 VB nc_12 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_13 nc_12 VB nc_13 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_14 nc_13 VB nc_14 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_15 nc_14 VB nc_15 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_16 nc_15 VB nc_16 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_17 nc_16 VB nc_17 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_18 nc_17 VB nc_18 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_19 nc_18 VB nc_19 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_20 nc_19 VB nc_20 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_21 nc_20 VB nc_21 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_22 nc_21 VB nc_22 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_23 nc_22 VB nc_23 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_24 nc_23 VB nc_24 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XNC_25 nc_24 VB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=20
XMN2 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=1 nf=3
XPC_1 n2 n2 pc_1 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_2 pc_1 n2 pc_2 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_3 pc_2 n2 pc_3 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_4 pc_3 n2 pc_4 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_5 pc_4 n2 pc_5 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_6 pc_5 n2 pc_6 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_7 pc_6 n2 pc_7 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_8 pc_7 n2 pc_8 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_9 pc_8 n2 pc_9 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_10 pc_9 n2 pc_10 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_11 pc_10 n2 pc_11 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_12 pc_11 n2 pc_12 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_13 pc_12 n2 pc_13 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_14 pc_13 n2 pc_14 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_15 pc_14 n2 pc_15 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_16 pc_15 n2 pc_16 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_17 pc_16 n2 pc_17 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_18 pc_17 n2 pc_18 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_19 pc_18 n2 pc_19 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_20 pc_19 n2 pc_20 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_21 pc_20 n2 pc_21 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_22 pc_21 n2 pc_22 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_23 pc_22 n2 pc_23 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_24 pc_23 n2 pc_24 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_25 pc_24 n2 pc_25 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_26 pc_25 n2 pc_26 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_27 pc_26 n2 pc_27 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_28 pc_27 n2 pc_28 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_29 pc_28 n2 pc_29 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_30 pc_29 n2 pc_30 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_31 pc_30 n2 pc_31 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_32 pc_31 n2 pc_32 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_33 pc_32 n2 pc_33 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_34 pc_33 n2 pc_34 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_35 pc_34 n2 pc_35 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_36 pc_35 n2 pc_36 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_37 pc_36 n2 pc_37 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_38 pc_37 n2 pc_38 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_39 pc_38 n2 pc_39 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_40 pc_39 n2 pc_40 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_41 pc_40 n2 pc_41 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_42 pc_41 n2 pc_42 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_43 pc_42 n2 pc_43 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_44 pc_43 n2 pc_44 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_45 pc_44 n2 pc_45 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_46 pc_45 n2 pc_46 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_47 pc_46 n2 pc_47 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_48 pc_47 n2 pc_48 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_49 pc_48 n2 pc_49 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_50 pc_49 n2 pc_50 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_51 pc_50 n2 pc_51 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_52 pc_51 n2 pc_52 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_53 pc_52 n2 pc_53 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_54 pc_53 n2 pc_54 VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XPC_55 pc_54 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=5
XMP2 OUT n2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1
XC2 n2 VDD sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
.ends stacktest
