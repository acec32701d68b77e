* track_hold.spice: written by track_hold.tcl (cw=30 cwb=70 cwc=70 ld=19.92 lr=19.78 lrep=8 nd=53 nr=35 nrep=6 ns2=20 wd=1.2 wfrac=0.6 wr=1.375 wrep=2 wtg=0.42); do not edit
.subckt reference_th EN VREF PB PBC IBK1 IBK2 VDD VSS
* EN inverted (enb) and buffered (enk, the replica's drive)
XIP enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XIN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIP2 enk enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XIN2 enk enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* the loop, always on: every length of the EN-gated cell times 24 (pieces of at most 20 um)
XM1_1 n1 n1 M1_1 VSS sky130_fd_pr__nfet_01v8 W=4 L=19.2
XM1_2 M1_1 n1 M1_2 VSS sky130_fd_pr__nfet_01v8 W=4 L=19.2
XM1_3 M1_2 n1 M1_3 VSS sky130_fd_pr__nfet_01v8 W=4 L=19.2
XM1_4 M1_3 n1 M1_4 VSS sky130_fd_pr__nfet_01v8 W=4 L=19.2
XM1_5 M1_4 n1 M1_5 VSS sky130_fd_pr__nfet_01v8 W=4 L=19.2
XM1_6 M1_5 n1 M1_6 VSS sky130_fd_pr__nfet_01v8 W=4 L=19.2
XM1_7 M1_6 n1 M1_7 VSS sky130_fd_pr__nfet_01v8 W=4 L=19.2
XM1_8 M1_7 n1 M1_8 VSS sky130_fd_pr__nfet_01v8 W=4 L=19.2
XM1_9 M1_8 n1 M1_9 VSS sky130_fd_pr__nfet_01v8 W=4 L=19.2
XM1_10 M1_9 n1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=19.2
XM2_1 d2c n1 M2_1 VSS sky130_fd_pr__nfet_01v8 W=8 L=16
XM2_2 M2_1 n1 M2_2 VSS sky130_fd_pr__nfet_01v8 W=8 L=16
XM2_3 M2_2 n1 s VSS sky130_fd_pr__nfet_01v8 W=8 L=16
XM2C pbk VREF d2c VSS sky130_fd_pr__nfet_01v8 W=2 L=6
XR_1 s VREF R_1 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_2 R_1 VREF R_2 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_3 R_2 VREF R_3 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_4 R_3 VREF R_4 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_5 R_4 VREF R_5 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_6 R_5 VREF R_6 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_7 R_6 VREF R_7 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_8 R_7 VREF R_8 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_9 R_8 VREF R_9 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_10 R_9 VREF R_10 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_11 R_10 VREF R_11 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_12 R_11 VREF R_12 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_13 R_12 VREF R_13 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_14 R_13 VREF R_14 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_15 R_14 VREF R_15 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_16 R_15 VREF R_16 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_17 R_16 VREF R_17 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_18 R_17 VREF R_18 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_19 R_18 VREF R_19 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_20 R_19 VREF R_20 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_21 R_20 VREF R_21 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_22 R_21 VREF R_22 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_23 R_22 VREF R_23 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_24 R_23 VREF R_24 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_25 R_24 VREF R_25 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_26 R_25 VREF R_26 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_27 R_26 VREF R_27 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_28 R_27 VREF R_28 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_29 R_28 VREF R_29 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_30 R_29 VREF R_30 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_31 R_30 VREF R_31 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_32 R_31 VREF R_32 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_33 R_32 VREF R_33 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_34 R_33 VREF R_34 VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XR_35 R_34 VREF VSS VSS sky130_fd_pr__nfet_01v8 W=1.375 L=19.78
XD_1 VREF VREF D_1 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_2 D_1 VREF D_2 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_3 D_2 VREF D_3 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_4 D_3 VREF D_4 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_5 D_4 VREF D_5 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_6 D_5 VREF D_6 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_7 D_6 VREF D_7 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_8 D_7 VREF D_8 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_9 D_8 VREF D_9 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_10 D_9 VREF D_10 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_11 D_10 VREF D_11 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_12 D_11 VREF D_12 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_13 D_12 VREF D_13 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_14 D_13 VREF D_14 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_15 D_14 VREF D_15 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_16 D_15 VREF D_16 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_17 D_16 VREF D_17 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_18 D_17 VREF D_18 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_19 D_18 VREF D_19 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_20 D_19 VREF D_20 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_21 D_20 VREF D_21 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_22 D_21 VREF D_22 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_23 D_22 VREF D_23 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_24 D_23 VREF D_24 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_25 D_24 VREF D_25 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_26 D_25 VREF D_26 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_27 D_26 VREF D_27 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_28 D_27 VREF D_28 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_29 D_28 VREF D_29 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_30 D_29 VREF D_30 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_31 D_30 VREF D_31 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_32 D_31 VREF D_32 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_33 D_32 VREF D_33 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_34 D_33 VREF D_34 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_35 D_34 VREF D_35 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_36 D_35 VREF D_36 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_37 D_36 VREF D_37 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_38 D_37 VREF D_38 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_39 D_38 VREF D_39 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_40 D_39 VREF D_40 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_41 D_40 VREF D_41 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_42 D_41 VREF D_42 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_43 D_42 VREF D_43 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_44 D_43 VREF D_44 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_45 D_44 VREF D_45 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_46 D_45 VREF D_46 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_47 D_46 VREF D_47 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_48 D_47 VREF D_48 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_49 D_48 VREF D_49 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_50 D_49 VREF D_50 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_51 D_50 VREF D_51 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_52 D_51 VREF D_52 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XD_53 D_52 VREF VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=19.92
XP2_1 x2 pbk P2_1 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP2_2 P2_1 pbk P2_2 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP2_3 P2_2 pbk P2_3 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP2_4 P2_3 pbk P2_4 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP2_5 P2_4 pbk P2_5 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP2_6 P2_5 pbk P2_6 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP2_7 P2_6 pbk P2_7 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP2_8 P2_7 pbk P2_8 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP2_9 P2_8 pbk P2_9 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP2_10 P2_9 pbk VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XC2 pbk pbck x2 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=12
XP1_1 x1 pbk P1_1 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP1_2 P1_1 pbk P1_2 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP1_3 P1_2 pbk P1_3 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP1_4 P1_3 pbk P1_4 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP1_5 P1_4 pbk P1_5 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP1_6 P1_5 pbk P1_6 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP1_7 P1_6 pbk P1_7 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP1_8 P1_7 pbk P1_8 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP1_9 P1_8 pbk P1_9 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP1_10 P1_9 pbk VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XC1 n1 pbck x1 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=12
XP3_1 x3 pbk P3_1 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP3_2 P3_1 pbk P3_2 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP3_3 P3_2 pbk P3_3 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP3_4 P3_3 pbk P3_4 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP3_5 P3_4 pbk P3_5 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP3_6 P3_5 pbk P3_6 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP3_7 P3_6 pbk P3_7 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP3_8 P3_7 pbk P3_8 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP3_9 P3_8 pbk P3_9 VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XP3_10 P3_9 pbk VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=19.2
XC3 VREF pbck x3 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=12
XPB_1 pbck pbck PB_1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.2
XPB_2 PB_1 pbck PB_2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.2
XPB_3 PB_2 pbck PB_3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.2
XPB_4 PB_3 pbck PB_4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.2
XPB_5 PB_4 pbck PB_5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.2
XPB_6 PB_5 pbck PB_6 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.2
XPB_7 PB_6 pbck PB_7 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.2
XPB_8 PB_7 pbck PB_8 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.2
XPB_9 PB_8 pbck PB_9 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.2
XPB_10 PB_9 pbck PB_10 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.2
XPB_11 PB_10 pbck PB_11 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.2
XPB_12 PB_11 pbck PB_12 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.2
XPB_13 PB_12 pbck PB_13 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.2
XPB_14 PB_13 pbck PB_14 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.2
XPB_15 PB_14 pbck PB_15 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.2
XPB_16 PB_15 pbck PB_16 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.2
XPB_17 PB_16 pbck PB_17 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.2
XPB_18 PB_17 pbck PB_18 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.2
XPB_19 PB_18 pbck PB_19 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.2
XPB_20 PB_19 pbck VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=19.2
XNB_1 pbck n1 NB_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XNB_2 NB_1 n1 NB_2 VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XNB_3 NB_2 n1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
* start-up (not finished: its pull-up has its gate at VREF; no start-up bench yet)
XS1 pbk st VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8
XS1B pbck st VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8
XS3 st VREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2
XS2_1 st VREF S2_1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
XS2_2 S2_1 VREF S2_2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
XS2_3 S2_2 VREF S2_3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
XS2_4 S2_3 VREF S2_4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
XS2_5 S2_4 VREF S2_5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
XS2_6 S2_5 VREF S2_6 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
XS2_7 S2_6 VREF S2_7 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
XS2_8 S2_7 VREF S2_8 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
XS2_9 S2_8 VREF S2_9 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
XS2_10 S2_9 VREF S2_10 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
XS2_11 S2_10 VREF S2_11 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
XS2_12 S2_11 VREF S2_12 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
XS2_13 S2_12 VREF S2_13 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
XS2_14 S2_13 VREF S2_14 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
XS2_15 S2_14 VREF S2_15 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
XS2_16 S2_15 VREF S2_16 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
XS2_17 S2_16 VREF S2_17 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
XS2_18 S2_17 VREF S2_18 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
XS2_19 S2_18 VREF S2_19 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
XS2_20 S2_19 VREF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
* the outputs' bias lines: tracking the core while EN is low, held while EN is high
XTPN PB enb pbk VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTPP PB EN pbk VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XTCN PBC enb pbck VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTCP PBC EN pbck VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* the replica on PB
XRK1 enk PB enk VDD sky130_fd_pr__pfet_01v8 W=2 L=8
XRK2 enk PB enk VDD sky130_fd_pr__pfet_01v8 W=2 L=8
XRK3 enk PB enk VDD sky130_fd_pr__pfet_01v8 W=2 L=8
XRK4 enk PB enk VDD sky130_fd_pr__pfet_01v8 W=2 L=8
XRK5 enk PB enk VDD sky130_fd_pr__pfet_01v8 W=2 L=8
XRK6 enk PB enk VDD sky130_fd_pr__pfet_01v8 W=2 L=8
XRKF enk PB enk VDD sky130_fd_pr__pfet_01v8 W=0.6 L=8
* the comparator legs: units on the held PB, their drains pulled to VDD and cut off while EN is low
XL1 y1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=8 nf=3
XU1 y1 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XW1 z1 enb y1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XK1 IBK1 PBC z1 VDD sky130_fd_pr__pfet_01v8 W=6 L=2 nf=3
XL2 y2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=8 nf=3
XU2 y2 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XW2 z2 enb y2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XK2 IBK2 PBC z2 VDD sky130_fd_pr__pfet_01v8 W=6 L=2 nf=3
* MIM on VREF and on the held lines
XCV VREF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCB PB VDD sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XCC PBC VDD sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
.ends reference_th
