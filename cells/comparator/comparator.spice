* comparator: continuous-time comparator for KS and KR of the STB-TDC
* OUT goes high when INP rises above INN. Its bias current comes in at IB
* from the reference cell (cells/reference), which also makes the threshold
* VREF on INN and the bus sources' bias, so that the three track. EN high
* enables the cell; EN low pulls the bias node and the internal nodes to
* rails and holds OUT low (the reference's IB is off then too).
* Pins: INP (bus, ramps up), INN (threshold VREF), EN, IB (bias current in,
* about 0.7 uA at tt), OUT, VDD, VSS
* Devices: sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 only. AD, AS,
* PD, PS: the usual pre-layout estimate of a 0.29 um long source and drain
* (the drawn ones are 0.29 to 0.47 um); netgen ignores them in LVS.
.subckt comparator INP INN EN IB OUT VDD VSS
* enable inverter
XMEP enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* bias: the reference's current at IB into an nfet diode
XMD  IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMOFF IB enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* first stage: nfet pair, pfet mirror load
XMT  tail IB VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=1 nf=1 AD=1.305 AS=1.305 PD=9.58 PS=9.58
XM1  a INN tail VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM2  o1 INP tail VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM3  a a VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM4  o1 a VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMPU o1 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* second stage: pfet common source, nfet sink
XM5  o2 o1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM6  o2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMPD o2 enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
* output buffer: two inverters
XMI1 o3 o2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMI2 o3 o2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMI3 OUT o3 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
XMI4 OUT o3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
.ends comparator
