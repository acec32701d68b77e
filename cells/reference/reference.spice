* PLACEHOLDER for bench development only (not the design): crude gated bias
.subckt reference EN VREF PB PBC IBK1 IBK2 VDD VSS
XI enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XIn enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XR pg enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16
XPD pg pg VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
XM1 pgp pg VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
XM2 pgp pgp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
XO1 IBK1 pgp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
XO2 IBK2 pgp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
XO3 VREF pgp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
XV1 VREF VREF v1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XV2 v1 v1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XPB PB pgp VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XPBC PBC pgp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
