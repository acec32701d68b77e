* mc: a 40-sample mismatch run of the reference at the corner: the kit's
* mismatch section of the corner (tt_mm, ss_mm, ff_mm), seed fixed by
* '.option seed=1' with the kit's start-up file (flow/sim.tcl copies it).
* Forty copies of the reference, each with its own loads, in one run: every
* device instance gets its own draw, so copy K is sample K.
* Loads of each copy: the two comparator bias diodes (nfet W=1 L=1) and a
* source stand-in (bench/standin.inc: nine units, each its own instance and
* so its own mismatch draw), whose own mismatch is included in the figures:
* T0 is what a bus source of the stand-in's units sees, its units' mismatch
* beside the reference's. (Until the bench read every unit on its own, the
* stand-in was one instance of 64 in parallel with `m=`, which the kit gives
* one draw of one unit's size.)
* Per sample K (1..40), at the operating point with EN high (the
* reference's own settling takes tens of microseconds: the enable bench). The self-biased core has a
* second solution, the zero-current state, which the operating point may
* land on for some copy: each copy must read a charge current above 20 nA
* a unit (1 % of the budget's 2 uA source, as in the dc bench); a copy that
* does not prints an ERROR line (no RESULT; the judge takes it for an
* ngspice failure) and none of its figures (missing: the sigmas then fail
* too).
*   t0_sK      VREF x Cu / the stand-in's current
*   vref_sK    VREF
*   ichg_sK    the stand-in's current
*   leg_sK     IBK1 / IBK2 (the two comparators' bias currents)
* The checker derives from them (spec/cells/reference.tcl) the relative
* sigma of T0, VREF, the charge current and the leg ratio.
*@mismatch
.option seed=1
VDD  vdd  0 @VDD@
VDDS vdds 0 @VDD@
VEN  en 0 @VDD@
VBUS bus 0 {@VREF@/2}
VSEL sel 0 0
.include @CELLS@/reference/bench/standin.inc
XREF1 en vref1 pb1 pbc1 ib1a ib1b vdd 0 reference
VA1 ib1a k1a 0
XDA1 k1a k1a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB1 ib1b k1b 0
XDB1 k1b k1b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS1 vdds vs1 0
XS1 pb1 pbc1 sel vdds bus bus vs1 vdds standin
XREF2 en vref2 pb2 pbc2 ib2a ib2b vdd 0 reference
VA2 ib2a k2a 0
XDA2 k2a k2a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB2 ib2b k2b 0
XDB2 k2b k2b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS2 vdds vs2 0
XS2 pb2 pbc2 sel vdds bus bus vs2 vdds standin
XREF3 en vref3 pb3 pbc3 ib3a ib3b vdd 0 reference
VA3 ib3a k3a 0
XDA3 k3a k3a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB3 ib3b k3b 0
XDB3 k3b k3b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS3 vdds vs3 0
XS3 pb3 pbc3 sel vdds bus bus vs3 vdds standin
XREF4 en vref4 pb4 pbc4 ib4a ib4b vdd 0 reference
VA4 ib4a k4a 0
XDA4 k4a k4a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB4 ib4b k4b 0
XDB4 k4b k4b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS4 vdds vs4 0
XS4 pb4 pbc4 sel vdds bus bus vs4 vdds standin
XREF5 en vref5 pb5 pbc5 ib5a ib5b vdd 0 reference
VA5 ib5a k5a 0
XDA5 k5a k5a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB5 ib5b k5b 0
XDB5 k5b k5b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS5 vdds vs5 0
XS5 pb5 pbc5 sel vdds bus bus vs5 vdds standin
XREF6 en vref6 pb6 pbc6 ib6a ib6b vdd 0 reference
VA6 ib6a k6a 0
XDA6 k6a k6a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB6 ib6b k6b 0
XDB6 k6b k6b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS6 vdds vs6 0
XS6 pb6 pbc6 sel vdds bus bus vs6 vdds standin
XREF7 en vref7 pb7 pbc7 ib7a ib7b vdd 0 reference
VA7 ib7a k7a 0
XDA7 k7a k7a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB7 ib7b k7b 0
XDB7 k7b k7b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS7 vdds vs7 0
XS7 pb7 pbc7 sel vdds bus bus vs7 vdds standin
XREF8 en vref8 pb8 pbc8 ib8a ib8b vdd 0 reference
VA8 ib8a k8a 0
XDA8 k8a k8a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB8 ib8b k8b 0
XDB8 k8b k8b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS8 vdds vs8 0
XS8 pb8 pbc8 sel vdds bus bus vs8 vdds standin
XREF9 en vref9 pb9 pbc9 ib9a ib9b vdd 0 reference
VA9 ib9a k9a 0
XDA9 k9a k9a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB9 ib9b k9b 0
XDB9 k9b k9b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS9 vdds vs9 0
XS9 pb9 pbc9 sel vdds bus bus vs9 vdds standin
XREF10 en vref10 pb10 pbc10 ib10a ib10b vdd 0 reference
VA10 ib10a k10a 0
XDA10 k10a k10a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB10 ib10b k10b 0
XDB10 k10b k10b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS10 vdds vs10 0
XS10 pb10 pbc10 sel vdds bus bus vs10 vdds standin
XREF11 en vref11 pb11 pbc11 ib11a ib11b vdd 0 reference
VA11 ib11a k11a 0
XDA11 k11a k11a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB11 ib11b k11b 0
XDB11 k11b k11b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS11 vdds vs11 0
XS11 pb11 pbc11 sel vdds bus bus vs11 vdds standin
XREF12 en vref12 pb12 pbc12 ib12a ib12b vdd 0 reference
VA12 ib12a k12a 0
XDA12 k12a k12a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB12 ib12b k12b 0
XDB12 k12b k12b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS12 vdds vs12 0
XS12 pb12 pbc12 sel vdds bus bus vs12 vdds standin
XREF13 en vref13 pb13 pbc13 ib13a ib13b vdd 0 reference
VA13 ib13a k13a 0
XDA13 k13a k13a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB13 ib13b k13b 0
XDB13 k13b k13b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS13 vdds vs13 0
XS13 pb13 pbc13 sel vdds bus bus vs13 vdds standin
XREF14 en vref14 pb14 pbc14 ib14a ib14b vdd 0 reference
VA14 ib14a k14a 0
XDA14 k14a k14a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB14 ib14b k14b 0
XDB14 k14b k14b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS14 vdds vs14 0
XS14 pb14 pbc14 sel vdds bus bus vs14 vdds standin
XREF15 en vref15 pb15 pbc15 ib15a ib15b vdd 0 reference
VA15 ib15a k15a 0
XDA15 k15a k15a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB15 ib15b k15b 0
XDB15 k15b k15b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS15 vdds vs15 0
XS15 pb15 pbc15 sel vdds bus bus vs15 vdds standin
XREF16 en vref16 pb16 pbc16 ib16a ib16b vdd 0 reference
VA16 ib16a k16a 0
XDA16 k16a k16a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB16 ib16b k16b 0
XDB16 k16b k16b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS16 vdds vs16 0
XS16 pb16 pbc16 sel vdds bus bus vs16 vdds standin
XREF17 en vref17 pb17 pbc17 ib17a ib17b vdd 0 reference
VA17 ib17a k17a 0
XDA17 k17a k17a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB17 ib17b k17b 0
XDB17 k17b k17b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS17 vdds vs17 0
XS17 pb17 pbc17 sel vdds bus bus vs17 vdds standin
XREF18 en vref18 pb18 pbc18 ib18a ib18b vdd 0 reference
VA18 ib18a k18a 0
XDA18 k18a k18a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB18 ib18b k18b 0
XDB18 k18b k18b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS18 vdds vs18 0
XS18 pb18 pbc18 sel vdds bus bus vs18 vdds standin
XREF19 en vref19 pb19 pbc19 ib19a ib19b vdd 0 reference
VA19 ib19a k19a 0
XDA19 k19a k19a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB19 ib19b k19b 0
XDB19 k19b k19b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS19 vdds vs19 0
XS19 pb19 pbc19 sel vdds bus bus vs19 vdds standin
XREF20 en vref20 pb20 pbc20 ib20a ib20b vdd 0 reference
VA20 ib20a k20a 0
XDA20 k20a k20a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB20 ib20b k20b 0
XDB20 k20b k20b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS20 vdds vs20 0
XS20 pb20 pbc20 sel vdds bus bus vs20 vdds standin
XREF21 en vref21 pb21 pbc21 ib21a ib21b vdd 0 reference
VA21 ib21a k21a 0
XDA21 k21a k21a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB21 ib21b k21b 0
XDB21 k21b k21b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS21 vdds vs21 0
XS21 pb21 pbc21 sel vdds bus bus vs21 vdds standin
XREF22 en vref22 pb22 pbc22 ib22a ib22b vdd 0 reference
VA22 ib22a k22a 0
XDA22 k22a k22a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB22 ib22b k22b 0
XDB22 k22b k22b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS22 vdds vs22 0
XS22 pb22 pbc22 sel vdds bus bus vs22 vdds standin
XREF23 en vref23 pb23 pbc23 ib23a ib23b vdd 0 reference
VA23 ib23a k23a 0
XDA23 k23a k23a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB23 ib23b k23b 0
XDB23 k23b k23b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS23 vdds vs23 0
XS23 pb23 pbc23 sel vdds bus bus vs23 vdds standin
XREF24 en vref24 pb24 pbc24 ib24a ib24b vdd 0 reference
VA24 ib24a k24a 0
XDA24 k24a k24a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB24 ib24b k24b 0
XDB24 k24b k24b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS24 vdds vs24 0
XS24 pb24 pbc24 sel vdds bus bus vs24 vdds standin
XREF25 en vref25 pb25 pbc25 ib25a ib25b vdd 0 reference
VA25 ib25a k25a 0
XDA25 k25a k25a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB25 ib25b k25b 0
XDB25 k25b k25b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS25 vdds vs25 0
XS25 pb25 pbc25 sel vdds bus bus vs25 vdds standin
XREF26 en vref26 pb26 pbc26 ib26a ib26b vdd 0 reference
VA26 ib26a k26a 0
XDA26 k26a k26a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB26 ib26b k26b 0
XDB26 k26b k26b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS26 vdds vs26 0
XS26 pb26 pbc26 sel vdds bus bus vs26 vdds standin
XREF27 en vref27 pb27 pbc27 ib27a ib27b vdd 0 reference
VA27 ib27a k27a 0
XDA27 k27a k27a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB27 ib27b k27b 0
XDB27 k27b k27b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS27 vdds vs27 0
XS27 pb27 pbc27 sel vdds bus bus vs27 vdds standin
XREF28 en vref28 pb28 pbc28 ib28a ib28b vdd 0 reference
VA28 ib28a k28a 0
XDA28 k28a k28a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB28 ib28b k28b 0
XDB28 k28b k28b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS28 vdds vs28 0
XS28 pb28 pbc28 sel vdds bus bus vs28 vdds standin
XREF29 en vref29 pb29 pbc29 ib29a ib29b vdd 0 reference
VA29 ib29a k29a 0
XDA29 k29a k29a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB29 ib29b k29b 0
XDB29 k29b k29b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS29 vdds vs29 0
XS29 pb29 pbc29 sel vdds bus bus vs29 vdds standin
XREF30 en vref30 pb30 pbc30 ib30a ib30b vdd 0 reference
VA30 ib30a k30a 0
XDA30 k30a k30a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB30 ib30b k30b 0
XDB30 k30b k30b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS30 vdds vs30 0
XS30 pb30 pbc30 sel vdds bus bus vs30 vdds standin
XREF31 en vref31 pb31 pbc31 ib31a ib31b vdd 0 reference
VA31 ib31a k31a 0
XDA31 k31a k31a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB31 ib31b k31b 0
XDB31 k31b k31b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS31 vdds vs31 0
XS31 pb31 pbc31 sel vdds bus bus vs31 vdds standin
XREF32 en vref32 pb32 pbc32 ib32a ib32b vdd 0 reference
VA32 ib32a k32a 0
XDA32 k32a k32a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB32 ib32b k32b 0
XDB32 k32b k32b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS32 vdds vs32 0
XS32 pb32 pbc32 sel vdds bus bus vs32 vdds standin
XREF33 en vref33 pb33 pbc33 ib33a ib33b vdd 0 reference
VA33 ib33a k33a 0
XDA33 k33a k33a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB33 ib33b k33b 0
XDB33 k33b k33b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS33 vdds vs33 0
XS33 pb33 pbc33 sel vdds bus bus vs33 vdds standin
XREF34 en vref34 pb34 pbc34 ib34a ib34b vdd 0 reference
VA34 ib34a k34a 0
XDA34 k34a k34a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB34 ib34b k34b 0
XDB34 k34b k34b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS34 vdds vs34 0
XS34 pb34 pbc34 sel vdds bus bus vs34 vdds standin
XREF35 en vref35 pb35 pbc35 ib35a ib35b vdd 0 reference
VA35 ib35a k35a 0
XDA35 k35a k35a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB35 ib35b k35b 0
XDB35 k35b k35b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS35 vdds vs35 0
XS35 pb35 pbc35 sel vdds bus bus vs35 vdds standin
XREF36 en vref36 pb36 pbc36 ib36a ib36b vdd 0 reference
VA36 ib36a k36a 0
XDA36 k36a k36a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB36 ib36b k36b 0
XDB36 k36b k36b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS36 vdds vs36 0
XS36 pb36 pbc36 sel vdds bus bus vs36 vdds standin
XREF37 en vref37 pb37 pbc37 ib37a ib37b vdd 0 reference
VA37 ib37a k37a 0
XDA37 k37a k37a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB37 ib37b k37b 0
XDB37 k37b k37b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS37 vdds vs37 0
XS37 pb37 pbc37 sel vdds bus bus vs37 vdds standin
XREF38 en vref38 pb38 pbc38 ib38a ib38b vdd 0 reference
VA38 ib38a k38a 0
XDA38 k38a k38a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB38 ib38b k38b 0
XDB38 k38b k38b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS38 vdds vs38 0
XS38 pb38 pbc38 sel vdds bus bus vs38 vdds standin
XREF39 en vref39 pb39 pbc39 ib39a ib39b vdd 0 reference
VA39 ib39a k39a 0
XDA39 k39a k39a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB39 ib39b k39b 0
XDB39 k39b k39b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS39 vdds vs39 0
XS39 pb39 pbc39 sel vdds bus bus vs39 vdds standin
XREF40 en vref40 pb40 pbc40 ib40a ib40b vdd 0 reference
VA40 ib40a k40a 0
XDA40 k40a k40a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB40 ib40b k40b 0
XDB40 k40b k40b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS40 vdds vs40 0
XS40 pb40 pbc40 sel vdds bus bus vs40 vdds standin
.control
op
let vr1 = v(vref1)
let ic1 = i(VS1)
let ia1 = i(VA1)
let ib1 = i(VB1)
let ich = ic1
if ich > 20e-9
  let t0 = vr1 * @CU@ / ich
  let leg = ia1 / ib1
  echo "RESULT t0_s1 $&t0"
  echo "RESULT vref_s1 $&vr1"
  echo "RESULT ichg_s1 $&ich"
  echo "RESULT leg_s1 $&leg"
else
  echo "ERROR: copy 1 is off at the operating point (vref $&vr1 V, ichg $&ich A): the zero-current state; no figures for sample 1"
end
let vr2 = v(vref2)
let ic2 = i(VS2)
let ia2 = i(VA2)
let ib2 = i(VB2)
let ich = ic2
if ich > 20e-9
  let t0 = vr2 * @CU@ / ich
  let leg = ia2 / ib2
  echo "RESULT t0_s2 $&t0"
  echo "RESULT vref_s2 $&vr2"
  echo "RESULT ichg_s2 $&ich"
  echo "RESULT leg_s2 $&leg"
else
  echo "ERROR: copy 2 is off at the operating point (vref $&vr2 V, ichg $&ich A): the zero-current state; no figures for sample 2"
end
let vr3 = v(vref3)
let ic3 = i(VS3)
let ia3 = i(VA3)
let ib3 = i(VB3)
let ich = ic3
if ich > 20e-9
  let t0 = vr3 * @CU@ / ich
  let leg = ia3 / ib3
  echo "RESULT t0_s3 $&t0"
  echo "RESULT vref_s3 $&vr3"
  echo "RESULT ichg_s3 $&ich"
  echo "RESULT leg_s3 $&leg"
else
  echo "ERROR: copy 3 is off at the operating point (vref $&vr3 V, ichg $&ich A): the zero-current state; no figures for sample 3"
end
let vr4 = v(vref4)
let ic4 = i(VS4)
let ia4 = i(VA4)
let ib4 = i(VB4)
let ich = ic4
if ich > 20e-9
  let t0 = vr4 * @CU@ / ich
  let leg = ia4 / ib4
  echo "RESULT t0_s4 $&t0"
  echo "RESULT vref_s4 $&vr4"
  echo "RESULT ichg_s4 $&ich"
  echo "RESULT leg_s4 $&leg"
else
  echo "ERROR: copy 4 is off at the operating point (vref $&vr4 V, ichg $&ich A): the zero-current state; no figures for sample 4"
end
let vr5 = v(vref5)
let ic5 = i(VS5)
let ia5 = i(VA5)
let ib5 = i(VB5)
let ich = ic5
if ich > 20e-9
  let t0 = vr5 * @CU@ / ich
  let leg = ia5 / ib5
  echo "RESULT t0_s5 $&t0"
  echo "RESULT vref_s5 $&vr5"
  echo "RESULT ichg_s5 $&ich"
  echo "RESULT leg_s5 $&leg"
else
  echo "ERROR: copy 5 is off at the operating point (vref $&vr5 V, ichg $&ich A): the zero-current state; no figures for sample 5"
end
let vr6 = v(vref6)
let ic6 = i(VS6)
let ia6 = i(VA6)
let ib6 = i(VB6)
let ich = ic6
if ich > 20e-9
  let t0 = vr6 * @CU@ / ich
  let leg = ia6 / ib6
  echo "RESULT t0_s6 $&t0"
  echo "RESULT vref_s6 $&vr6"
  echo "RESULT ichg_s6 $&ich"
  echo "RESULT leg_s6 $&leg"
else
  echo "ERROR: copy 6 is off at the operating point (vref $&vr6 V, ichg $&ich A): the zero-current state; no figures for sample 6"
end
let vr7 = v(vref7)
let ic7 = i(VS7)
let ia7 = i(VA7)
let ib7 = i(VB7)
let ich = ic7
if ich > 20e-9
  let t0 = vr7 * @CU@ / ich
  let leg = ia7 / ib7
  echo "RESULT t0_s7 $&t0"
  echo "RESULT vref_s7 $&vr7"
  echo "RESULT ichg_s7 $&ich"
  echo "RESULT leg_s7 $&leg"
else
  echo "ERROR: copy 7 is off at the operating point (vref $&vr7 V, ichg $&ich A): the zero-current state; no figures for sample 7"
end
let vr8 = v(vref8)
let ic8 = i(VS8)
let ia8 = i(VA8)
let ib8 = i(VB8)
let ich = ic8
if ich > 20e-9
  let t0 = vr8 * @CU@ / ich
  let leg = ia8 / ib8
  echo "RESULT t0_s8 $&t0"
  echo "RESULT vref_s8 $&vr8"
  echo "RESULT ichg_s8 $&ich"
  echo "RESULT leg_s8 $&leg"
else
  echo "ERROR: copy 8 is off at the operating point (vref $&vr8 V, ichg $&ich A): the zero-current state; no figures for sample 8"
end
let vr9 = v(vref9)
let ic9 = i(VS9)
let ia9 = i(VA9)
let ib9 = i(VB9)
let ich = ic9
if ich > 20e-9
  let t0 = vr9 * @CU@ / ich
  let leg = ia9 / ib9
  echo "RESULT t0_s9 $&t0"
  echo "RESULT vref_s9 $&vr9"
  echo "RESULT ichg_s9 $&ich"
  echo "RESULT leg_s9 $&leg"
else
  echo "ERROR: copy 9 is off at the operating point (vref $&vr9 V, ichg $&ich A): the zero-current state; no figures for sample 9"
end
let vr10 = v(vref10)
let ic10 = i(VS10)
let ia10 = i(VA10)
let ib10 = i(VB10)
let ich = ic10
if ich > 20e-9
  let t0 = vr10 * @CU@ / ich
  let leg = ia10 / ib10
  echo "RESULT t0_s10 $&t0"
  echo "RESULT vref_s10 $&vr10"
  echo "RESULT ichg_s10 $&ich"
  echo "RESULT leg_s10 $&leg"
else
  echo "ERROR: copy 10 is off at the operating point (vref $&vr10 V, ichg $&ich A): the zero-current state; no figures for sample 10"
end
let vr11 = v(vref11)
let ic11 = i(VS11)
let ia11 = i(VA11)
let ib11 = i(VB11)
let ich = ic11
if ich > 20e-9
  let t0 = vr11 * @CU@ / ich
  let leg = ia11 / ib11
  echo "RESULT t0_s11 $&t0"
  echo "RESULT vref_s11 $&vr11"
  echo "RESULT ichg_s11 $&ich"
  echo "RESULT leg_s11 $&leg"
else
  echo "ERROR: copy 11 is off at the operating point (vref $&vr11 V, ichg $&ich A): the zero-current state; no figures for sample 11"
end
let vr12 = v(vref12)
let ic12 = i(VS12)
let ia12 = i(VA12)
let ib12 = i(VB12)
let ich = ic12
if ich > 20e-9
  let t0 = vr12 * @CU@ / ich
  let leg = ia12 / ib12
  echo "RESULT t0_s12 $&t0"
  echo "RESULT vref_s12 $&vr12"
  echo "RESULT ichg_s12 $&ich"
  echo "RESULT leg_s12 $&leg"
else
  echo "ERROR: copy 12 is off at the operating point (vref $&vr12 V, ichg $&ich A): the zero-current state; no figures for sample 12"
end
let vr13 = v(vref13)
let ic13 = i(VS13)
let ia13 = i(VA13)
let ib13 = i(VB13)
let ich = ic13
if ich > 20e-9
  let t0 = vr13 * @CU@ / ich
  let leg = ia13 / ib13
  echo "RESULT t0_s13 $&t0"
  echo "RESULT vref_s13 $&vr13"
  echo "RESULT ichg_s13 $&ich"
  echo "RESULT leg_s13 $&leg"
else
  echo "ERROR: copy 13 is off at the operating point (vref $&vr13 V, ichg $&ich A): the zero-current state; no figures for sample 13"
end
let vr14 = v(vref14)
let ic14 = i(VS14)
let ia14 = i(VA14)
let ib14 = i(VB14)
let ich = ic14
if ich > 20e-9
  let t0 = vr14 * @CU@ / ich
  let leg = ia14 / ib14
  echo "RESULT t0_s14 $&t0"
  echo "RESULT vref_s14 $&vr14"
  echo "RESULT ichg_s14 $&ich"
  echo "RESULT leg_s14 $&leg"
else
  echo "ERROR: copy 14 is off at the operating point (vref $&vr14 V, ichg $&ich A): the zero-current state; no figures for sample 14"
end
let vr15 = v(vref15)
let ic15 = i(VS15)
let ia15 = i(VA15)
let ib15 = i(VB15)
let ich = ic15
if ich > 20e-9
  let t0 = vr15 * @CU@ / ich
  let leg = ia15 / ib15
  echo "RESULT t0_s15 $&t0"
  echo "RESULT vref_s15 $&vr15"
  echo "RESULT ichg_s15 $&ich"
  echo "RESULT leg_s15 $&leg"
else
  echo "ERROR: copy 15 is off at the operating point (vref $&vr15 V, ichg $&ich A): the zero-current state; no figures for sample 15"
end
let vr16 = v(vref16)
let ic16 = i(VS16)
let ia16 = i(VA16)
let ib16 = i(VB16)
let ich = ic16
if ich > 20e-9
  let t0 = vr16 * @CU@ / ich
  let leg = ia16 / ib16
  echo "RESULT t0_s16 $&t0"
  echo "RESULT vref_s16 $&vr16"
  echo "RESULT ichg_s16 $&ich"
  echo "RESULT leg_s16 $&leg"
else
  echo "ERROR: copy 16 is off at the operating point (vref $&vr16 V, ichg $&ich A): the zero-current state; no figures for sample 16"
end
let vr17 = v(vref17)
let ic17 = i(VS17)
let ia17 = i(VA17)
let ib17 = i(VB17)
let ich = ic17
if ich > 20e-9
  let t0 = vr17 * @CU@ / ich
  let leg = ia17 / ib17
  echo "RESULT t0_s17 $&t0"
  echo "RESULT vref_s17 $&vr17"
  echo "RESULT ichg_s17 $&ich"
  echo "RESULT leg_s17 $&leg"
else
  echo "ERROR: copy 17 is off at the operating point (vref $&vr17 V, ichg $&ich A): the zero-current state; no figures for sample 17"
end
let vr18 = v(vref18)
let ic18 = i(VS18)
let ia18 = i(VA18)
let ib18 = i(VB18)
let ich = ic18
if ich > 20e-9
  let t0 = vr18 * @CU@ / ich
  let leg = ia18 / ib18
  echo "RESULT t0_s18 $&t0"
  echo "RESULT vref_s18 $&vr18"
  echo "RESULT ichg_s18 $&ich"
  echo "RESULT leg_s18 $&leg"
else
  echo "ERROR: copy 18 is off at the operating point (vref $&vr18 V, ichg $&ich A): the zero-current state; no figures for sample 18"
end
let vr19 = v(vref19)
let ic19 = i(VS19)
let ia19 = i(VA19)
let ib19 = i(VB19)
let ich = ic19
if ich > 20e-9
  let t0 = vr19 * @CU@ / ich
  let leg = ia19 / ib19
  echo "RESULT t0_s19 $&t0"
  echo "RESULT vref_s19 $&vr19"
  echo "RESULT ichg_s19 $&ich"
  echo "RESULT leg_s19 $&leg"
else
  echo "ERROR: copy 19 is off at the operating point (vref $&vr19 V, ichg $&ich A): the zero-current state; no figures for sample 19"
end
let vr20 = v(vref20)
let ic20 = i(VS20)
let ia20 = i(VA20)
let ib20 = i(VB20)
let ich = ic20
if ich > 20e-9
  let t0 = vr20 * @CU@ / ich
  let leg = ia20 / ib20
  echo "RESULT t0_s20 $&t0"
  echo "RESULT vref_s20 $&vr20"
  echo "RESULT ichg_s20 $&ich"
  echo "RESULT leg_s20 $&leg"
else
  echo "ERROR: copy 20 is off at the operating point (vref $&vr20 V, ichg $&ich A): the zero-current state; no figures for sample 20"
end
let vr21 = v(vref21)
let ic21 = i(VS21)
let ia21 = i(VA21)
let ib21 = i(VB21)
let ich = ic21
if ich > 20e-9
  let t0 = vr21 * @CU@ / ich
  let leg = ia21 / ib21
  echo "RESULT t0_s21 $&t0"
  echo "RESULT vref_s21 $&vr21"
  echo "RESULT ichg_s21 $&ich"
  echo "RESULT leg_s21 $&leg"
else
  echo "ERROR: copy 21 is off at the operating point (vref $&vr21 V, ichg $&ich A): the zero-current state; no figures for sample 21"
end
let vr22 = v(vref22)
let ic22 = i(VS22)
let ia22 = i(VA22)
let ib22 = i(VB22)
let ich = ic22
if ich > 20e-9
  let t0 = vr22 * @CU@ / ich
  let leg = ia22 / ib22
  echo "RESULT t0_s22 $&t0"
  echo "RESULT vref_s22 $&vr22"
  echo "RESULT ichg_s22 $&ich"
  echo "RESULT leg_s22 $&leg"
else
  echo "ERROR: copy 22 is off at the operating point (vref $&vr22 V, ichg $&ich A): the zero-current state; no figures for sample 22"
end
let vr23 = v(vref23)
let ic23 = i(VS23)
let ia23 = i(VA23)
let ib23 = i(VB23)
let ich = ic23
if ich > 20e-9
  let t0 = vr23 * @CU@ / ich
  let leg = ia23 / ib23
  echo "RESULT t0_s23 $&t0"
  echo "RESULT vref_s23 $&vr23"
  echo "RESULT ichg_s23 $&ich"
  echo "RESULT leg_s23 $&leg"
else
  echo "ERROR: copy 23 is off at the operating point (vref $&vr23 V, ichg $&ich A): the zero-current state; no figures for sample 23"
end
let vr24 = v(vref24)
let ic24 = i(VS24)
let ia24 = i(VA24)
let ib24 = i(VB24)
let ich = ic24
if ich > 20e-9
  let t0 = vr24 * @CU@ / ich
  let leg = ia24 / ib24
  echo "RESULT t0_s24 $&t0"
  echo "RESULT vref_s24 $&vr24"
  echo "RESULT ichg_s24 $&ich"
  echo "RESULT leg_s24 $&leg"
else
  echo "ERROR: copy 24 is off at the operating point (vref $&vr24 V, ichg $&ich A): the zero-current state; no figures for sample 24"
end
let vr25 = v(vref25)
let ic25 = i(VS25)
let ia25 = i(VA25)
let ib25 = i(VB25)
let ich = ic25
if ich > 20e-9
  let t0 = vr25 * @CU@ / ich
  let leg = ia25 / ib25
  echo "RESULT t0_s25 $&t0"
  echo "RESULT vref_s25 $&vr25"
  echo "RESULT ichg_s25 $&ich"
  echo "RESULT leg_s25 $&leg"
else
  echo "ERROR: copy 25 is off at the operating point (vref $&vr25 V, ichg $&ich A): the zero-current state; no figures for sample 25"
end
let vr26 = v(vref26)
let ic26 = i(VS26)
let ia26 = i(VA26)
let ib26 = i(VB26)
let ich = ic26
if ich > 20e-9
  let t0 = vr26 * @CU@ / ich
  let leg = ia26 / ib26
  echo "RESULT t0_s26 $&t0"
  echo "RESULT vref_s26 $&vr26"
  echo "RESULT ichg_s26 $&ich"
  echo "RESULT leg_s26 $&leg"
else
  echo "ERROR: copy 26 is off at the operating point (vref $&vr26 V, ichg $&ich A): the zero-current state; no figures for sample 26"
end
let vr27 = v(vref27)
let ic27 = i(VS27)
let ia27 = i(VA27)
let ib27 = i(VB27)
let ich = ic27
if ich > 20e-9
  let t0 = vr27 * @CU@ / ich
  let leg = ia27 / ib27
  echo "RESULT t0_s27 $&t0"
  echo "RESULT vref_s27 $&vr27"
  echo "RESULT ichg_s27 $&ich"
  echo "RESULT leg_s27 $&leg"
else
  echo "ERROR: copy 27 is off at the operating point (vref $&vr27 V, ichg $&ich A): the zero-current state; no figures for sample 27"
end
let vr28 = v(vref28)
let ic28 = i(VS28)
let ia28 = i(VA28)
let ib28 = i(VB28)
let ich = ic28
if ich > 20e-9
  let t0 = vr28 * @CU@ / ich
  let leg = ia28 / ib28
  echo "RESULT t0_s28 $&t0"
  echo "RESULT vref_s28 $&vr28"
  echo "RESULT ichg_s28 $&ich"
  echo "RESULT leg_s28 $&leg"
else
  echo "ERROR: copy 28 is off at the operating point (vref $&vr28 V, ichg $&ich A): the zero-current state; no figures for sample 28"
end
let vr29 = v(vref29)
let ic29 = i(VS29)
let ia29 = i(VA29)
let ib29 = i(VB29)
let ich = ic29
if ich > 20e-9
  let t0 = vr29 * @CU@ / ich
  let leg = ia29 / ib29
  echo "RESULT t0_s29 $&t0"
  echo "RESULT vref_s29 $&vr29"
  echo "RESULT ichg_s29 $&ich"
  echo "RESULT leg_s29 $&leg"
else
  echo "ERROR: copy 29 is off at the operating point (vref $&vr29 V, ichg $&ich A): the zero-current state; no figures for sample 29"
end
let vr30 = v(vref30)
let ic30 = i(VS30)
let ia30 = i(VA30)
let ib30 = i(VB30)
let ich = ic30
if ich > 20e-9
  let t0 = vr30 * @CU@ / ich
  let leg = ia30 / ib30
  echo "RESULT t0_s30 $&t0"
  echo "RESULT vref_s30 $&vr30"
  echo "RESULT ichg_s30 $&ich"
  echo "RESULT leg_s30 $&leg"
else
  echo "ERROR: copy 30 is off at the operating point (vref $&vr30 V, ichg $&ich A): the zero-current state; no figures for sample 30"
end
let vr31 = v(vref31)
let ic31 = i(VS31)
let ia31 = i(VA31)
let ib31 = i(VB31)
let ich = ic31
if ich > 20e-9
  let t0 = vr31 * @CU@ / ich
  let leg = ia31 / ib31
  echo "RESULT t0_s31 $&t0"
  echo "RESULT vref_s31 $&vr31"
  echo "RESULT ichg_s31 $&ich"
  echo "RESULT leg_s31 $&leg"
else
  echo "ERROR: copy 31 is off at the operating point (vref $&vr31 V, ichg $&ich A): the zero-current state; no figures for sample 31"
end
let vr32 = v(vref32)
let ic32 = i(VS32)
let ia32 = i(VA32)
let ib32 = i(VB32)
let ich = ic32
if ich > 20e-9
  let t0 = vr32 * @CU@ / ich
  let leg = ia32 / ib32
  echo "RESULT t0_s32 $&t0"
  echo "RESULT vref_s32 $&vr32"
  echo "RESULT ichg_s32 $&ich"
  echo "RESULT leg_s32 $&leg"
else
  echo "ERROR: copy 32 is off at the operating point (vref $&vr32 V, ichg $&ich A): the zero-current state; no figures for sample 32"
end
let vr33 = v(vref33)
let ic33 = i(VS33)
let ia33 = i(VA33)
let ib33 = i(VB33)
let ich = ic33
if ich > 20e-9
  let t0 = vr33 * @CU@ / ich
  let leg = ia33 / ib33
  echo "RESULT t0_s33 $&t0"
  echo "RESULT vref_s33 $&vr33"
  echo "RESULT ichg_s33 $&ich"
  echo "RESULT leg_s33 $&leg"
else
  echo "ERROR: copy 33 is off at the operating point (vref $&vr33 V, ichg $&ich A): the zero-current state; no figures for sample 33"
end
let vr34 = v(vref34)
let ic34 = i(VS34)
let ia34 = i(VA34)
let ib34 = i(VB34)
let ich = ic34
if ich > 20e-9
  let t0 = vr34 * @CU@ / ich
  let leg = ia34 / ib34
  echo "RESULT t0_s34 $&t0"
  echo "RESULT vref_s34 $&vr34"
  echo "RESULT ichg_s34 $&ich"
  echo "RESULT leg_s34 $&leg"
else
  echo "ERROR: copy 34 is off at the operating point (vref $&vr34 V, ichg $&ich A): the zero-current state; no figures for sample 34"
end
let vr35 = v(vref35)
let ic35 = i(VS35)
let ia35 = i(VA35)
let ib35 = i(VB35)
let ich = ic35
if ich > 20e-9
  let t0 = vr35 * @CU@ / ich
  let leg = ia35 / ib35
  echo "RESULT t0_s35 $&t0"
  echo "RESULT vref_s35 $&vr35"
  echo "RESULT ichg_s35 $&ich"
  echo "RESULT leg_s35 $&leg"
else
  echo "ERROR: copy 35 is off at the operating point (vref $&vr35 V, ichg $&ich A): the zero-current state; no figures for sample 35"
end
let vr36 = v(vref36)
let ic36 = i(VS36)
let ia36 = i(VA36)
let ib36 = i(VB36)
let ich = ic36
if ich > 20e-9
  let t0 = vr36 * @CU@ / ich
  let leg = ia36 / ib36
  echo "RESULT t0_s36 $&t0"
  echo "RESULT vref_s36 $&vr36"
  echo "RESULT ichg_s36 $&ich"
  echo "RESULT leg_s36 $&leg"
else
  echo "ERROR: copy 36 is off at the operating point (vref $&vr36 V, ichg $&ich A): the zero-current state; no figures for sample 36"
end
let vr37 = v(vref37)
let ic37 = i(VS37)
let ia37 = i(VA37)
let ib37 = i(VB37)
let ich = ic37
if ich > 20e-9
  let t0 = vr37 * @CU@ / ich
  let leg = ia37 / ib37
  echo "RESULT t0_s37 $&t0"
  echo "RESULT vref_s37 $&vr37"
  echo "RESULT ichg_s37 $&ich"
  echo "RESULT leg_s37 $&leg"
else
  echo "ERROR: copy 37 is off at the operating point (vref $&vr37 V, ichg $&ich A): the zero-current state; no figures for sample 37"
end
let vr38 = v(vref38)
let ic38 = i(VS38)
let ia38 = i(VA38)
let ib38 = i(VB38)
let ich = ic38
if ich > 20e-9
  let t0 = vr38 * @CU@ / ich
  let leg = ia38 / ib38
  echo "RESULT t0_s38 $&t0"
  echo "RESULT vref_s38 $&vr38"
  echo "RESULT ichg_s38 $&ich"
  echo "RESULT leg_s38 $&leg"
else
  echo "ERROR: copy 38 is off at the operating point (vref $&vr38 V, ichg $&ich A): the zero-current state; no figures for sample 38"
end
let vr39 = v(vref39)
let ic39 = i(VS39)
let ia39 = i(VA39)
let ib39 = i(VB39)
let ich = ic39
if ich > 20e-9
  let t0 = vr39 * @CU@ / ich
  let leg = ia39 / ib39
  echo "RESULT t0_s39 $&t0"
  echo "RESULT vref_s39 $&vr39"
  echo "RESULT ichg_s39 $&ich"
  echo "RESULT leg_s39 $&leg"
else
  echo "ERROR: copy 39 is off at the operating point (vref $&vr39 V, ichg $&ich A): the zero-current state; no figures for sample 39"
end
let vr40 = v(vref40)
let ic40 = i(VS40)
let ia40 = i(VA40)
let ib40 = i(VB40)
let ich = ic40
if ich > 20e-9
  let t0 = vr40 * @CU@ / ich
  let leg = ia40 / ib40
  echo "RESULT t0_s40 $&t0"
  echo "RESULT vref_s40 $&vr40"
  echo "RESULT ichg_s40 $&ich"
  echo "RESULT leg_s40 $&leg"
else
  echo "ERROR: copy 40 is off at the operating point (vref $&vr40 V, ichg $&ich A): the zero-current state; no figures for sample 40"
end
.endc
.end
