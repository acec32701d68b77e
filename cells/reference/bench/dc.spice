* dc: the reference's outputs at the corner, at 1.62, 1.8 and 1.98 V.
* EN rises at 10 ns; each figure is read 20 us later, in a transient run (so
* that a state the reference cannot start into from EN is never read; the
* core's slowest time constant is near 1.2 us, and 20 us is 16 of them).
* Loads: each comparator leg IBK1, IBK2 into the comparator's bias diode (an
* nfet W=1 L=1, as in the comparator cell); PB and PBC drive a source
* stand-in (bench/standin.inc) whose output is held at half the threshold.
* Figures, for S = 1v62, 1v80, 1v98:
*   vref_S       VREF
*   ichg_S       the stand-in's current (the bus charge current)
*   icmp1_S, icmp2_S  the two comparator bias currents
*   t0_S         T0 = VREF x Cu / ichg, Cu the budget's unit capacitor (8.68 fF)
*   t0_high_S    T0 / T0nom - 1; t0_low_S  1 - T0 / T0nom  (T0nom = 1 us / 256)
*   ratio_S      icmp1 / ichg
*   supply_S     the reference's own supply current (its two comparator legs
*                included, the stand-in's current not: it has its own supply)
* active_current = supply_1v80; idle_current: EN low, 1.8 V (operating point).
* t0_mim_1v80: T0 with a real unit capacitor, a cap_mim_m3_1 of W = L =
*   1.935 um (8.69 fF at the nominal capacitor parameters) measured in the
*   same run (charged by 1 uA for 10 ns): at the kit's capacitor corners
*   (hh_27, ll_27: FETs at tt) it gives T0 there; printed, not judged (the
*   capacitor corners are outside the specification's corner set).
.option method=gear
VDD  vdd  0 @VDD@
VDDS vdds 0 @VDD@
VENX enx 0 PWL(0 0 10n 0 10.1n 1)
BEN  en 0 V = v(vdd) * v(enx)
XREF en vref pb pbc ibk1 ibk2 vdd 0 reference
V1 ibk1 k1 0
XD1 k1 k1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
V2 ibk2 k2 0
XD2 k2 k2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
.include @CELLS@/reference/bench/standin.inc
VSRC vdds vs 0
VBUS bus 0 {@VREF@/2}
VDUM dum 0 {@VREF@/2}
VSEL sel 0 0
XS pb pbc sel vdds bus dum vs vdds standin
* the unit capacitor, charged by a bench current for 10 ns
XCU cu 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
ICU 0 cu PWL(0 0 100n 0 100.01n 1u 110n 1u 110.01n 0)
* (a 1e15 ohm path keeps the node defined: 8.7 s against the 100 ns read)
RCU cu 0 1e15
.control
op
let idle = -i(VDD)
echo "RESULT idle_current $&idle"
* ---- 1.62 V
alter VDD dc=1.62
alter VDDS dc=1.62
tran 5n 20.01u 0 10n
meas tran vr find v(vref) at=20u
meas tran ic find i(VSRC) at=20u
meas tran i1 find i(V1) at=20u
meas tran i2 find i(V2) at=20u
meas tran is find i(VDD) at=20u
let t0 = vr * @CU@ / ic
let hi = t0 / @T0@ - 1
let lo = 1 - t0 / @T0@
let ra = i1 / ic
let su = -is
echo "RESULT vref_1v62 $&vr"
echo "RESULT ichg_1v62 $&ic"
echo "RESULT icmp1_1v62 $&i1"
echo "RESULT icmp2_1v62 $&i2"
echo "RESULT t0_1v62 $&t0"
echo "RESULT t0_high_1v62 $&hi"
echo "RESULT t0_low_1v62 $&lo"
echo "RESULT ratio_1v62 $&ra"
echo "RESULT supply_1v62 $&su"
* ---- 1.8 V
alter VDD dc=1.8
alter VDDS dc=1.8
tran 5n 20.01u 0 10n
meas tran vr find v(vref) at=20u
meas tran ic find i(VSRC) at=20u
meas tran i1 find i(V1) at=20u
meas tran i2 find i(V2) at=20u
meas tran is find i(VDD) at=20u
let t0 = vr * @CU@ / ic
let hi = t0 / @T0@ - 1
let lo = 1 - t0 / @T0@
let ra = i1 / ic
let su = -is
echo "RESULT vref_1v80 $&vr"
echo "RESULT ichg_1v80 $&ic"
echo "RESULT icmp1_1v80 $&i1"
echo "RESULT icmp2_1v80 $&i2"
echo "RESULT t0_1v80 $&t0"
echo "RESULT t0_high_1v80 $&hi"
echo "RESULT t0_low_1v80 $&lo"
echo "RESULT ratio_1v80 $&ra"
echo "RESULT supply_1v80 $&su"
echo "RESULT active_current $&su"
meas tran vcu find v(cu) at=200n
let cunit = 1e-6 * 10e-9 / vcu
let t0m = vr * cunit / ic
echo "RESULT t0_mim_1v80 $&t0m"
* ---- 1.98 V
alter VDD dc=1.98
alter VDDS dc=1.98
tran 5n 20.01u 0 10n
meas tran vr find v(vref) at=20u
meas tran ic find i(VSRC) at=20u
meas tran i1 find i(V1) at=20u
meas tran i2 find i(V2) at=20u
meas tran is find i(VDD) at=20u
let t0 = vr * @CU@ / ic
let hi = t0 / @T0@ - 1
let lo = 1 - t0 / @T0@
let ra = i1 / ic
let su = -is
echo "RESULT vref_1v98 $&vr"
echo "RESULT ichg_1v98 $&ic"
echo "RESULT icmp1_1v98 $&i1"
echo "RESULT icmp2_1v98 $&i2"
echo "RESULT t0_1v98 $&t0"
echo "RESULT t0_high_1v98 $&hi"
echo "RESULT t0_low_1v98 $&lo"
echo "RESULT ratio_1v98 $&ra"
echo "RESULT supply_1v98 $&su"
.endc
.end
