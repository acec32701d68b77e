* ramp: delay of the comparator against the eight ramp slopes of the converter.
* Bus input k ramps from 0 V at vref/(2^k T0), reaching the threshold vref
* after 2^k T0 (k = 0..7), then goes on rising to 1.5 vref and holds.
* Figure ramp_delay_kK: from the ramp crossing vref to OUT crossing vdd/2.
* Each OUT drives two sky130_fd_sc_hd__inv_1 inputs (the control logic's load),
* on a supply of their own so that the cell's supply current is the cell's.
* The DUT is enabled 100 ns before the ramps start.
VDD  vdd 0 @VDD@
VDDL vddl 0 @VDD@
VREF inn 0 @VREF@
VEN  en 0 PWL(0 0 1n 0 1.1n @VDD@)
.param tstart=100n
Vin0 inp0 0 PWL(0 0 {tstart} 0 {tstart+1.5*1*@T0@} {1.5*@VREF@})
Vin1 inp1 0 PWL(0 0 {tstart} 0 {tstart+1.5*2*@T0@} {1.5*@VREF@})
Vin2 inp2 0 PWL(0 0 {tstart} 0 {tstart+1.5*4*@T0@} {1.5*@VREF@})
Vin3 inp3 0 PWL(0 0 {tstart} 0 {tstart+1.5*8*@T0@} {1.5*@VREF@})
Vin4 inp4 0 PWL(0 0 {tstart} 0 {tstart+1.5*16*@T0@} {1.5*@VREF@})
Vin5 inp5 0 PWL(0 0 {tstart} 0 {tstart+1.5*32*@T0@} {1.5*@VREF@})
Vin6 inp6 0 PWL(0 0 {tstart} 0 {tstart+1.5*64*@T0@} {1.5*@VREF@})
Vin7 inp7 0 PWL(0 0 {tstart} 0 {tstart+1.5*128*@T0@} {1.5*@VREF@})
X0 inp0 inn en out0 vdd 0 comparator
X1 inp1 inn en out1 vdd 0 comparator
X2 inp2 inn en out2 vdd 0 comparator
X3 inp3 inn en out3 vdd 0 comparator
X4 inp4 inn en out4 vdd 0 comparator
X5 inp5 inn en out5 vdd 0 comparator
X6 inp6 inn en out6 vdd 0 comparator
X7 inp7 inn en out7 vdd 0 comparator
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
meas tran d0 trig v(inp0) val=@VREF@ rise=1 targ v(out0) val=@VMID@ rise=1
meas tran d1 trig v(inp1) val=@VREF@ rise=1 targ v(out1) val=@VMID@ rise=1
meas tran d2 trig v(inp2) val=@VREF@ rise=1 targ v(out2) val=@VMID@ rise=1
meas tran d3 trig v(inp3) val=@VREF@ rise=1 targ v(out3) val=@VMID@ rise=1
meas tran d4 trig v(inp4) val=@VREF@ rise=1 targ v(out4) val=@VMID@ rise=1
meas tran d5 trig v(inp5) val=@VREF@ rise=1 targ v(out5) val=@VMID@ rise=1
meas tran d6 trig v(inp6) val=@VREF@ rise=1 targ v(out6) val=@VMID@ rise=1
meas tran d7 trig v(inp7) val=@VREF@ rise=1 targ v(out7) val=@VMID@ rise=1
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
