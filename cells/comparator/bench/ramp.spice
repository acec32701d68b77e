* ramp: delay of the comparator against the eight ramp slopes of the converter.
* Bus input k ramps from 0 V, reaching the threshold VREF after 2^k T0
* (k = 0..7), then goes on rising to 1.5 VREF and holds (each ramp is a
* fraction of the reference's own VREF, as the bus reaches the threshold at
* the end of its interval whatever VREF is).
* Figure ramp_delay_kK: from the ramp crossing VREF (the node, as it is at
* that moment) to OUT crossing vdd/2.
* Each OUT drives two sky130_fd_sc_hd__inv_1 inputs (the control logic's load),
* on a supply of their own so that the cell's supply current is the cell's.
* The DUT is enabled 100 ns before the ramps start.
* The threshold VREF and the bias current IB come from the reference cell's
* extracted netlist (build/reference/reference_pex.spice, make pex
* CELL=reference), one reference for each comparator here (each one's delay
* its own, not moved by another's kickback on a shared VREF); each
* reference on a supply of its own, so that the
* supply current read here is the comparator's. The reference is enabled
* from the start (its EN on VDDR), so that the run starts from its settled
* operating point: its own start-up (near a microsecond to settle) is
* judged with the reference (its enable bench), not here.
.include @BUILD@/reference/reference_pex.spice
VDD  vdd 0 @VDD@
VDDR vddr 0 @VDD@
VDDL vddl 0 @VDD@
VEN  en 0 PWL(0 0 1n 0 1.1n @VDD@)
.param tstart=100n
XR0 vddr vref0 pb0 pbc0 ib0 ibx0 vddr 0 reference
XDX0 ibx0 ibx0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR1 vddr vref1 pb1 pbc1 ib1 ibx1 vddr 0 reference
XDX1 ibx1 ibx1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR2 vddr vref2 pb2 pbc2 ib2 ibx2 vddr 0 reference
XDX2 ibx2 ibx2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR3 vddr vref3 pb3 pbc3 ib3 ibx3 vddr 0 reference
XDX3 ibx3 ibx3 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR4 vddr vref4 pb4 pbc4 ib4 ibx4 vddr 0 reference
XDX4 ibx4 ibx4 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR5 vddr vref5 pb5 pbc5 ib5 ibx5 vddr 0 reference
XDX5 ibx5 ibx5 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR6 vddr vref6 pb6 pbc6 ib6 ibx6 vddr 0 reference
XDX6 ibx6 ibx6 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR7 vddr vref7 pb7 pbc7 ib7 ibx7 vddr 0 reference
XDX7 ibx7 ibx7 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
Vf0 f0 0 PWL(0 0 {tstart} 0 {tstart+1.5*1*@T0@} 1.5)
Vf1 f1 0 PWL(0 0 {tstart} 0 {tstart+1.5*2*@T0@} 1.5)
Vf2 f2 0 PWL(0 0 {tstart} 0 {tstart+1.5*4*@T0@} 1.5)
Vf3 f3 0 PWL(0 0 {tstart} 0 {tstart+1.5*8*@T0@} 1.5)
Vf4 f4 0 PWL(0 0 {tstart} 0 {tstart+1.5*16*@T0@} 1.5)
Vf5 f5 0 PWL(0 0 {tstart} 0 {tstart+1.5*32*@T0@} 1.5)
Vf6 f6 0 PWL(0 0 {tstart} 0 {tstart+1.5*64*@T0@} 1.5)
Vf7 f7 0 PWL(0 0 {tstart} 0 {tstart+1.5*128*@T0@} 1.5)
Bin0 inp0 0 V = v(vref0) * v(f0)
Bin1 inp1 0 V = v(vref1) * v(f1)
Bin2 inp2 0 V = v(vref2) * v(f2)
Bin3 inp3 0 V = v(vref3) * v(f3)
Bin4 inp4 0 V = v(vref4) * v(f4)
Bin5 inp5 0 V = v(vref5) * v(f5)
Bin6 inp6 0 V = v(vref6) * v(f6)
Bin7 inp7 0 V = v(vref7) * v(f7)
X0 inp0 vref0 en ib0 out0 vdd 0 comparator
X1 inp1 vref1 en ib1 out1 vdd 0 comparator
X2 inp2 vref2 en ib2 out2 vdd 0 comparator
X3 inp3 vref3 en ib3 out3 vdd 0 comparator
X4 inp4 vref4 en ib4 out4 vdd 0 comparator
X5 inp5 vref5 en ib5 out5 vdd 0 comparator
X6 inp6 vref6 en ib6 out6 vdd 0 comparator
X7 inp7 vref7 en ib7 out7 vdd 0 comparator
XL0a out0 0 0 vddl vddl l0a sky130_fd_sc_hd__inv_1
XL0b out0 0 0 vddl vddl l0b sky130_fd_sc_hd__inv_1
XL1a out1 0 0 vddl vddl l1a sky130_fd_sc_hd__inv_1
XL1b out1 0 0 vddl vddl l1b sky130_fd_sc_hd__inv_1
XL2a out2 0 0 vddl vddl l2a sky130_fd_sc_hd__inv_1
XL2b out2 0 0 vddl vddl l2b sky130_fd_sc_hd__inv_1
XL3a out3 0 0 vddl vddl l3a sky130_fd_sc_hd__inv_1
XL3b out3 0 0 vddl vddl l3b sky130_fd_sc_hd__inv_1
XL4a out4 0 0 vddl vddl l4a sky130_fd_sc_hd__inv_1
XL4b out4 0 0 vddl vddl l4b sky130_fd_sc_hd__inv_1
XL5a out5 0 0 vddl vddl l5a sky130_fd_sc_hd__inv_1
XL5b out5 0 0 vddl vddl l5b sky130_fd_sc_hd__inv_1
XL6a out6 0 0 vddl vddl l6a sky130_fd_sc_hd__inv_1
XL6b out6 0 0 vddl vddl l6b sky130_fd_sc_hd__inv_1
XL7a out7 0 0 vddl vddl l7a sky130_fd_sc_hd__inv_1
XL7b out7 0 0 vddl vddl l7b sky130_fd_sc_hd__inv_1
.control
tran 100p 700n
meas tran vr0 find v(vref0) at=99n
let dv0 = v(inp0) - v(vref0)
meas tran d0 trig dv0 val=0 rise=1 targ v(out0) val=@VMID@ rise=1
let dv1 = v(inp1) - v(vref1)
meas tran d1 trig dv1 val=0 rise=1 targ v(out1) val=@VMID@ rise=1
let dv2 = v(inp2) - v(vref2)
meas tran d2 trig dv2 val=0 rise=1 targ v(out2) val=@VMID@ rise=1
let dv3 = v(inp3) - v(vref3)
meas tran d3 trig dv3 val=0 rise=1 targ v(out3) val=@VMID@ rise=1
let dv4 = v(inp4) - v(vref4)
meas tran d4 trig dv4 val=0 rise=1 targ v(out4) val=@VMID@ rise=1
let dv5 = v(inp5) - v(vref5)
meas tran d5 trig dv5 val=0 rise=1 targ v(out5) val=@VMID@ rise=1
let dv6 = v(inp6) - v(vref6)
meas tran d6 trig dv6 val=0 rise=1 targ v(out6) val=@VMID@ rise=1
let dv7 = v(inp7) - v(vref7)
meas tran d7 trig dv7 val=0 rise=1 targ v(out7) val=@VMID@ rise=1
echo "RESULT vref $&vr0"
echo "RESULT ramp_delay_k0 $&d0"
echo "RESULT ramp_delay_k1 $&d1"
echo "RESULT ramp_delay_k2 $&d2"
echo "RESULT ramp_delay_k3 $&d3"
echo "RESULT ramp_delay_k4 $&d4"
echo "RESULT ramp_delay_k5 $&d5"
echo "RESULT ramp_delay_k6 $&d6"
echo "RESULT ramp_delay_k7 $&d7"
.endc
.end
