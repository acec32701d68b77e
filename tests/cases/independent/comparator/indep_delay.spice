* indep_delay: an independent measurement of the comparator's delays, to
* compare with the ramp and overdrive benches (tests/test_design.tcl).
* One instance per case with its own sources, ramps started at 150 ns and run
* on to 2 vref (the benches: 100 ns, 1.5 vref), a finer time step, and each
* edge found with 'when' and the delay taken as a difference, instead of the
* benches' trig/targ; the threshold crossing is found against the node VREF
* itself (v(bus) = v(vref)), the benches read VREF once and trigger on it.
* OUT before the crossing (the overdrive bench's out_before_crossing_<Vod>mV:
* the greatest v(OUT) from t = 0 to the input's crossing): here each OUT
* sample is masked by time < the crossing found with 'when' (the bench: meas
* max from/to), the masked-out samples set 10 V below, and the greatest
* taken with vecmax. The enable bench's out_while_below_after_enable (an
* instance resting 50 mV below its VREF for the whole run after EN) is
* compared with the same reading on the five overdrive instances here, which
* rest 50 mV below their VREF from EN (2 ns, a 200 ps edge: the bench's is
* 100 ps) to their step at 150 ns: the greatest v(OUT) over the five, each
* from EN crossing vdd/2 to its own crossing (a shorter window than the
* bench's 490 ns; no comparator instance is added to this deck, to keep CI's
* cost: tests/test_design.tcl).
* VREF and IB come from the reference cell's extracted netlist, as in the
* benches (one reference for each comparator; its own supply), the
* reference enabled from the start (its settled operating point).
VDD  vdd 0 @VDD@
VDDL vddl 0 @VDD@
.include @BUILD@/reference/reference_pex.spice
VDDR vddr 0 @VDD@
VEN  en 0 PWL(0 0 2n 0 2.2n @VDD@)
XREFr0 vddr vrefr0 pbr0 pbcr0 ibr0 ibxr0 vddr 0 reference
XDXr0 ibxr0 ibxr0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XREFr1 vddr vrefr1 pbr1 pbcr1 ibr1 ibxr1 vddr 0 reference
XDXr1 ibxr1 ibxr1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XREFr2 vddr vrefr2 pbr2 pbcr2 ibr2 ibxr2 vddr 0 reference
XDXr2 ibxr2 ibxr2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XREFr3 vddr vrefr3 pbr3 pbcr3 ibr3 ibxr3 vddr 0 reference
XDXr3 ibxr3 ibxr3 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XREFr4 vddr vrefr4 pbr4 pbcr4 ibr4 ibxr4 vddr 0 reference
XDXr4 ibxr4 ibxr4 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XREFr5 vddr vrefr5 pbr5 pbcr5 ibr5 ibxr5 vddr 0 reference
XDXr5 ibxr5 ibxr5 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XREFr6 vddr vrefr6 pbr6 pbcr6 ibr6 ibxr6 vddr 0 reference
XDXr6 ibxr6 ibxr6 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XREFr7 vddr vrefr7 pbr7 pbcr7 ibr7 ibxr7 vddr 0 reference
XDXr7 ibxr7 ibxr7 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XREFo5 vddr vrefo5 pbo5 pbco5 ibo5 ibxo5 vddr 0 reference
XDXo5 ibxo5 ibxo5 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XREFo10 vddr vrefo10 pbo10 pbco10 ibo10 ibxo10 vddr 0 reference
XDXo10 ibxo10 ibxo10 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XREFo20 vddr vrefo20 pbo20 pbco20 ibo20 ibxo20 vddr 0 reference
XDXo20 ibxo20 ibxo20 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XREFo50 vddr vrefo50 pbo50 pbco50 ibo50 ibxo50 vddr 0 reference
XDXo50 ibxo50 ibxo50 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XREFo100 vddr vrefo100 pbo100 pbco100 ibo100 ibxo100 vddr 0 reference
XDXo100 ibxo100 ibxo100 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
Vfr0 fr0 0 PWL(0 0 150n 0 {150n + 2*@T0@} 2)
Br0 r0 0 V = v(vrefr0) * v(fr0)
Xr0 r0 vrefr0 en ibr0 or0 vdd 0 comparator
XLr0a or0 0 0 vddl vddl lr0a sky130_fd_sc_hd__inv_1
XLr0b or0 0 0 vddl vddl lr0b sky130_fd_sc_hd__inv_1
Vfr1 fr1 0 PWL(0 0 150n 0 {150n + 4*@T0@} 2)
Br1 r1 0 V = v(vrefr1) * v(fr1)
Xr1 r1 vrefr1 en ibr1 or1 vdd 0 comparator
XLr1a or1 0 0 vddl vddl lr1a sky130_fd_sc_hd__inv_1
XLr1b or1 0 0 vddl vddl lr1b sky130_fd_sc_hd__inv_1
Vfr2 fr2 0 PWL(0 0 150n 0 {150n + 8*@T0@} 2)
Br2 r2 0 V = v(vrefr2) * v(fr2)
Xr2 r2 vrefr2 en ibr2 or2 vdd 0 comparator
XLr2a or2 0 0 vddl vddl lr2a sky130_fd_sc_hd__inv_1
XLr2b or2 0 0 vddl vddl lr2b sky130_fd_sc_hd__inv_1
Vfr3 fr3 0 PWL(0 0 150n 0 {150n + 16*@T0@} 2)
Br3 r3 0 V = v(vrefr3) * v(fr3)
Xr3 r3 vrefr3 en ibr3 or3 vdd 0 comparator
XLr3a or3 0 0 vddl vddl lr3a sky130_fd_sc_hd__inv_1
XLr3b or3 0 0 vddl vddl lr3b sky130_fd_sc_hd__inv_1
Vfr4 fr4 0 PWL(0 0 150n 0 {150n + 32*@T0@} 2)
Br4 r4 0 V = v(vrefr4) * v(fr4)
Xr4 r4 vrefr4 en ibr4 or4 vdd 0 comparator
XLr4a or4 0 0 vddl vddl lr4a sky130_fd_sc_hd__inv_1
XLr4b or4 0 0 vddl vddl lr4b sky130_fd_sc_hd__inv_1
Vfr5 fr5 0 PWL(0 0 150n 0 {150n + 64*@T0@} 2)
Br5 r5 0 V = v(vrefr5) * v(fr5)
Xr5 r5 vrefr5 en ibr5 or5 vdd 0 comparator
XLr5a or5 0 0 vddl vddl lr5a sky130_fd_sc_hd__inv_1
XLr5b or5 0 0 vddl vddl lr5b sky130_fd_sc_hd__inv_1
Vfr6 fr6 0 PWL(0 0 150n 0 {150n + 128*@T0@} 2)
Br6 r6 0 V = v(vrefr6) * v(fr6)
Xr6 r6 vrefr6 en ibr6 or6 vdd 0 comparator
XLr6a or6 0 0 vddl vddl lr6a sky130_fd_sc_hd__inv_1
XLr6b or6 0 0 vddl vddl lr6b sky130_fd_sc_hd__inv_1
Vfr7 fr7 0 PWL(0 0 150n 0 {150n + 256*@T0@} 2)
Br7 r7 0 V = v(vrefr7) * v(fr7)
Xr7 r7 vrefr7 en ibr7 or7 vdd 0 comparator
XLr7a or7 0 0 vddl vddl lr7a sky130_fd_sc_hd__inv_1
XLr7b or7 0 0 vddl vddl lr7b sky130_fd_sc_hd__inv_1
Vo5 d5 0 PWL(0 -0.05 150n -0.05 150.1n 0.005)
Bo5 s5 0 V = v(vrefo5) + v(d5)
Xo5 s5 vrefo5 en ibo5 oo5 vdd 0 comparator
XLo5a oo5 0 0 vddl vddl lo5a sky130_fd_sc_hd__inv_1
XLo5b oo5 0 0 vddl vddl lo5b sky130_fd_sc_hd__inv_1
Vo10 d10 0 PWL(0 -0.05 150n -0.05 150.1n 0.01)
Bo10 s10 0 V = v(vrefo10) + v(d10)
Xo10 s10 vrefo10 en ibo10 oo10 vdd 0 comparator
XLo10a oo10 0 0 vddl vddl lo10a sky130_fd_sc_hd__inv_1
XLo10b oo10 0 0 vddl vddl lo10b sky130_fd_sc_hd__inv_1
Vo20 d20 0 PWL(0 -0.05 150n -0.05 150.1n 0.02)
Bo20 s20 0 V = v(vrefo20) + v(d20)
Xo20 s20 vrefo20 en ibo20 oo20 vdd 0 comparator
XLo20a oo20 0 0 vddl vddl lo20a sky130_fd_sc_hd__inv_1
XLo20b oo20 0 0 vddl vddl lo20b sky130_fd_sc_hd__inv_1
Vo50 d50 0 PWL(0 -0.05 150n -0.05 150.1n 0.05)
Bo50 s50 0 V = v(vrefo50) + v(d50)
Xo50 s50 vrefo50 en ibo50 oo50 vdd 0 comparator
XLo50a oo50 0 0 vddl vddl lo50a sky130_fd_sc_hd__inv_1
XLo50b oo50 0 0 vddl vddl lo50b sky130_fd_sc_hd__inv_1
Vo100 d100 0 PWL(0 -0.05 150n -0.05 150.1n 0.1)
Bo100 s100 0 V = v(vrefo100) + v(d100)
Xo100 s100 vrefo100 en ibo100 oo100 vdd 0 comparator
XLo100a oo100 0 0 vddl vddl lo100a sky130_fd_sc_hd__inv_1
XLo100b oo100 0 0 vddl vddl lo100b sky130_fd_sc_hd__inv_1
.control
tran 50p 800n 0 50p
meas tran tr0i when v(r0)=v(vrefr0) rise=1
meas tran tr0o when v(or0)=@VMID@ rise=1
let dr0 = tr0o - tr0i
meas tran tr1i when v(r1)=v(vrefr1) rise=1
meas tran tr1o when v(or1)=@VMID@ rise=1
let dr1 = tr1o - tr1i
meas tran tr2i when v(r2)=v(vrefr2) rise=1
meas tran tr2o when v(or2)=@VMID@ rise=1
let dr2 = tr2o - tr2i
meas tran tr3i when v(r3)=v(vrefr3) rise=1
meas tran tr3o when v(or3)=@VMID@ rise=1
let dr3 = tr3o - tr3i
meas tran tr4i when v(r4)=v(vrefr4) rise=1
meas tran tr4o when v(or4)=@VMID@ rise=1
let dr4 = tr4o - tr4i
meas tran tr5i when v(r5)=v(vrefr5) rise=1
meas tran tr5o when v(or5)=@VMID@ rise=1
let dr5 = tr5o - tr5i
meas tran tr6i when v(r6)=v(vrefr6) rise=1
meas tran tr6o when v(or6)=@VMID@ rise=1
let dr6 = tr6o - tr6i
meas tran tr7i when v(r7)=v(vrefr7) rise=1
meas tran tr7o when v(or7)=@VMID@ rise=1
let dr7 = tr7o - tr7i
meas tran to5i when v(s5)=v(vrefo5) rise=1
meas tran to5o when v(oo5)=@VMID@ rise=1
let do5 = to5o - to5i
meas tran to10i when v(s10)=v(vrefo10) rise=1
meas tran to10o when v(oo10)=@VMID@ rise=1
let do10 = to10o - to10i
meas tran to20i when v(s20)=v(vrefo20) rise=1
meas tran to20o when v(oo20)=@VMID@ rise=1
let do20 = to20o - to20i
meas tran to50i when v(s50)=v(vrefo50) rise=1
meas tran to50o when v(oo50)=@VMID@ rise=1
let do50 = to50o - to50i
meas tran to100i when v(s100)=v(vrefo100) rise=1
meas tran to100o when v(oo100)=@VMID@ rise=1
let do100 = to100o - to100i
meas tran teni when v(en)=@VMID@ rise=1
let hv = vector(5)
let wb5 = time lt to5i
let ob5 = vecmax(v(oo5) * wb5 - 10 * (1 - wb5))
let wh5 = (time gt teni) * wb5
let hv[0] = vecmax(v(oo5) * wh5 - 10 * (1 - wh5))
let wb10 = time lt to10i
let ob10 = vecmax(v(oo10) * wb10 - 10 * (1 - wb10))
let wh10 = (time gt teni) * wb10
let hv[1] = vecmax(v(oo10) * wh10 - 10 * (1 - wh10))
let wb20 = time lt to20i
let ob20 = vecmax(v(oo20) * wb20 - 10 * (1 - wb20))
let wh20 = (time gt teni) * wb20
let hv[2] = vecmax(v(oo20) * wh20 - 10 * (1 - wh20))
let wb50 = time lt to50i
let ob50 = vecmax(v(oo50) * wb50 - 10 * (1 - wb50))
let wh50 = (time gt teni) * wb50
let hv[3] = vecmax(v(oo50) * wh50 - 10 * (1 - wh50))
let wb100 = time lt to100i
let ob100 = vecmax(v(oo100) * wb100 - 10 * (1 - wb100))
let wh100 = (time gt teni) * wb100
let hv[4] = vecmax(v(oo100) * wh100 - 10 * (1 - wh100))
let held = vecmax(hv)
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
echo "RESULT indep_out_before_crossing_5mV $&ob5"
echo "RESULT indep_out_before_crossing_10mV $&ob10"
echo "RESULT indep_out_before_crossing_20mV $&ob20"
echo "RESULT indep_out_before_crossing_50mV $&ob50"
echo "RESULT indep_out_before_crossing_100mV $&ob100"
echo "RESULT indep_out_while_below_after_enable $&held"
.endc
.end
