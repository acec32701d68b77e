* comparator: continuous-time comparator for KS and KR of the STB-TDC
* OUT goes high when INP rises above INN. EN high biases the cell; EN low
* turns every bias branch off, pulls the internal nodes to rails and holds
* OUT low.
* Pins: INP (bus, ramps up), INN (threshold VREF), EN, OUT, VDD, VSS
* Devices: sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 only.
.subckt comparator INP INN EN OUT VDD VSS
* enable inverter
XMEP enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XMEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
* bias reference: a long pfet, on only while EN is high, into an nfet diode
XMR  nb enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1
XMD  nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XMOFF nb enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
* first stage: nfet pair, pfet mirror load
XMT  tail nb VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=1 nf=1
XM1  a INN tail VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
XM2  o1 INP tail VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
XM3  a a VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1
XM4  o1 a VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1
XMPU o1 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
* second stage: pfet common source, nfet sink
XM5  o2 o1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XM6  o2 nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XMPD o2 enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
* output buffer: two inverters
XMI1 o3 o2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XMI2 o3 o2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMI3 OUT o3 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1
XMI4 OUT o3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
.ends comparator
