* mc: a 40-sample mismatch run of the reference at the corner: the kit's
* mismatch section of the corner (tt_mm, ss_mm, ff_mm), seed fixed by
* '.option seed=1' with the kit's start-up file (flow/sim.tcl copies it).
* Forty copies of the reference, each with its own loads, in one run: every
* device instance gets its own draw, so copy K is sample K.
* Loads of each copy: the two comparator bias diodes (nfet W=1 L=1) and a
* source stand-in (bench/standin.inc) of 64 devices in parallel, whose own
* mismatch (about 1/8 of one stand-in's) is then small beside the reference's
* and is included in the figures.
* Per sample K (1..40), read 20 us after EN rises (transient run; the core
* settles with a time constant near 1.2 us):
*   t0_sK      VREF x Cu / the stand-in's current
*   vref_sK    VREF
*   ichg_sK    the stand-in's current / 64
*   leg_sK     IBK1 / IBK2 (the two comparators' bias currents)
* The checker derives from them (spec/cells/reference.tcl) the relative
* sigma of T0, VREF, the charge current and the leg ratio.
*@mismatch
.option seed=1
.option method=gear
VDD  vdd  0 @VDD@
VDDS vdds 0 @VDD@
VEN  en 0 PWL(0 0 10n 0 10.1n @VDD@)
VBUS bus 0 {@VREF@/2}
VSEL sel 0 0
.include @CELLS@/reference/bench/standin.inc
XREF1 en vref1 pb1 pbc1 ib1a ib1b vdd 0 reference
VA1 ib1a k1a 0
XDA1 k1a k1a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB1 ib1b k1b 0
XDB1 k1b k1b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS1 vdds vs1 0
XS1 pb1 pbc1 sel vdds bus bus vs1 vdds standin M=64
XREF2 en vref2 pb2 pbc2 ib2a ib2b vdd 0 reference
VA2 ib2a k2a 0
XDA2 k2a k2a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB2 ib2b k2b 0
XDB2 k2b k2b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS2 vdds vs2 0
XS2 pb2 pbc2 sel vdds bus bus vs2 vdds standin M=64
XREF3 en vref3 pb3 pbc3 ib3a ib3b vdd 0 reference
VA3 ib3a k3a 0
XDA3 k3a k3a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB3 ib3b k3b 0
XDB3 k3b k3b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS3 vdds vs3 0
XS3 pb3 pbc3 sel vdds bus bus vs3 vdds standin M=64
XREF4 en vref4 pb4 pbc4 ib4a ib4b vdd 0 reference
VA4 ib4a k4a 0
XDA4 k4a k4a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB4 ib4b k4b 0
XDB4 k4b k4b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS4 vdds vs4 0
XS4 pb4 pbc4 sel vdds bus bus vs4 vdds standin M=64
XREF5 en vref5 pb5 pbc5 ib5a ib5b vdd 0 reference
VA5 ib5a k5a 0
XDA5 k5a k5a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB5 ib5b k5b 0
XDB5 k5b k5b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS5 vdds vs5 0
XS5 pb5 pbc5 sel vdds bus bus vs5 vdds standin M=64
XREF6 en vref6 pb6 pbc6 ib6a ib6b vdd 0 reference
VA6 ib6a k6a 0
XDA6 k6a k6a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB6 ib6b k6b 0
XDB6 k6b k6b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS6 vdds vs6 0
XS6 pb6 pbc6 sel vdds bus bus vs6 vdds standin M=64
XREF7 en vref7 pb7 pbc7 ib7a ib7b vdd 0 reference
VA7 ib7a k7a 0
XDA7 k7a k7a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB7 ib7b k7b 0
XDB7 k7b k7b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS7 vdds vs7 0
XS7 pb7 pbc7 sel vdds bus bus vs7 vdds standin M=64
XREF8 en vref8 pb8 pbc8 ib8a ib8b vdd 0 reference
VA8 ib8a k8a 0
XDA8 k8a k8a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB8 ib8b k8b 0
XDB8 k8b k8b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS8 vdds vs8 0
XS8 pb8 pbc8 sel vdds bus bus vs8 vdds standin M=64
XREF9 en vref9 pb9 pbc9 ib9a ib9b vdd 0 reference
VA9 ib9a k9a 0
XDA9 k9a k9a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB9 ib9b k9b 0
XDB9 k9b k9b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS9 vdds vs9 0
XS9 pb9 pbc9 sel vdds bus bus vs9 vdds standin M=64
XREF10 en vref10 pb10 pbc10 ib10a ib10b vdd 0 reference
VA10 ib10a k10a 0
XDA10 k10a k10a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB10 ib10b k10b 0
XDB10 k10b k10b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS10 vdds vs10 0
XS10 pb10 pbc10 sel vdds bus bus vs10 vdds standin M=64
XREF11 en vref11 pb11 pbc11 ib11a ib11b vdd 0 reference
VA11 ib11a k11a 0
XDA11 k11a k11a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB11 ib11b k11b 0
XDB11 k11b k11b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS11 vdds vs11 0
XS11 pb11 pbc11 sel vdds bus bus vs11 vdds standin M=64
XREF12 en vref12 pb12 pbc12 ib12a ib12b vdd 0 reference
VA12 ib12a k12a 0
XDA12 k12a k12a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB12 ib12b k12b 0
XDB12 k12b k12b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS12 vdds vs12 0
XS12 pb12 pbc12 sel vdds bus bus vs12 vdds standin M=64
XREF13 en vref13 pb13 pbc13 ib13a ib13b vdd 0 reference
VA13 ib13a k13a 0
XDA13 k13a k13a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB13 ib13b k13b 0
XDB13 k13b k13b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS13 vdds vs13 0
XS13 pb13 pbc13 sel vdds bus bus vs13 vdds standin M=64
XREF14 en vref14 pb14 pbc14 ib14a ib14b vdd 0 reference
VA14 ib14a k14a 0
XDA14 k14a k14a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB14 ib14b k14b 0
XDB14 k14b k14b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS14 vdds vs14 0
XS14 pb14 pbc14 sel vdds bus bus vs14 vdds standin M=64
XREF15 en vref15 pb15 pbc15 ib15a ib15b vdd 0 reference
VA15 ib15a k15a 0
XDA15 k15a k15a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB15 ib15b k15b 0
XDB15 k15b k15b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS15 vdds vs15 0
XS15 pb15 pbc15 sel vdds bus bus vs15 vdds standin M=64
XREF16 en vref16 pb16 pbc16 ib16a ib16b vdd 0 reference
VA16 ib16a k16a 0
XDA16 k16a k16a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB16 ib16b k16b 0
XDB16 k16b k16b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS16 vdds vs16 0
XS16 pb16 pbc16 sel vdds bus bus vs16 vdds standin M=64
XREF17 en vref17 pb17 pbc17 ib17a ib17b vdd 0 reference
VA17 ib17a k17a 0
XDA17 k17a k17a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB17 ib17b k17b 0
XDB17 k17b k17b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS17 vdds vs17 0
XS17 pb17 pbc17 sel vdds bus bus vs17 vdds standin M=64
XREF18 en vref18 pb18 pbc18 ib18a ib18b vdd 0 reference
VA18 ib18a k18a 0
XDA18 k18a k18a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB18 ib18b k18b 0
XDB18 k18b k18b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS18 vdds vs18 0
XS18 pb18 pbc18 sel vdds bus bus vs18 vdds standin M=64
XREF19 en vref19 pb19 pbc19 ib19a ib19b vdd 0 reference
VA19 ib19a k19a 0
XDA19 k19a k19a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB19 ib19b k19b 0
XDB19 k19b k19b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS19 vdds vs19 0
XS19 pb19 pbc19 sel vdds bus bus vs19 vdds standin M=64
XREF20 en vref20 pb20 pbc20 ib20a ib20b vdd 0 reference
VA20 ib20a k20a 0
XDA20 k20a k20a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB20 ib20b k20b 0
XDB20 k20b k20b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS20 vdds vs20 0
XS20 pb20 pbc20 sel vdds bus bus vs20 vdds standin M=64
XREF21 en vref21 pb21 pbc21 ib21a ib21b vdd 0 reference
VA21 ib21a k21a 0
XDA21 k21a k21a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB21 ib21b k21b 0
XDB21 k21b k21b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS21 vdds vs21 0
XS21 pb21 pbc21 sel vdds bus bus vs21 vdds standin M=64
XREF22 en vref22 pb22 pbc22 ib22a ib22b vdd 0 reference
VA22 ib22a k22a 0
XDA22 k22a k22a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB22 ib22b k22b 0
XDB22 k22b k22b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS22 vdds vs22 0
XS22 pb22 pbc22 sel vdds bus bus vs22 vdds standin M=64
XREF23 en vref23 pb23 pbc23 ib23a ib23b vdd 0 reference
VA23 ib23a k23a 0
XDA23 k23a k23a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB23 ib23b k23b 0
XDB23 k23b k23b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS23 vdds vs23 0
XS23 pb23 pbc23 sel vdds bus bus vs23 vdds standin M=64
XREF24 en vref24 pb24 pbc24 ib24a ib24b vdd 0 reference
VA24 ib24a k24a 0
XDA24 k24a k24a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB24 ib24b k24b 0
XDB24 k24b k24b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS24 vdds vs24 0
XS24 pb24 pbc24 sel vdds bus bus vs24 vdds standin M=64
XREF25 en vref25 pb25 pbc25 ib25a ib25b vdd 0 reference
VA25 ib25a k25a 0
XDA25 k25a k25a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB25 ib25b k25b 0
XDB25 k25b k25b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS25 vdds vs25 0
XS25 pb25 pbc25 sel vdds bus bus vs25 vdds standin M=64
XREF26 en vref26 pb26 pbc26 ib26a ib26b vdd 0 reference
VA26 ib26a k26a 0
XDA26 k26a k26a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB26 ib26b k26b 0
XDB26 k26b k26b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS26 vdds vs26 0
XS26 pb26 pbc26 sel vdds bus bus vs26 vdds standin M=64
XREF27 en vref27 pb27 pbc27 ib27a ib27b vdd 0 reference
VA27 ib27a k27a 0
XDA27 k27a k27a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB27 ib27b k27b 0
XDB27 k27b k27b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS27 vdds vs27 0
XS27 pb27 pbc27 sel vdds bus bus vs27 vdds standin M=64
XREF28 en vref28 pb28 pbc28 ib28a ib28b vdd 0 reference
VA28 ib28a k28a 0
XDA28 k28a k28a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB28 ib28b k28b 0
XDB28 k28b k28b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS28 vdds vs28 0
XS28 pb28 pbc28 sel vdds bus bus vs28 vdds standin M=64
XREF29 en vref29 pb29 pbc29 ib29a ib29b vdd 0 reference
VA29 ib29a k29a 0
XDA29 k29a k29a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB29 ib29b k29b 0
XDB29 k29b k29b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS29 vdds vs29 0
XS29 pb29 pbc29 sel vdds bus bus vs29 vdds standin M=64
XREF30 en vref30 pb30 pbc30 ib30a ib30b vdd 0 reference
VA30 ib30a k30a 0
XDA30 k30a k30a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB30 ib30b k30b 0
XDB30 k30b k30b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS30 vdds vs30 0
XS30 pb30 pbc30 sel vdds bus bus vs30 vdds standin M=64
XREF31 en vref31 pb31 pbc31 ib31a ib31b vdd 0 reference
VA31 ib31a k31a 0
XDA31 k31a k31a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB31 ib31b k31b 0
XDB31 k31b k31b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS31 vdds vs31 0
XS31 pb31 pbc31 sel vdds bus bus vs31 vdds standin M=64
XREF32 en vref32 pb32 pbc32 ib32a ib32b vdd 0 reference
VA32 ib32a k32a 0
XDA32 k32a k32a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB32 ib32b k32b 0
XDB32 k32b k32b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS32 vdds vs32 0
XS32 pb32 pbc32 sel vdds bus bus vs32 vdds standin M=64
XREF33 en vref33 pb33 pbc33 ib33a ib33b vdd 0 reference
VA33 ib33a k33a 0
XDA33 k33a k33a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB33 ib33b k33b 0
XDB33 k33b k33b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS33 vdds vs33 0
XS33 pb33 pbc33 sel vdds bus bus vs33 vdds standin M=64
XREF34 en vref34 pb34 pbc34 ib34a ib34b vdd 0 reference
VA34 ib34a k34a 0
XDA34 k34a k34a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB34 ib34b k34b 0
XDB34 k34b k34b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS34 vdds vs34 0
XS34 pb34 pbc34 sel vdds bus bus vs34 vdds standin M=64
XREF35 en vref35 pb35 pbc35 ib35a ib35b vdd 0 reference
VA35 ib35a k35a 0
XDA35 k35a k35a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB35 ib35b k35b 0
XDB35 k35b k35b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS35 vdds vs35 0
XS35 pb35 pbc35 sel vdds bus bus vs35 vdds standin M=64
XREF36 en vref36 pb36 pbc36 ib36a ib36b vdd 0 reference
VA36 ib36a k36a 0
XDA36 k36a k36a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB36 ib36b k36b 0
XDB36 k36b k36b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS36 vdds vs36 0
XS36 pb36 pbc36 sel vdds bus bus vs36 vdds standin M=64
XREF37 en vref37 pb37 pbc37 ib37a ib37b vdd 0 reference
VA37 ib37a k37a 0
XDA37 k37a k37a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB37 ib37b k37b 0
XDB37 k37b k37b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS37 vdds vs37 0
XS37 pb37 pbc37 sel vdds bus bus vs37 vdds standin M=64
XREF38 en vref38 pb38 pbc38 ib38a ib38b vdd 0 reference
VA38 ib38a k38a 0
XDA38 k38a k38a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB38 ib38b k38b 0
XDB38 k38b k38b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS38 vdds vs38 0
XS38 pb38 pbc38 sel vdds bus bus vs38 vdds standin M=64
XREF39 en vref39 pb39 pbc39 ib39a ib39b vdd 0 reference
VA39 ib39a k39a 0
XDA39 k39a k39a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB39 ib39b k39b 0
XDB39 k39b k39b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS39 vdds vs39 0
XS39 pb39 pbc39 sel vdds bus bus vs39 vdds standin M=64
XREF40 en vref40 pb40 pbc40 ib40a ib40b vdd 0 reference
VA40 ib40a k40a 0
XDA40 k40a k40a 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB40 ib40b k40b 0
XDB40 k40b k40b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VS40 vdds vs40 0
XS40 pb40 pbc40 sel vdds bus bus vs40 vdds standin M=64
.control
tran 5n 20.01u 0 20n
meas tran vr1 find v(vref1) at=20u
meas tran ic1 find i(VS1) at=20u
meas tran ia1 find i(VA1) at=20u
meas tran ib1 find i(VB1) at=20u
let t0 = vr1 * @CU@ / (ic1 / 64)
let ich = ic1 / 64
let leg = ia1 / ib1
echo "RESULT t0_s1 $&t0"
echo "RESULT vref_s1 $&vr1"
echo "RESULT ichg_s1 $&ich"
echo "RESULT leg_s1 $&leg"
meas tran vr2 find v(vref2) at=20u
meas tran ic2 find i(VS2) at=20u
meas tran ia2 find i(VA2) at=20u
meas tran ib2 find i(VB2) at=20u
let t0 = vr2 * @CU@ / (ic2 / 64)
let ich = ic2 / 64
let leg = ia2 / ib2
echo "RESULT t0_s2 $&t0"
echo "RESULT vref_s2 $&vr2"
echo "RESULT ichg_s2 $&ich"
echo "RESULT leg_s2 $&leg"
meas tran vr3 find v(vref3) at=20u
meas tran ic3 find i(VS3) at=20u
meas tran ia3 find i(VA3) at=20u
meas tran ib3 find i(VB3) at=20u
let t0 = vr3 * @CU@ / (ic3 / 64)
let ich = ic3 / 64
let leg = ia3 / ib3
echo "RESULT t0_s3 $&t0"
echo "RESULT vref_s3 $&vr3"
echo "RESULT ichg_s3 $&ich"
echo "RESULT leg_s3 $&leg"
meas tran vr4 find v(vref4) at=20u
meas tran ic4 find i(VS4) at=20u
meas tran ia4 find i(VA4) at=20u
meas tran ib4 find i(VB4) at=20u
let t0 = vr4 * @CU@ / (ic4 / 64)
let ich = ic4 / 64
let leg = ia4 / ib4
echo "RESULT t0_s4 $&t0"
echo "RESULT vref_s4 $&vr4"
echo "RESULT ichg_s4 $&ich"
echo "RESULT leg_s4 $&leg"
meas tran vr5 find v(vref5) at=20u
meas tran ic5 find i(VS5) at=20u
meas tran ia5 find i(VA5) at=20u
meas tran ib5 find i(VB5) at=20u
let t0 = vr5 * @CU@ / (ic5 / 64)
let ich = ic5 / 64
let leg = ia5 / ib5
echo "RESULT t0_s5 $&t0"
echo "RESULT vref_s5 $&vr5"
echo "RESULT ichg_s5 $&ich"
echo "RESULT leg_s5 $&leg"
meas tran vr6 find v(vref6) at=20u
meas tran ic6 find i(VS6) at=20u
meas tran ia6 find i(VA6) at=20u
meas tran ib6 find i(VB6) at=20u
let t0 = vr6 * @CU@ / (ic6 / 64)
let ich = ic6 / 64
let leg = ia6 / ib6
echo "RESULT t0_s6 $&t0"
echo "RESULT vref_s6 $&vr6"
echo "RESULT ichg_s6 $&ich"
echo "RESULT leg_s6 $&leg"
meas tran vr7 find v(vref7) at=20u
meas tran ic7 find i(VS7) at=20u
meas tran ia7 find i(VA7) at=20u
meas tran ib7 find i(VB7) at=20u
let t0 = vr7 * @CU@ / (ic7 / 64)
let ich = ic7 / 64
let leg = ia7 / ib7
echo "RESULT t0_s7 $&t0"
echo "RESULT vref_s7 $&vr7"
echo "RESULT ichg_s7 $&ich"
echo "RESULT leg_s7 $&leg"
meas tran vr8 find v(vref8) at=20u
meas tran ic8 find i(VS8) at=20u
meas tran ia8 find i(VA8) at=20u
meas tran ib8 find i(VB8) at=20u
let t0 = vr8 * @CU@ / (ic8 / 64)
let ich = ic8 / 64
let leg = ia8 / ib8
echo "RESULT t0_s8 $&t0"
echo "RESULT vref_s8 $&vr8"
echo "RESULT ichg_s8 $&ich"
echo "RESULT leg_s8 $&leg"
meas tran vr9 find v(vref9) at=20u
meas tran ic9 find i(VS9) at=20u
meas tran ia9 find i(VA9) at=20u
meas tran ib9 find i(VB9) at=20u
let t0 = vr9 * @CU@ / (ic9 / 64)
let ich = ic9 / 64
let leg = ia9 / ib9
echo "RESULT t0_s9 $&t0"
echo "RESULT vref_s9 $&vr9"
echo "RESULT ichg_s9 $&ich"
echo "RESULT leg_s9 $&leg"
meas tran vr10 find v(vref10) at=20u
meas tran ic10 find i(VS10) at=20u
meas tran ia10 find i(VA10) at=20u
meas tran ib10 find i(VB10) at=20u
let t0 = vr10 * @CU@ / (ic10 / 64)
let ich = ic10 / 64
let leg = ia10 / ib10
echo "RESULT t0_s10 $&t0"
echo "RESULT vref_s10 $&vr10"
echo "RESULT ichg_s10 $&ich"
echo "RESULT leg_s10 $&leg"
meas tran vr11 find v(vref11) at=20u
meas tran ic11 find i(VS11) at=20u
meas tran ia11 find i(VA11) at=20u
meas tran ib11 find i(VB11) at=20u
let t0 = vr11 * @CU@ / (ic11 / 64)
let ich = ic11 / 64
let leg = ia11 / ib11
echo "RESULT t0_s11 $&t0"
echo "RESULT vref_s11 $&vr11"
echo "RESULT ichg_s11 $&ich"
echo "RESULT leg_s11 $&leg"
meas tran vr12 find v(vref12) at=20u
meas tran ic12 find i(VS12) at=20u
meas tran ia12 find i(VA12) at=20u
meas tran ib12 find i(VB12) at=20u
let t0 = vr12 * @CU@ / (ic12 / 64)
let ich = ic12 / 64
let leg = ia12 / ib12
echo "RESULT t0_s12 $&t0"
echo "RESULT vref_s12 $&vr12"
echo "RESULT ichg_s12 $&ich"
echo "RESULT leg_s12 $&leg"
meas tran vr13 find v(vref13) at=20u
meas tran ic13 find i(VS13) at=20u
meas tran ia13 find i(VA13) at=20u
meas tran ib13 find i(VB13) at=20u
let t0 = vr13 * @CU@ / (ic13 / 64)
let ich = ic13 / 64
let leg = ia13 / ib13
echo "RESULT t0_s13 $&t0"
echo "RESULT vref_s13 $&vr13"
echo "RESULT ichg_s13 $&ich"
echo "RESULT leg_s13 $&leg"
meas tran vr14 find v(vref14) at=20u
meas tran ic14 find i(VS14) at=20u
meas tran ia14 find i(VA14) at=20u
meas tran ib14 find i(VB14) at=20u
let t0 = vr14 * @CU@ / (ic14 / 64)
let ich = ic14 / 64
let leg = ia14 / ib14
echo "RESULT t0_s14 $&t0"
echo "RESULT vref_s14 $&vr14"
echo "RESULT ichg_s14 $&ich"
echo "RESULT leg_s14 $&leg"
meas tran vr15 find v(vref15) at=20u
meas tran ic15 find i(VS15) at=20u
meas tran ia15 find i(VA15) at=20u
meas tran ib15 find i(VB15) at=20u
let t0 = vr15 * @CU@ / (ic15 / 64)
let ich = ic15 / 64
let leg = ia15 / ib15
echo "RESULT t0_s15 $&t0"
echo "RESULT vref_s15 $&vr15"
echo "RESULT ichg_s15 $&ich"
echo "RESULT leg_s15 $&leg"
meas tran vr16 find v(vref16) at=20u
meas tran ic16 find i(VS16) at=20u
meas tran ia16 find i(VA16) at=20u
meas tran ib16 find i(VB16) at=20u
let t0 = vr16 * @CU@ / (ic16 / 64)
let ich = ic16 / 64
let leg = ia16 / ib16
echo "RESULT t0_s16 $&t0"
echo "RESULT vref_s16 $&vr16"
echo "RESULT ichg_s16 $&ich"
echo "RESULT leg_s16 $&leg"
meas tran vr17 find v(vref17) at=20u
meas tran ic17 find i(VS17) at=20u
meas tran ia17 find i(VA17) at=20u
meas tran ib17 find i(VB17) at=20u
let t0 = vr17 * @CU@ / (ic17 / 64)
let ich = ic17 / 64
let leg = ia17 / ib17
echo "RESULT t0_s17 $&t0"
echo "RESULT vref_s17 $&vr17"
echo "RESULT ichg_s17 $&ich"
echo "RESULT leg_s17 $&leg"
meas tran vr18 find v(vref18) at=20u
meas tran ic18 find i(VS18) at=20u
meas tran ia18 find i(VA18) at=20u
meas tran ib18 find i(VB18) at=20u
let t0 = vr18 * @CU@ / (ic18 / 64)
let ich = ic18 / 64
let leg = ia18 / ib18
echo "RESULT t0_s18 $&t0"
echo "RESULT vref_s18 $&vr18"
echo "RESULT ichg_s18 $&ich"
echo "RESULT leg_s18 $&leg"
meas tran vr19 find v(vref19) at=20u
meas tran ic19 find i(VS19) at=20u
meas tran ia19 find i(VA19) at=20u
meas tran ib19 find i(VB19) at=20u
let t0 = vr19 * @CU@ / (ic19 / 64)
let ich = ic19 / 64
let leg = ia19 / ib19
echo "RESULT t0_s19 $&t0"
echo "RESULT vref_s19 $&vr19"
echo "RESULT ichg_s19 $&ich"
echo "RESULT leg_s19 $&leg"
meas tran vr20 find v(vref20) at=20u
meas tran ic20 find i(VS20) at=20u
meas tran ia20 find i(VA20) at=20u
meas tran ib20 find i(VB20) at=20u
let t0 = vr20 * @CU@ / (ic20 / 64)
let ich = ic20 / 64
let leg = ia20 / ib20
echo "RESULT t0_s20 $&t0"
echo "RESULT vref_s20 $&vr20"
echo "RESULT ichg_s20 $&ich"
echo "RESULT leg_s20 $&leg"
meas tran vr21 find v(vref21) at=20u
meas tran ic21 find i(VS21) at=20u
meas tran ia21 find i(VA21) at=20u
meas tran ib21 find i(VB21) at=20u
let t0 = vr21 * @CU@ / (ic21 / 64)
let ich = ic21 / 64
let leg = ia21 / ib21
echo "RESULT t0_s21 $&t0"
echo "RESULT vref_s21 $&vr21"
echo "RESULT ichg_s21 $&ich"
echo "RESULT leg_s21 $&leg"
meas tran vr22 find v(vref22) at=20u
meas tran ic22 find i(VS22) at=20u
meas tran ia22 find i(VA22) at=20u
meas tran ib22 find i(VB22) at=20u
let t0 = vr22 * @CU@ / (ic22 / 64)
let ich = ic22 / 64
let leg = ia22 / ib22
echo "RESULT t0_s22 $&t0"
echo "RESULT vref_s22 $&vr22"
echo "RESULT ichg_s22 $&ich"
echo "RESULT leg_s22 $&leg"
meas tran vr23 find v(vref23) at=20u
meas tran ic23 find i(VS23) at=20u
meas tran ia23 find i(VA23) at=20u
meas tran ib23 find i(VB23) at=20u
let t0 = vr23 * @CU@ / (ic23 / 64)
let ich = ic23 / 64
let leg = ia23 / ib23
echo "RESULT t0_s23 $&t0"
echo "RESULT vref_s23 $&vr23"
echo "RESULT ichg_s23 $&ich"
echo "RESULT leg_s23 $&leg"
meas tran vr24 find v(vref24) at=20u
meas tran ic24 find i(VS24) at=20u
meas tran ia24 find i(VA24) at=20u
meas tran ib24 find i(VB24) at=20u
let t0 = vr24 * @CU@ / (ic24 / 64)
let ich = ic24 / 64
let leg = ia24 / ib24
echo "RESULT t0_s24 $&t0"
echo "RESULT vref_s24 $&vr24"
echo "RESULT ichg_s24 $&ich"
echo "RESULT leg_s24 $&leg"
meas tran vr25 find v(vref25) at=20u
meas tran ic25 find i(VS25) at=20u
meas tran ia25 find i(VA25) at=20u
meas tran ib25 find i(VB25) at=20u
let t0 = vr25 * @CU@ / (ic25 / 64)
let ich = ic25 / 64
let leg = ia25 / ib25
echo "RESULT t0_s25 $&t0"
echo "RESULT vref_s25 $&vr25"
echo "RESULT ichg_s25 $&ich"
echo "RESULT leg_s25 $&leg"
meas tran vr26 find v(vref26) at=20u
meas tran ic26 find i(VS26) at=20u
meas tran ia26 find i(VA26) at=20u
meas tran ib26 find i(VB26) at=20u
let t0 = vr26 * @CU@ / (ic26 / 64)
let ich = ic26 / 64
let leg = ia26 / ib26
echo "RESULT t0_s26 $&t0"
echo "RESULT vref_s26 $&vr26"
echo "RESULT ichg_s26 $&ich"
echo "RESULT leg_s26 $&leg"
meas tran vr27 find v(vref27) at=20u
meas tran ic27 find i(VS27) at=20u
meas tran ia27 find i(VA27) at=20u
meas tran ib27 find i(VB27) at=20u
let t0 = vr27 * @CU@ / (ic27 / 64)
let ich = ic27 / 64
let leg = ia27 / ib27
echo "RESULT t0_s27 $&t0"
echo "RESULT vref_s27 $&vr27"
echo "RESULT ichg_s27 $&ich"
echo "RESULT leg_s27 $&leg"
meas tran vr28 find v(vref28) at=20u
meas tran ic28 find i(VS28) at=20u
meas tran ia28 find i(VA28) at=20u
meas tran ib28 find i(VB28) at=20u
let t0 = vr28 * @CU@ / (ic28 / 64)
let ich = ic28 / 64
let leg = ia28 / ib28
echo "RESULT t0_s28 $&t0"
echo "RESULT vref_s28 $&vr28"
echo "RESULT ichg_s28 $&ich"
echo "RESULT leg_s28 $&leg"
meas tran vr29 find v(vref29) at=20u
meas tran ic29 find i(VS29) at=20u
meas tran ia29 find i(VA29) at=20u
meas tran ib29 find i(VB29) at=20u
let t0 = vr29 * @CU@ / (ic29 / 64)
let ich = ic29 / 64
let leg = ia29 / ib29
echo "RESULT t0_s29 $&t0"
echo "RESULT vref_s29 $&vr29"
echo "RESULT ichg_s29 $&ich"
echo "RESULT leg_s29 $&leg"
meas tran vr30 find v(vref30) at=20u
meas tran ic30 find i(VS30) at=20u
meas tran ia30 find i(VA30) at=20u
meas tran ib30 find i(VB30) at=20u
let t0 = vr30 * @CU@ / (ic30 / 64)
let ich = ic30 / 64
let leg = ia30 / ib30
echo "RESULT t0_s30 $&t0"
echo "RESULT vref_s30 $&vr30"
echo "RESULT ichg_s30 $&ich"
echo "RESULT leg_s30 $&leg"
meas tran vr31 find v(vref31) at=20u
meas tran ic31 find i(VS31) at=20u
meas tran ia31 find i(VA31) at=20u
meas tran ib31 find i(VB31) at=20u
let t0 = vr31 * @CU@ / (ic31 / 64)
let ich = ic31 / 64
let leg = ia31 / ib31
echo "RESULT t0_s31 $&t0"
echo "RESULT vref_s31 $&vr31"
echo "RESULT ichg_s31 $&ich"
echo "RESULT leg_s31 $&leg"
meas tran vr32 find v(vref32) at=20u
meas tran ic32 find i(VS32) at=20u
meas tran ia32 find i(VA32) at=20u
meas tran ib32 find i(VB32) at=20u
let t0 = vr32 * @CU@ / (ic32 / 64)
let ich = ic32 / 64
let leg = ia32 / ib32
echo "RESULT t0_s32 $&t0"
echo "RESULT vref_s32 $&vr32"
echo "RESULT ichg_s32 $&ich"
echo "RESULT leg_s32 $&leg"
meas tran vr33 find v(vref33) at=20u
meas tran ic33 find i(VS33) at=20u
meas tran ia33 find i(VA33) at=20u
meas tran ib33 find i(VB33) at=20u
let t0 = vr33 * @CU@ / (ic33 / 64)
let ich = ic33 / 64
let leg = ia33 / ib33
echo "RESULT t0_s33 $&t0"
echo "RESULT vref_s33 $&vr33"
echo "RESULT ichg_s33 $&ich"
echo "RESULT leg_s33 $&leg"
meas tran vr34 find v(vref34) at=20u
meas tran ic34 find i(VS34) at=20u
meas tran ia34 find i(VA34) at=20u
meas tran ib34 find i(VB34) at=20u
let t0 = vr34 * @CU@ / (ic34 / 64)
let ich = ic34 / 64
let leg = ia34 / ib34
echo "RESULT t0_s34 $&t0"
echo "RESULT vref_s34 $&vr34"
echo "RESULT ichg_s34 $&ich"
echo "RESULT leg_s34 $&leg"
meas tran vr35 find v(vref35) at=20u
meas tran ic35 find i(VS35) at=20u
meas tran ia35 find i(VA35) at=20u
meas tran ib35 find i(VB35) at=20u
let t0 = vr35 * @CU@ / (ic35 / 64)
let ich = ic35 / 64
let leg = ia35 / ib35
echo "RESULT t0_s35 $&t0"
echo "RESULT vref_s35 $&vr35"
echo "RESULT ichg_s35 $&ich"
echo "RESULT leg_s35 $&leg"
meas tran vr36 find v(vref36) at=20u
meas tran ic36 find i(VS36) at=20u
meas tran ia36 find i(VA36) at=20u
meas tran ib36 find i(VB36) at=20u
let t0 = vr36 * @CU@ / (ic36 / 64)
let ich = ic36 / 64
let leg = ia36 / ib36
echo "RESULT t0_s36 $&t0"
echo "RESULT vref_s36 $&vr36"
echo "RESULT ichg_s36 $&ich"
echo "RESULT leg_s36 $&leg"
meas tran vr37 find v(vref37) at=20u
meas tran ic37 find i(VS37) at=20u
meas tran ia37 find i(VA37) at=20u
meas tran ib37 find i(VB37) at=20u
let t0 = vr37 * @CU@ / (ic37 / 64)
let ich = ic37 / 64
let leg = ia37 / ib37
echo "RESULT t0_s37 $&t0"
echo "RESULT vref_s37 $&vr37"
echo "RESULT ichg_s37 $&ich"
echo "RESULT leg_s37 $&leg"
meas tran vr38 find v(vref38) at=20u
meas tran ic38 find i(VS38) at=20u
meas tran ia38 find i(VA38) at=20u
meas tran ib38 find i(VB38) at=20u
let t0 = vr38 * @CU@ / (ic38 / 64)
let ich = ic38 / 64
let leg = ia38 / ib38
echo "RESULT t0_s38 $&t0"
echo "RESULT vref_s38 $&vr38"
echo "RESULT ichg_s38 $&ich"
echo "RESULT leg_s38 $&leg"
meas tran vr39 find v(vref39) at=20u
meas tran ic39 find i(VS39) at=20u
meas tran ia39 find i(VA39) at=20u
meas tran ib39 find i(VB39) at=20u
let t0 = vr39 * @CU@ / (ic39 / 64)
let ich = ic39 / 64
let leg = ia39 / ib39
echo "RESULT t0_s39 $&t0"
echo "RESULT vref_s39 $&vr39"
echo "RESULT ichg_s39 $&ich"
echo "RESULT leg_s39 $&leg"
meas tran vr40 find v(vref40) at=20u
meas tran ic40 find i(VS40) at=20u
meas tran ia40 find i(VA40) at=20u
meas tran ib40 find i(VB40) at=20u
let t0 = vr40 * @CU@ / (ic40 / 64)
let ich = ic40 / 64
let leg = ia40 / ib40
echo "RESULT t0_s40 $&t0"
echo "RESULT vref_s40 $&vr40"
echo "RESULT ichg_s40 $&ich"
echo "RESULT leg_s40 $&leg"
.endc
.end
