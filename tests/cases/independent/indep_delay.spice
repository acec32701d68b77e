* indep_delay: an independent measurement of the comparator's delays, to
* compare with the ramp and overdrive benches (tests/test_design.tcl).
* One instance per case with its own sources, ramps started at 150 ns and run
* on to 2 vref (the benches: 100 ns, 1.5 vref), a finer time step, and each
* edge found with 'when' and the delay taken as a difference, instead of the
* benches' trig/targ.
VDD  vdd 0 @VDD@
VDDL vddl 0 @VDD@
VREF inn 0 @VREF@
VEN  en 0 PWL(0 0 2n 0 2.2n @VDD@)
Vr0 r0 0 PWL(0 0 150n 0 {150n + 2*@T0@} {2*@VREF@})
Xr0 r0 inn en or0 vdd 0 comparator
XLr0a or0 0 0 vddl vddl lr0a sky130_fd_sc_hd__inv_1
XLr0b or0 0 0 vddl vddl lr0b sky130_fd_sc_hd__inv_1
Vr1 r1 0 PWL(0 0 150n 0 {150n + 4*@T0@} {2*@VREF@})
Xr1 r1 inn en or1 vdd 0 comparator
XLr1a or1 0 0 vddl vddl lr1a sky130_fd_sc_hd__inv_1
XLr1b or1 0 0 vddl vddl lr1b sky130_fd_sc_hd__inv_1
Vr2 r2 0 PWL(0 0 150n 0 {150n + 8*@T0@} {2*@VREF@})
Xr2 r2 inn en or2 vdd 0 comparator
XLr2a or2 0 0 vddl vddl lr2a sky130_fd_sc_hd__inv_1
XLr2b or2 0 0 vddl vddl lr2b sky130_fd_sc_hd__inv_1
Vr3 r3 0 PWL(0 0 150n 0 {150n + 16*@T0@} {2*@VREF@})
Xr3 r3 inn en or3 vdd 0 comparator
XLr3a or3 0 0 vddl vddl lr3a sky130_fd_sc_hd__inv_1
XLr3b or3 0 0 vddl vddl lr3b sky130_fd_sc_hd__inv_1
Vr4 r4 0 PWL(0 0 150n 0 {150n + 32*@T0@} {2*@VREF@})
Xr4 r4 inn en or4 vdd 0 comparator
XLr4a or4 0 0 vddl vddl lr4a sky130_fd_sc_hd__inv_1
XLr4b or4 0 0 vddl vddl lr4b sky130_fd_sc_hd__inv_1
Vr5 r5 0 PWL(0 0 150n 0 {150n + 64*@T0@} {2*@VREF@})
Xr5 r5 inn en or5 vdd 0 comparator
XLr5a or5 0 0 vddl vddl lr5a sky130_fd_sc_hd__inv_1
XLr5b or5 0 0 vddl vddl lr5b sky130_fd_sc_hd__inv_1
Vr6 r6 0 PWL(0 0 150n 0 {150n + 128*@T0@} {2*@VREF@})
Xr6 r6 inn en or6 vdd 0 comparator
XLr6a or6 0 0 vddl vddl lr6a sky130_fd_sc_hd__inv_1
XLr6b or6 0 0 vddl vddl lr6b sky130_fd_sc_hd__inv_1
Vr7 r7 0 PWL(0 0 150n 0 {150n + 256*@T0@} {2*@VREF@})
Xr7 r7 inn en or7 vdd 0 comparator
XLr7a or7 0 0 vddl vddl lr7a sky130_fd_sc_hd__inv_1
XLr7b or7 0 0 vddl vddl lr7b sky130_fd_sc_hd__inv_1
Vo5 s5 0 PWL(0 {@VREF@-0.05} 150n {@VREF@-0.05} 150.1n {@VREF@+0.005})
Xo5 s5 inn en oo5 vdd 0 comparator
XLo5a oo5 0 0 vddl vddl lo5a sky130_fd_sc_hd__inv_1
XLo5b oo5 0 0 vddl vddl lo5b sky130_fd_sc_hd__inv_1
Vo10 s10 0 PWL(0 {@VREF@-0.05} 150n {@VREF@-0.05} 150.1n {@VREF@+0.01})
Xo10 s10 inn en oo10 vdd 0 comparator
XLo10a oo10 0 0 vddl vddl lo10a sky130_fd_sc_hd__inv_1
XLo10b oo10 0 0 vddl vddl lo10b sky130_fd_sc_hd__inv_1
Vo20 s20 0 PWL(0 {@VREF@-0.05} 150n {@VREF@-0.05} 150.1n {@VREF@+0.02})
Xo20 s20 inn en oo20 vdd 0 comparator
XLo20a oo20 0 0 vddl vddl lo20a sky130_fd_sc_hd__inv_1
XLo20b oo20 0 0 vddl vddl lo20b sky130_fd_sc_hd__inv_1
Vo50 s50 0 PWL(0 {@VREF@-0.05} 150n {@VREF@-0.05} 150.1n {@VREF@+0.05})
Xo50 s50 inn en oo50 vdd 0 comparator
XLo50a oo50 0 0 vddl vddl lo50a sky130_fd_sc_hd__inv_1
XLo50b oo50 0 0 vddl vddl lo50b sky130_fd_sc_hd__inv_1
Vo100 s100 0 PWL(0 {@VREF@-0.05} 150n {@VREF@-0.05} 150.1n {@VREF@+0.1})
Xo100 s100 inn en oo100 vdd 0 comparator
XLo100a oo100 0 0 vddl vddl lo100a sky130_fd_sc_hd__inv_1
XLo100b oo100 0 0 vddl vddl lo100b sky130_fd_sc_hd__inv_1
.control
tran 50p 800n 0 50p
meas tran tr0i when v(r0)=@VREF@ rise=1
meas tran tr0o when v(or0)=@VMID@ rise=1
let dr0 = tr0o - tr0i
meas tran tr1i when v(r1)=@VREF@ rise=1
meas tran tr1o when v(or1)=@VMID@ rise=1
let dr1 = tr1o - tr1i
meas tran tr2i when v(r2)=@VREF@ rise=1
meas tran tr2o when v(or2)=@VMID@ rise=1
let dr2 = tr2o - tr2i
meas tran tr3i when v(r3)=@VREF@ rise=1
meas tran tr3o when v(or3)=@VMID@ rise=1
let dr3 = tr3o - tr3i
meas tran tr4i when v(r4)=@VREF@ rise=1
meas tran tr4o when v(or4)=@VMID@ rise=1
let dr4 = tr4o - tr4i
meas tran tr5i when v(r5)=@VREF@ rise=1
meas tran tr5o when v(or5)=@VMID@ rise=1
let dr5 = tr5o - tr5i
meas tran tr6i when v(r6)=@VREF@ rise=1
meas tran tr6o when v(or6)=@VMID@ rise=1
let dr6 = tr6o - tr6i
meas tran tr7i when v(r7)=@VREF@ rise=1
meas tran tr7o when v(or7)=@VMID@ rise=1
let dr7 = tr7o - tr7i
meas tran to5i when v(s5)=@VREF@ rise=1
meas tran to5o when v(oo5)=@VMID@ rise=1
let do5 = to5o - to5i
meas tran to10i when v(s10)=@VREF@ rise=1
meas tran to10o when v(oo10)=@VMID@ rise=1
let do10 = to10o - to10i
meas tran to20i when v(s20)=@VREF@ rise=1
meas tran to20o when v(oo20)=@VMID@ rise=1
let do20 = to20o - to20i
meas tran to50i when v(s50)=@VREF@ rise=1
meas tran to50o when v(oo50)=@VMID@ rise=1
let do50 = to50o - to50i
meas tran to100i when v(s100)=@VREF@ rise=1
meas tran to100o when v(oo100)=@VMID@ rise=1
let do100 = to100o - to100i
echo "RESULT indep_ramp_delay_k0 $&dr0"
echo "RESULT indep_ramp_delay_k1 $&dr1"
echo "RESULT indep_ramp_delay_k2 $&dr2"
echo "RESULT indep_ramp_delay_k3 $&dr3"
echo "RESULT indep_ramp_delay_k4 $&dr4"
echo "RESULT indep_ramp_delay_k5 $&dr5"
echo "RESULT indep_ramp_delay_k6 $&dr6"
echo "RESULT indep_ramp_delay_k7 $&dr7"
echo "RESULT indep_od_delay_5mV $&do5"
echo "RESULT indep_od_delay_10mV $&do10"
echo "RESULT indep_od_delay_20mV $&do20"
echo "RESULT indep_od_delay_50mV $&do50"
echo "RESULT indep_od_delay_100mV $&do100"
.endc
.end
