* indep_dc: an independent measurement of the reference's dc bench figures,
* to compare with the dc bench (tests/test_design.tcl).
* One transient run holds a pair of reference copies for each supply (1.62,
* 1.8, 1.98 V; each pair on its own supplies; the bench alters one supply
* between runs), a third copy at 1.8 V for the real unit capacitor, and a
* copy held disabled for the idle current. Each
* copy has the bench's loads: its legs IBK1 and IBK2 into an nfet diode
* (W=1 L=1), PB and PBC into one source stand-in (bench/standin.inc).
* EN rises at 10 ns. The bench reads its figures at the instant 20 us;
* here they are averages over 19.95 to 20.05 us (a window centred on 20 us,
* so that a reference still drifting there reads the same to first order).
*  - VREF: the average of v(VREF).
*  - the leg currents: read at each diode's VSS side (its source on a 0 V
*    source; the bench reads them at the IBK side).
*  - the charge current: copy A's stand-in, its output held at VREF/2 as in
*    the bench, read at its OUT pin (the bench: at the stand-in's VS pin).
*  - the supply current: read at copy A's VSS pin, plus its two leg currents
*    (they leave the reference by IBK1 and IBK2 and return to ground through
*    the diodes, not through VSS); the bench reads it at the VDD pin.
*    active_current: the same at 1.8 V.
*  - T0 timed directly: copy B's stand-in charges a capacitor of 32 unit
*    capacitors (32 Cu) from 0 V, released by an ideal switch at
*    20 us - 16 T0 (nominal T0: the ramp is centred on 20 us); T0 is the time
*    from the release to v(bus) = v(VREF), over 32. The bench computes
*    VREF x Cu / the current at one output voltage (VREF/2). By construction
*    the two differ by (a) the stand-in's output conductance over the ramp:
*    the ramp's current runs from its value at 0 V to its value at VREF (for
*    a current linear in the output voltage the mean of 1/I over the ramp is
*    1/I(VREF/2) to second order); printed as indep_ichg_swing_S, (I(0) -
*    I(VREF)) / I(VREF/2), copy A's stand-in held at 0 V from 20.1 us and at
*    VREF from 20.2 us, and indep_ichg_ramp_S, copy B's mean current over its
*    ramp; (b) the capacitance on the ramp's node besides the 32 Cu (the
*    stand-in's own drain on OUT, a few fF: about 1 % of 32 Cu, making the
*    timed T0 longer); (c) a reference still drifting at 20 us (the ramp
*    spans 20 us +- 16 T0 nominal); (d) the stand-in's inner nodes, low while
*    its output sat at 0 V, charging at the release. On the version of this
*    writing the swing (a) was 0.1 to 0.2 %, the ramp's mean current 1.4 %
*    below the held current ((b) and (d)), and the timed T0 1.3 to 1.9 %
*    longer than the bench's, in both views. tests/test_design.tcl compares
*    T0 within 5 %.
*  - t0_high and t0_low from the timed T0 and T0 nominal (@T0@).
*  - t0_mim_1v80: T0 timed the same way at 1.8 V on copy C, its stand-in
*    charging 32 real unit capacitors (32 instances of cap_mim_m3_1, W = L
*    = 1.935 um; MF=32 on one instance gave one unit's capacitance) in place
*    of 32 Cu (the bench: VREF x the unit's capacitance, read by charging it
*    with a known current, / the charge current).
*  - idle current: EN low, a DC sweep of that copy's supply over 1.62, 1.8
*    and 1.98 V, read at its VSS pin plus its legs, at the 1.8 V point (the
*    bench: an operating point read at the VDD pin). Default gmin, as in the
*    bench.
* Integration: gear, as in the bench (the trapezoidal rule rings after EN).
.option method=gear
.include @CELLS@/reference/bench/standin.inc
.model swr sw vt=0.5 vh=0 ron=1 roff=1e15
.param trel={20u - 16*@T0@}
VREL rel 0 PWL(0 1 {trel} 1 {trel + 0.1p} 0)
* copy A's hold: VREF/2 to 20.1 us, 0 V to 20.2 us, VREF after
VH h 0 PWL(0 {@VREF@/2} 20.1u {@VREF@/2} 20.1001u 0 20.2u 0 20.2001u @VREF@)
VHD hd 0 {@VREF@/2}
* ---- 1.62 V: copy A (readings at the pins), copy B (T0 timed)
VDD1 vdd1 0 1.62
VDS1 vds1 0 1.62
VEN1 en1 0 PWL(0 0 10n 0 10.1n 1.62)
XRA1 en1 vra1 pba1 pbca1 ia1 ib1 vdd1 vss1 reference
VSS1 vss1 0 0
XDA1 ia1 ia1 sa1 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA1 sa1 0 0
XDB1 ib1 ib1 sb1 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB1 sb1 0 0
XSA1 pba1 pbca1 0 vds1 oa1 hd vds1 vds1 standin
VOA1 oa1 h 0
XRB1 en1 vrb1 pbb1 pbcb1 ja1 jb1 vdd1 0 reference
XEA1 ja1 ja1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XEB1 jb1 jb1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XSB1 pbb1 pbcb1 0 vds1 ob1 hd vds1 vds1 standin
VOB1 ob1 cb1 0
CB1 cb1 0 {32*@CU@}
SR1 cb1 0 rel 0 swr
* ---- 1.8 V: copy A (readings at the pins), copy B (T0 timed)
VDD2 vdd2 0 1.8
VDS2 vds2 0 1.8
VEN2 en2 0 PWL(0 0 10n 0 10.1n 1.8)
XRA2 en2 vra2 pba2 pbca2 ia2 ib2 vdd2 vss2 reference
VSS2 vss2 0 0
XDA2 ia2 ia2 sa2 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA2 sa2 0 0
XDB2 ib2 ib2 sb2 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB2 sb2 0 0
XSA2 pba2 pbca2 0 vds2 oa2 hd vds2 vds2 standin
VOA2 oa2 h 0
XRB2 en2 vrb2 pbb2 pbcb2 ja2 jb2 vdd2 0 reference
XEA2 ja2 ja2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XEB2 jb2 jb2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XSB2 pbb2 pbcb2 0 vds2 ob2 hd vds2 vds2 standin
VOB2 ob2 cb2 0
CB2 cb2 0 {32*@CU@}
SR2 cb2 0 rel 0 swr
* ---- 1.98 V: copy A (readings at the pins), copy B (T0 timed)
VDD3 vdd3 0 1.98
VDS3 vds3 0 1.98
VEN3 en3 0 PWL(0 0 10n 0 10.1n 1.98)
XRA3 en3 vra3 pba3 pbca3 ia3 ib3 vdd3 vss3 reference
VSS3 vss3 0 0
XDA3 ia3 ia3 sa3 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA3 sa3 0 0
XDB3 ib3 ib3 sb3 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB3 sb3 0 0
XSA3 pba3 pbca3 0 vds3 oa3 hd vds3 vds3 standin
VOA3 oa3 h 0
XRB3 en3 vrb3 pbb3 pbcb3 ja3 jb3 vdd3 0 reference
XEA3 ja3 ja3 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XEB3 jb3 jb3 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XSB3 pbb3 pbcb3 0 vds3 ob3 hd vds3 vds3 standin
VOB3 ob3 cb3 0
CB3 cb3 0 {32*@CU@}
SR3 cb3 0 rel 0 swr
* ---- 1.8 V: copy C (T0 timed on 32 real unit capacitors)
XRC en2 vrc pbcc pbccc jca jcb vdd2 0 reference
XECA jca jca 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XECB jcb jcb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XSC pbcc pbccc 0 vds2 oc hd vds2 vds2 standin
VOC oc cc 0
XCM1 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM2 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM3 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM4 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM5 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM6 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM7 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM8 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM9 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM10 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM11 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM12 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM13 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM14 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM15 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM16 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM17 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM18 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM19 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM20 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM21 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM22 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM23 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM24 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM25 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM26 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM27 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM28 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM29 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM30 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM31 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
XCM32 cc 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
SRC cc 0 rel 0 swr
* ---- copy 0: held disabled (EN at 0 V), 1.8 V, swept in the DC analysis
VDD0 vdd0 0 1.8
VDS0 vds0 0 1.8
XR0 0 vr0 pb0 pbc0 ia0 ib0 vdd0 vss0 reference
VSS0 vss0 0 0
XDA0 ia0 ia0 sa0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA0 sa0 0 0
XDB0 ib0 ib0 sb0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB0 sb0 0 0
XS0 pb0 pbc0 0 vds0 o0 hd vds0 vds0 standin
VO0 o0 hd 0
.control
dc VDD0 1.62 1.98 0.18
let iidle = i(VSS0)[1] + i(VLA0)[1] + i(VLB0)[1]
echo "RESULT indep_idle_current $&iidle"
tran 5n 20.3u 0 5n
let n = 1
foreach s 1v62 1v80 1v98
  meas tran vr avg v(vra$&n) from=19.95u to=20.05u
  meas tran ic avg i(VOA$&n) from=19.95u to=20.05u
  meas tran i1 avg i(VLA$&n) from=19.95u to=20.05u
  meas tran i2 avg i(VLB$&n) from=19.95u to=20.05u
  meas tran iss avg i(VSS$&n) from=19.95u to=20.05u
  meas tran tc when v(cb$&n)=v(vrb$&n) rise=1 td=19.9u
  let trel = 20e-6 - 16*@T0@
  let t0 = (tc - trel) / 32
  meas tran ir avg i(VOB$&n) from=$&trel to=$&tc
  let hi = t0 / @T0@ - 1
  let lo = 1 - t0 / @T0@
  let su = iss + i1 + i2
  meas tran ic0 avg i(VOA$&n) from=20.15u to=20.2u
  meas tran icv avg i(VOA$&n) from=20.25u to=20.3u
  let sw = (ic0 - icv) / ic
  echo "RESULT indep_vref_$s $&vr"
  echo "RESULT indep_ichg_$s $&ic"
  echo "RESULT indep_icmp1_$s $&i1"
  echo "RESULT indep_icmp2_$s $&i2"
  echo "RESULT indep_t0_$s $&t0"
  echo "RESULT indep_t0_high_$s $&hi"
  echo "RESULT indep_t0_low_$s $&lo"
  echo "RESULT indep_supply_$s $&su"
  echo "RESULT indep_ichg_ramp_$s $&ir"
  echo "RESULT indep_ichg_swing_$s $&sw"
  if n eq 2
    echo "RESULT indep_active_current $&su"
  end
  let n = n + 1
end
meas tran tc when v(cc)=v(vrc) rise=1 td=19.9u
let trel = 20e-6 - 16*@T0@
let t0m = (tc - trel) / 32
echo "RESULT indep_t0_mim_1v80 $&t0m"
.endc
.end
