* indep_mc: an independent 40-sample mismatch run of the reference, to
* compare with the mc bench's derived sigmas (tests/test_design.tcl): the
* kit's mismatch section of the corner, as in the bench, with another seed
* ('.option seed=2'; the bench: 1), so that its 40 samples are other draws.
* Forty copies of the reference in one run, copy K sample K, EN held high.
* Loads of each copy: the two comparator bias diodes (nfet W=1 L=1), their
* currents read at the diodes' VSS side (the bench: at the IBK side), and
* one source stand-in (bench/standin.inc, as in the bench: nine units, each
* an instance of its own and so its own mismatch draw; no `m=` anywhere),
* its output on a capacitor of 8 unit capacitors (8 Cu) held at 0 V by an
* ideal switch. Each sample then carries one stand-in's own mismatch beside
* the reference's, as the bench's samples do (about 0.5 % in the current of
* nine separate units W/L 2/8, 40 samples at tt_mm: the flow notes). (Until
* the bench's stand-in became nine separate units it was one `m=64`
* instance, which the kit gives one draw of one unit's size; this deck
* never used `m=`.)
* The bench reads every figure at the operating point (.op). Here the
* transient's initial operating point (EN high) is the settled state, and T0
* is timed from it: the switch releases the 8 Cu at 1 ns and the stand-in
* charges them; T0 is the time from the release to v(bus) = v(VREF), over
* 8 (the bench: VREF x Cu / the current, output held at VREF/2). The timed
* T0 is longer than the formula's by the stand-in's output conductance over
* the ramp and the ramp node's own capacitance (a few %, common to the
* samples), which a relative sigma hardly sees.
* Per sample K (1..40):
*   indep_t0_sK    T0 timed on the ramp
*   indep_vref_sK  VREF at the initial operating point
*   indep_ichg_sK  the stand-in's mean current over the ramp, read at its
*                  output (the bench: at the VS pin, output held at VREF/2)
*   indep_leg_sK   IBK1 / IBK2 at the initial operating point
* A copy on the zero-current state (the charge current under 20 nA, as in
* the bench) prints an ERROR line (no RESULT; the judge
* takes it for an ngspice failure) and no figures.
* tests/test_design.tcl derives the relative sigmas of these (the same
* derivation as the check) and compares each with the bench's: two
* independent 40-sample sigmas each carry about 11 % (one sigma) of
* sampling uncertainty, so their ratio about 16 %; they are held within a
* factor of 1.5 of each other (2.5 of those sigmas), which a factor of 2
* still breaks.
* Until CI was fitted into its hour this deck timed T0 on a ramp centred 20 us after an EN
* edge, before the core had settled.
*@mismatch
.option seed=2
.option method=gear
.include @CELLS@/reference/bench/standin.inc
.model swr sw vt=0.5 vh=0 ron=1 roff=1e15
VDD  vdd  0 @VDD@
VDDS vdds 0 @VDD@
VEN  en 0 @VDD@
VDUM dum 0 {@VREF@/2}
VREL rel 0 PWL(0 1 1n 1 1.0001n 0)
XREF1 en vref1 pb1 pbc1 ia1 ib1 vdd 0 reference
XDA1 ia1 ia1 sa1 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA1 sa1 0 0
XDB1 ib1 ib1 sb1 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB1 sb1 0 0
XS1 pb1 pbc1 0 vdds o1 dum vdds vdds standin
VO1 o1 c1 0
C1 c1 0 {8*@CU@}
SR1 c1 0 rel 0 swr
XREF2 en vref2 pb2 pbc2 ia2 ib2 vdd 0 reference
XDA2 ia2 ia2 sa2 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA2 sa2 0 0
XDB2 ib2 ib2 sb2 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB2 sb2 0 0
XS2 pb2 pbc2 0 vdds o2 dum vdds vdds standin
VO2 o2 c2 0
C2 c2 0 {8*@CU@}
SR2 c2 0 rel 0 swr
XREF3 en vref3 pb3 pbc3 ia3 ib3 vdd 0 reference
XDA3 ia3 ia3 sa3 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA3 sa3 0 0
XDB3 ib3 ib3 sb3 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB3 sb3 0 0
XS3 pb3 pbc3 0 vdds o3 dum vdds vdds standin
VO3 o3 c3 0
C3 c3 0 {8*@CU@}
SR3 c3 0 rel 0 swr
XREF4 en vref4 pb4 pbc4 ia4 ib4 vdd 0 reference
XDA4 ia4 ia4 sa4 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA4 sa4 0 0
XDB4 ib4 ib4 sb4 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB4 sb4 0 0
XS4 pb4 pbc4 0 vdds o4 dum vdds vdds standin
VO4 o4 c4 0
C4 c4 0 {8*@CU@}
SR4 c4 0 rel 0 swr
XREF5 en vref5 pb5 pbc5 ia5 ib5 vdd 0 reference
XDA5 ia5 ia5 sa5 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA5 sa5 0 0
XDB5 ib5 ib5 sb5 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB5 sb5 0 0
XS5 pb5 pbc5 0 vdds o5 dum vdds vdds standin
VO5 o5 c5 0
C5 c5 0 {8*@CU@}
SR5 c5 0 rel 0 swr
XREF6 en vref6 pb6 pbc6 ia6 ib6 vdd 0 reference
XDA6 ia6 ia6 sa6 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA6 sa6 0 0
XDB6 ib6 ib6 sb6 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB6 sb6 0 0
XS6 pb6 pbc6 0 vdds o6 dum vdds vdds standin
VO6 o6 c6 0
C6 c6 0 {8*@CU@}
SR6 c6 0 rel 0 swr
XREF7 en vref7 pb7 pbc7 ia7 ib7 vdd 0 reference
XDA7 ia7 ia7 sa7 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA7 sa7 0 0
XDB7 ib7 ib7 sb7 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB7 sb7 0 0
XS7 pb7 pbc7 0 vdds o7 dum vdds vdds standin
VO7 o7 c7 0
C7 c7 0 {8*@CU@}
SR7 c7 0 rel 0 swr
XREF8 en vref8 pb8 pbc8 ia8 ib8 vdd 0 reference
XDA8 ia8 ia8 sa8 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA8 sa8 0 0
XDB8 ib8 ib8 sb8 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB8 sb8 0 0
XS8 pb8 pbc8 0 vdds o8 dum vdds vdds standin
VO8 o8 c8 0
C8 c8 0 {8*@CU@}
SR8 c8 0 rel 0 swr
XREF9 en vref9 pb9 pbc9 ia9 ib9 vdd 0 reference
XDA9 ia9 ia9 sa9 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA9 sa9 0 0
XDB9 ib9 ib9 sb9 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB9 sb9 0 0
XS9 pb9 pbc9 0 vdds o9 dum vdds vdds standin
VO9 o9 c9 0
C9 c9 0 {8*@CU@}
SR9 c9 0 rel 0 swr
XREF10 en vref10 pb10 pbc10 ia10 ib10 vdd 0 reference
XDA10 ia10 ia10 sa10 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA10 sa10 0 0
XDB10 ib10 ib10 sb10 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB10 sb10 0 0
XS10 pb10 pbc10 0 vdds o10 dum vdds vdds standin
VO10 o10 c10 0
C10 c10 0 {8*@CU@}
SR10 c10 0 rel 0 swr
XREF11 en vref11 pb11 pbc11 ia11 ib11 vdd 0 reference
XDA11 ia11 ia11 sa11 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA11 sa11 0 0
XDB11 ib11 ib11 sb11 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB11 sb11 0 0
XS11 pb11 pbc11 0 vdds o11 dum vdds vdds standin
VO11 o11 c11 0
C11 c11 0 {8*@CU@}
SR11 c11 0 rel 0 swr
XREF12 en vref12 pb12 pbc12 ia12 ib12 vdd 0 reference
XDA12 ia12 ia12 sa12 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA12 sa12 0 0
XDB12 ib12 ib12 sb12 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB12 sb12 0 0
XS12 pb12 pbc12 0 vdds o12 dum vdds vdds standin
VO12 o12 c12 0
C12 c12 0 {8*@CU@}
SR12 c12 0 rel 0 swr
XREF13 en vref13 pb13 pbc13 ia13 ib13 vdd 0 reference
XDA13 ia13 ia13 sa13 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA13 sa13 0 0
XDB13 ib13 ib13 sb13 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB13 sb13 0 0
XS13 pb13 pbc13 0 vdds o13 dum vdds vdds standin
VO13 o13 c13 0
C13 c13 0 {8*@CU@}
SR13 c13 0 rel 0 swr
XREF14 en vref14 pb14 pbc14 ia14 ib14 vdd 0 reference
XDA14 ia14 ia14 sa14 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA14 sa14 0 0
XDB14 ib14 ib14 sb14 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB14 sb14 0 0
XS14 pb14 pbc14 0 vdds o14 dum vdds vdds standin
VO14 o14 c14 0
C14 c14 0 {8*@CU@}
SR14 c14 0 rel 0 swr
XREF15 en vref15 pb15 pbc15 ia15 ib15 vdd 0 reference
XDA15 ia15 ia15 sa15 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA15 sa15 0 0
XDB15 ib15 ib15 sb15 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB15 sb15 0 0
XS15 pb15 pbc15 0 vdds o15 dum vdds vdds standin
VO15 o15 c15 0
C15 c15 0 {8*@CU@}
SR15 c15 0 rel 0 swr
XREF16 en vref16 pb16 pbc16 ia16 ib16 vdd 0 reference
XDA16 ia16 ia16 sa16 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA16 sa16 0 0
XDB16 ib16 ib16 sb16 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB16 sb16 0 0
XS16 pb16 pbc16 0 vdds o16 dum vdds vdds standin
VO16 o16 c16 0
C16 c16 0 {8*@CU@}
SR16 c16 0 rel 0 swr
XREF17 en vref17 pb17 pbc17 ia17 ib17 vdd 0 reference
XDA17 ia17 ia17 sa17 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA17 sa17 0 0
XDB17 ib17 ib17 sb17 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB17 sb17 0 0
XS17 pb17 pbc17 0 vdds o17 dum vdds vdds standin
VO17 o17 c17 0
C17 c17 0 {8*@CU@}
SR17 c17 0 rel 0 swr
XREF18 en vref18 pb18 pbc18 ia18 ib18 vdd 0 reference
XDA18 ia18 ia18 sa18 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA18 sa18 0 0
XDB18 ib18 ib18 sb18 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB18 sb18 0 0
XS18 pb18 pbc18 0 vdds o18 dum vdds vdds standin
VO18 o18 c18 0
C18 c18 0 {8*@CU@}
SR18 c18 0 rel 0 swr
XREF19 en vref19 pb19 pbc19 ia19 ib19 vdd 0 reference
XDA19 ia19 ia19 sa19 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA19 sa19 0 0
XDB19 ib19 ib19 sb19 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB19 sb19 0 0
XS19 pb19 pbc19 0 vdds o19 dum vdds vdds standin
VO19 o19 c19 0
C19 c19 0 {8*@CU@}
SR19 c19 0 rel 0 swr
XREF20 en vref20 pb20 pbc20 ia20 ib20 vdd 0 reference
XDA20 ia20 ia20 sa20 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA20 sa20 0 0
XDB20 ib20 ib20 sb20 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB20 sb20 0 0
XS20 pb20 pbc20 0 vdds o20 dum vdds vdds standin
VO20 o20 c20 0
C20 c20 0 {8*@CU@}
SR20 c20 0 rel 0 swr
XREF21 en vref21 pb21 pbc21 ia21 ib21 vdd 0 reference
XDA21 ia21 ia21 sa21 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA21 sa21 0 0
XDB21 ib21 ib21 sb21 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB21 sb21 0 0
XS21 pb21 pbc21 0 vdds o21 dum vdds vdds standin
VO21 o21 c21 0
C21 c21 0 {8*@CU@}
SR21 c21 0 rel 0 swr
XREF22 en vref22 pb22 pbc22 ia22 ib22 vdd 0 reference
XDA22 ia22 ia22 sa22 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA22 sa22 0 0
XDB22 ib22 ib22 sb22 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB22 sb22 0 0
XS22 pb22 pbc22 0 vdds o22 dum vdds vdds standin
VO22 o22 c22 0
C22 c22 0 {8*@CU@}
SR22 c22 0 rel 0 swr
XREF23 en vref23 pb23 pbc23 ia23 ib23 vdd 0 reference
XDA23 ia23 ia23 sa23 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA23 sa23 0 0
XDB23 ib23 ib23 sb23 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB23 sb23 0 0
XS23 pb23 pbc23 0 vdds o23 dum vdds vdds standin
VO23 o23 c23 0
C23 c23 0 {8*@CU@}
SR23 c23 0 rel 0 swr
XREF24 en vref24 pb24 pbc24 ia24 ib24 vdd 0 reference
XDA24 ia24 ia24 sa24 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA24 sa24 0 0
XDB24 ib24 ib24 sb24 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB24 sb24 0 0
XS24 pb24 pbc24 0 vdds o24 dum vdds vdds standin
VO24 o24 c24 0
C24 c24 0 {8*@CU@}
SR24 c24 0 rel 0 swr
XREF25 en vref25 pb25 pbc25 ia25 ib25 vdd 0 reference
XDA25 ia25 ia25 sa25 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA25 sa25 0 0
XDB25 ib25 ib25 sb25 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB25 sb25 0 0
XS25 pb25 pbc25 0 vdds o25 dum vdds vdds standin
VO25 o25 c25 0
C25 c25 0 {8*@CU@}
SR25 c25 0 rel 0 swr
XREF26 en vref26 pb26 pbc26 ia26 ib26 vdd 0 reference
XDA26 ia26 ia26 sa26 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA26 sa26 0 0
XDB26 ib26 ib26 sb26 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB26 sb26 0 0
XS26 pb26 pbc26 0 vdds o26 dum vdds vdds standin
VO26 o26 c26 0
C26 c26 0 {8*@CU@}
SR26 c26 0 rel 0 swr
XREF27 en vref27 pb27 pbc27 ia27 ib27 vdd 0 reference
XDA27 ia27 ia27 sa27 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA27 sa27 0 0
XDB27 ib27 ib27 sb27 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB27 sb27 0 0
XS27 pb27 pbc27 0 vdds o27 dum vdds vdds standin
VO27 o27 c27 0
C27 c27 0 {8*@CU@}
SR27 c27 0 rel 0 swr
XREF28 en vref28 pb28 pbc28 ia28 ib28 vdd 0 reference
XDA28 ia28 ia28 sa28 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA28 sa28 0 0
XDB28 ib28 ib28 sb28 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB28 sb28 0 0
XS28 pb28 pbc28 0 vdds o28 dum vdds vdds standin
VO28 o28 c28 0
C28 c28 0 {8*@CU@}
SR28 c28 0 rel 0 swr
XREF29 en vref29 pb29 pbc29 ia29 ib29 vdd 0 reference
XDA29 ia29 ia29 sa29 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA29 sa29 0 0
XDB29 ib29 ib29 sb29 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB29 sb29 0 0
XS29 pb29 pbc29 0 vdds o29 dum vdds vdds standin
VO29 o29 c29 0
C29 c29 0 {8*@CU@}
SR29 c29 0 rel 0 swr
XREF30 en vref30 pb30 pbc30 ia30 ib30 vdd 0 reference
XDA30 ia30 ia30 sa30 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA30 sa30 0 0
XDB30 ib30 ib30 sb30 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB30 sb30 0 0
XS30 pb30 pbc30 0 vdds o30 dum vdds vdds standin
VO30 o30 c30 0
C30 c30 0 {8*@CU@}
SR30 c30 0 rel 0 swr
XREF31 en vref31 pb31 pbc31 ia31 ib31 vdd 0 reference
XDA31 ia31 ia31 sa31 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA31 sa31 0 0
XDB31 ib31 ib31 sb31 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB31 sb31 0 0
XS31 pb31 pbc31 0 vdds o31 dum vdds vdds standin
VO31 o31 c31 0
C31 c31 0 {8*@CU@}
SR31 c31 0 rel 0 swr
XREF32 en vref32 pb32 pbc32 ia32 ib32 vdd 0 reference
XDA32 ia32 ia32 sa32 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA32 sa32 0 0
XDB32 ib32 ib32 sb32 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB32 sb32 0 0
XS32 pb32 pbc32 0 vdds o32 dum vdds vdds standin
VO32 o32 c32 0
C32 c32 0 {8*@CU@}
SR32 c32 0 rel 0 swr
XREF33 en vref33 pb33 pbc33 ia33 ib33 vdd 0 reference
XDA33 ia33 ia33 sa33 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA33 sa33 0 0
XDB33 ib33 ib33 sb33 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB33 sb33 0 0
XS33 pb33 pbc33 0 vdds o33 dum vdds vdds standin
VO33 o33 c33 0
C33 c33 0 {8*@CU@}
SR33 c33 0 rel 0 swr
XREF34 en vref34 pb34 pbc34 ia34 ib34 vdd 0 reference
XDA34 ia34 ia34 sa34 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA34 sa34 0 0
XDB34 ib34 ib34 sb34 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB34 sb34 0 0
XS34 pb34 pbc34 0 vdds o34 dum vdds vdds standin
VO34 o34 c34 0
C34 c34 0 {8*@CU@}
SR34 c34 0 rel 0 swr
XREF35 en vref35 pb35 pbc35 ia35 ib35 vdd 0 reference
XDA35 ia35 ia35 sa35 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA35 sa35 0 0
XDB35 ib35 ib35 sb35 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB35 sb35 0 0
XS35 pb35 pbc35 0 vdds o35 dum vdds vdds standin
VO35 o35 c35 0
C35 c35 0 {8*@CU@}
SR35 c35 0 rel 0 swr
XREF36 en vref36 pb36 pbc36 ia36 ib36 vdd 0 reference
XDA36 ia36 ia36 sa36 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA36 sa36 0 0
XDB36 ib36 ib36 sb36 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB36 sb36 0 0
XS36 pb36 pbc36 0 vdds o36 dum vdds vdds standin
VO36 o36 c36 0
C36 c36 0 {8*@CU@}
SR36 c36 0 rel 0 swr
XREF37 en vref37 pb37 pbc37 ia37 ib37 vdd 0 reference
XDA37 ia37 ia37 sa37 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA37 sa37 0 0
XDB37 ib37 ib37 sb37 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB37 sb37 0 0
XS37 pb37 pbc37 0 vdds o37 dum vdds vdds standin
VO37 o37 c37 0
C37 c37 0 {8*@CU@}
SR37 c37 0 rel 0 swr
XREF38 en vref38 pb38 pbc38 ia38 ib38 vdd 0 reference
XDA38 ia38 ia38 sa38 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA38 sa38 0 0
XDB38 ib38 ib38 sb38 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB38 sb38 0 0
XS38 pb38 pbc38 0 vdds o38 dum vdds vdds standin
VO38 o38 c38 0
C38 c38 0 {8*@CU@}
SR38 c38 0 rel 0 swr
XREF39 en vref39 pb39 pbc39 ia39 ib39 vdd 0 reference
XDA39 ia39 ia39 sa39 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA39 sa39 0 0
XDB39 ib39 ib39 sb39 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB39 sb39 0 0
XS39 pb39 pbc39 0 vdds o39 dum vdds vdds standin
VO39 o39 c39 0
C39 c39 0 {8*@CU@}
SR39 c39 0 rel 0 swr
XREF40 en vref40 pb40 pbc40 ia40 ib40 vdd 0 reference
XDA40 ia40 ia40 sa40 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA40 sa40 0 0
XDB40 ib40 ib40 sb40 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB40 sb40 0 0
XS40 pb40 pbc40 0 vdds o40 dum vdds vdds standin
VO40 o40 c40 0
C40 c40 0 {8*@CU@}
SR40 c40 0 rel 0 swr
.control
* the ramp to VREF takes 8 T0, 31 ns nominal: 50 ns leaves room for a T0
* some 50 % long (a linear ramp: the crossing is interpolated between steps)
tran 0.1n 50n 0 0.2n
let vr = v(vref1)[0]
let la = i(VLA1)[0]
let lb = i(VLB1)[0]
let ih = i(VO1)[0]
if ih > 20e-9
  meas tran tc when v(c1)=v(vref1) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO1) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s1 $&t0"
  echo "RESULT indep_vref_s1 $&vr"
  echo "RESULT indep_ichg_s1 $&ic"
  echo "RESULT indep_leg_s1 $&leg"
else
  echo "ERROR: copy 1 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 1"
end
let vr = v(vref2)[0]
let la = i(VLA2)[0]
let lb = i(VLB2)[0]
let ih = i(VO2)[0]
if ih > 20e-9
  meas tran tc when v(c2)=v(vref2) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO2) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s2 $&t0"
  echo "RESULT indep_vref_s2 $&vr"
  echo "RESULT indep_ichg_s2 $&ic"
  echo "RESULT indep_leg_s2 $&leg"
else
  echo "ERROR: copy 2 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 2"
end
let vr = v(vref3)[0]
let la = i(VLA3)[0]
let lb = i(VLB3)[0]
let ih = i(VO3)[0]
if ih > 20e-9
  meas tran tc when v(c3)=v(vref3) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO3) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s3 $&t0"
  echo "RESULT indep_vref_s3 $&vr"
  echo "RESULT indep_ichg_s3 $&ic"
  echo "RESULT indep_leg_s3 $&leg"
else
  echo "ERROR: copy 3 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 3"
end
let vr = v(vref4)[0]
let la = i(VLA4)[0]
let lb = i(VLB4)[0]
let ih = i(VO4)[0]
if ih > 20e-9
  meas tran tc when v(c4)=v(vref4) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO4) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s4 $&t0"
  echo "RESULT indep_vref_s4 $&vr"
  echo "RESULT indep_ichg_s4 $&ic"
  echo "RESULT indep_leg_s4 $&leg"
else
  echo "ERROR: copy 4 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 4"
end
let vr = v(vref5)[0]
let la = i(VLA5)[0]
let lb = i(VLB5)[0]
let ih = i(VO5)[0]
if ih > 20e-9
  meas tran tc when v(c5)=v(vref5) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO5) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s5 $&t0"
  echo "RESULT indep_vref_s5 $&vr"
  echo "RESULT indep_ichg_s5 $&ic"
  echo "RESULT indep_leg_s5 $&leg"
else
  echo "ERROR: copy 5 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 5"
end
let vr = v(vref6)[0]
let la = i(VLA6)[0]
let lb = i(VLB6)[0]
let ih = i(VO6)[0]
if ih > 20e-9
  meas tran tc when v(c6)=v(vref6) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO6) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s6 $&t0"
  echo "RESULT indep_vref_s6 $&vr"
  echo "RESULT indep_ichg_s6 $&ic"
  echo "RESULT indep_leg_s6 $&leg"
else
  echo "ERROR: copy 6 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 6"
end
let vr = v(vref7)[0]
let la = i(VLA7)[0]
let lb = i(VLB7)[0]
let ih = i(VO7)[0]
if ih > 20e-9
  meas tran tc when v(c7)=v(vref7) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO7) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s7 $&t0"
  echo "RESULT indep_vref_s7 $&vr"
  echo "RESULT indep_ichg_s7 $&ic"
  echo "RESULT indep_leg_s7 $&leg"
else
  echo "ERROR: copy 7 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 7"
end
let vr = v(vref8)[0]
let la = i(VLA8)[0]
let lb = i(VLB8)[0]
let ih = i(VO8)[0]
if ih > 20e-9
  meas tran tc when v(c8)=v(vref8) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO8) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s8 $&t0"
  echo "RESULT indep_vref_s8 $&vr"
  echo "RESULT indep_ichg_s8 $&ic"
  echo "RESULT indep_leg_s8 $&leg"
else
  echo "ERROR: copy 8 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 8"
end
let vr = v(vref9)[0]
let la = i(VLA9)[0]
let lb = i(VLB9)[0]
let ih = i(VO9)[0]
if ih > 20e-9
  meas tran tc when v(c9)=v(vref9) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO9) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s9 $&t0"
  echo "RESULT indep_vref_s9 $&vr"
  echo "RESULT indep_ichg_s9 $&ic"
  echo "RESULT indep_leg_s9 $&leg"
else
  echo "ERROR: copy 9 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 9"
end
let vr = v(vref10)[0]
let la = i(VLA10)[0]
let lb = i(VLB10)[0]
let ih = i(VO10)[0]
if ih > 20e-9
  meas tran tc when v(c10)=v(vref10) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO10) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s10 $&t0"
  echo "RESULT indep_vref_s10 $&vr"
  echo "RESULT indep_ichg_s10 $&ic"
  echo "RESULT indep_leg_s10 $&leg"
else
  echo "ERROR: copy 10 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 10"
end
let vr = v(vref11)[0]
let la = i(VLA11)[0]
let lb = i(VLB11)[0]
let ih = i(VO11)[0]
if ih > 20e-9
  meas tran tc when v(c11)=v(vref11) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO11) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s11 $&t0"
  echo "RESULT indep_vref_s11 $&vr"
  echo "RESULT indep_ichg_s11 $&ic"
  echo "RESULT indep_leg_s11 $&leg"
else
  echo "ERROR: copy 11 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 11"
end
let vr = v(vref12)[0]
let la = i(VLA12)[0]
let lb = i(VLB12)[0]
let ih = i(VO12)[0]
if ih > 20e-9
  meas tran tc when v(c12)=v(vref12) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO12) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s12 $&t0"
  echo "RESULT indep_vref_s12 $&vr"
  echo "RESULT indep_ichg_s12 $&ic"
  echo "RESULT indep_leg_s12 $&leg"
else
  echo "ERROR: copy 12 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 12"
end
let vr = v(vref13)[0]
let la = i(VLA13)[0]
let lb = i(VLB13)[0]
let ih = i(VO13)[0]
if ih > 20e-9
  meas tran tc when v(c13)=v(vref13) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO13) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s13 $&t0"
  echo "RESULT indep_vref_s13 $&vr"
  echo "RESULT indep_ichg_s13 $&ic"
  echo "RESULT indep_leg_s13 $&leg"
else
  echo "ERROR: copy 13 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 13"
end
let vr = v(vref14)[0]
let la = i(VLA14)[0]
let lb = i(VLB14)[0]
let ih = i(VO14)[0]
if ih > 20e-9
  meas tran tc when v(c14)=v(vref14) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO14) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s14 $&t0"
  echo "RESULT indep_vref_s14 $&vr"
  echo "RESULT indep_ichg_s14 $&ic"
  echo "RESULT indep_leg_s14 $&leg"
else
  echo "ERROR: copy 14 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 14"
end
let vr = v(vref15)[0]
let la = i(VLA15)[0]
let lb = i(VLB15)[0]
let ih = i(VO15)[0]
if ih > 20e-9
  meas tran tc when v(c15)=v(vref15) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO15) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s15 $&t0"
  echo "RESULT indep_vref_s15 $&vr"
  echo "RESULT indep_ichg_s15 $&ic"
  echo "RESULT indep_leg_s15 $&leg"
else
  echo "ERROR: copy 15 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 15"
end
let vr = v(vref16)[0]
let la = i(VLA16)[0]
let lb = i(VLB16)[0]
let ih = i(VO16)[0]
if ih > 20e-9
  meas tran tc when v(c16)=v(vref16) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO16) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s16 $&t0"
  echo "RESULT indep_vref_s16 $&vr"
  echo "RESULT indep_ichg_s16 $&ic"
  echo "RESULT indep_leg_s16 $&leg"
else
  echo "ERROR: copy 16 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 16"
end
let vr = v(vref17)[0]
let la = i(VLA17)[0]
let lb = i(VLB17)[0]
let ih = i(VO17)[0]
if ih > 20e-9
  meas tran tc when v(c17)=v(vref17) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO17) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s17 $&t0"
  echo "RESULT indep_vref_s17 $&vr"
  echo "RESULT indep_ichg_s17 $&ic"
  echo "RESULT indep_leg_s17 $&leg"
else
  echo "ERROR: copy 17 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 17"
end
let vr = v(vref18)[0]
let la = i(VLA18)[0]
let lb = i(VLB18)[0]
let ih = i(VO18)[0]
if ih > 20e-9
  meas tran tc when v(c18)=v(vref18) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO18) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s18 $&t0"
  echo "RESULT indep_vref_s18 $&vr"
  echo "RESULT indep_ichg_s18 $&ic"
  echo "RESULT indep_leg_s18 $&leg"
else
  echo "ERROR: copy 18 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 18"
end
let vr = v(vref19)[0]
let la = i(VLA19)[0]
let lb = i(VLB19)[0]
let ih = i(VO19)[0]
if ih > 20e-9
  meas tran tc when v(c19)=v(vref19) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO19) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s19 $&t0"
  echo "RESULT indep_vref_s19 $&vr"
  echo "RESULT indep_ichg_s19 $&ic"
  echo "RESULT indep_leg_s19 $&leg"
else
  echo "ERROR: copy 19 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 19"
end
let vr = v(vref20)[0]
let la = i(VLA20)[0]
let lb = i(VLB20)[0]
let ih = i(VO20)[0]
if ih > 20e-9
  meas tran tc when v(c20)=v(vref20) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO20) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s20 $&t0"
  echo "RESULT indep_vref_s20 $&vr"
  echo "RESULT indep_ichg_s20 $&ic"
  echo "RESULT indep_leg_s20 $&leg"
else
  echo "ERROR: copy 20 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 20"
end
let vr = v(vref21)[0]
let la = i(VLA21)[0]
let lb = i(VLB21)[0]
let ih = i(VO21)[0]
if ih > 20e-9
  meas tran tc when v(c21)=v(vref21) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO21) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s21 $&t0"
  echo "RESULT indep_vref_s21 $&vr"
  echo "RESULT indep_ichg_s21 $&ic"
  echo "RESULT indep_leg_s21 $&leg"
else
  echo "ERROR: copy 21 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 21"
end
let vr = v(vref22)[0]
let la = i(VLA22)[0]
let lb = i(VLB22)[0]
let ih = i(VO22)[0]
if ih > 20e-9
  meas tran tc when v(c22)=v(vref22) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO22) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s22 $&t0"
  echo "RESULT indep_vref_s22 $&vr"
  echo "RESULT indep_ichg_s22 $&ic"
  echo "RESULT indep_leg_s22 $&leg"
else
  echo "ERROR: copy 22 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 22"
end
let vr = v(vref23)[0]
let la = i(VLA23)[0]
let lb = i(VLB23)[0]
let ih = i(VO23)[0]
if ih > 20e-9
  meas tran tc when v(c23)=v(vref23) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO23) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s23 $&t0"
  echo "RESULT indep_vref_s23 $&vr"
  echo "RESULT indep_ichg_s23 $&ic"
  echo "RESULT indep_leg_s23 $&leg"
else
  echo "ERROR: copy 23 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 23"
end
let vr = v(vref24)[0]
let la = i(VLA24)[0]
let lb = i(VLB24)[0]
let ih = i(VO24)[0]
if ih > 20e-9
  meas tran tc when v(c24)=v(vref24) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO24) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s24 $&t0"
  echo "RESULT indep_vref_s24 $&vr"
  echo "RESULT indep_ichg_s24 $&ic"
  echo "RESULT indep_leg_s24 $&leg"
else
  echo "ERROR: copy 24 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 24"
end
let vr = v(vref25)[0]
let la = i(VLA25)[0]
let lb = i(VLB25)[0]
let ih = i(VO25)[0]
if ih > 20e-9
  meas tran tc when v(c25)=v(vref25) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO25) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s25 $&t0"
  echo "RESULT indep_vref_s25 $&vr"
  echo "RESULT indep_ichg_s25 $&ic"
  echo "RESULT indep_leg_s25 $&leg"
else
  echo "ERROR: copy 25 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 25"
end
let vr = v(vref26)[0]
let la = i(VLA26)[0]
let lb = i(VLB26)[0]
let ih = i(VO26)[0]
if ih > 20e-9
  meas tran tc when v(c26)=v(vref26) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO26) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s26 $&t0"
  echo "RESULT indep_vref_s26 $&vr"
  echo "RESULT indep_ichg_s26 $&ic"
  echo "RESULT indep_leg_s26 $&leg"
else
  echo "ERROR: copy 26 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 26"
end
let vr = v(vref27)[0]
let la = i(VLA27)[0]
let lb = i(VLB27)[0]
let ih = i(VO27)[0]
if ih > 20e-9
  meas tran tc when v(c27)=v(vref27) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO27) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s27 $&t0"
  echo "RESULT indep_vref_s27 $&vr"
  echo "RESULT indep_ichg_s27 $&ic"
  echo "RESULT indep_leg_s27 $&leg"
else
  echo "ERROR: copy 27 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 27"
end
let vr = v(vref28)[0]
let la = i(VLA28)[0]
let lb = i(VLB28)[0]
let ih = i(VO28)[0]
if ih > 20e-9
  meas tran tc when v(c28)=v(vref28) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO28) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s28 $&t0"
  echo "RESULT indep_vref_s28 $&vr"
  echo "RESULT indep_ichg_s28 $&ic"
  echo "RESULT indep_leg_s28 $&leg"
else
  echo "ERROR: copy 28 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 28"
end
let vr = v(vref29)[0]
let la = i(VLA29)[0]
let lb = i(VLB29)[0]
let ih = i(VO29)[0]
if ih > 20e-9
  meas tran tc when v(c29)=v(vref29) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO29) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s29 $&t0"
  echo "RESULT indep_vref_s29 $&vr"
  echo "RESULT indep_ichg_s29 $&ic"
  echo "RESULT indep_leg_s29 $&leg"
else
  echo "ERROR: copy 29 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 29"
end
let vr = v(vref30)[0]
let la = i(VLA30)[0]
let lb = i(VLB30)[0]
let ih = i(VO30)[0]
if ih > 20e-9
  meas tran tc when v(c30)=v(vref30) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO30) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s30 $&t0"
  echo "RESULT indep_vref_s30 $&vr"
  echo "RESULT indep_ichg_s30 $&ic"
  echo "RESULT indep_leg_s30 $&leg"
else
  echo "ERROR: copy 30 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 30"
end
let vr = v(vref31)[0]
let la = i(VLA31)[0]
let lb = i(VLB31)[0]
let ih = i(VO31)[0]
if ih > 20e-9
  meas tran tc when v(c31)=v(vref31) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO31) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s31 $&t0"
  echo "RESULT indep_vref_s31 $&vr"
  echo "RESULT indep_ichg_s31 $&ic"
  echo "RESULT indep_leg_s31 $&leg"
else
  echo "ERROR: copy 31 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 31"
end
let vr = v(vref32)[0]
let la = i(VLA32)[0]
let lb = i(VLB32)[0]
let ih = i(VO32)[0]
if ih > 20e-9
  meas tran tc when v(c32)=v(vref32) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO32) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s32 $&t0"
  echo "RESULT indep_vref_s32 $&vr"
  echo "RESULT indep_ichg_s32 $&ic"
  echo "RESULT indep_leg_s32 $&leg"
else
  echo "ERROR: copy 32 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 32"
end
let vr = v(vref33)[0]
let la = i(VLA33)[0]
let lb = i(VLB33)[0]
let ih = i(VO33)[0]
if ih > 20e-9
  meas tran tc when v(c33)=v(vref33) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO33) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s33 $&t0"
  echo "RESULT indep_vref_s33 $&vr"
  echo "RESULT indep_ichg_s33 $&ic"
  echo "RESULT indep_leg_s33 $&leg"
else
  echo "ERROR: copy 33 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 33"
end
let vr = v(vref34)[0]
let la = i(VLA34)[0]
let lb = i(VLB34)[0]
let ih = i(VO34)[0]
if ih > 20e-9
  meas tran tc when v(c34)=v(vref34) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO34) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s34 $&t0"
  echo "RESULT indep_vref_s34 $&vr"
  echo "RESULT indep_ichg_s34 $&ic"
  echo "RESULT indep_leg_s34 $&leg"
else
  echo "ERROR: copy 34 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 34"
end
let vr = v(vref35)[0]
let la = i(VLA35)[0]
let lb = i(VLB35)[0]
let ih = i(VO35)[0]
if ih > 20e-9
  meas tran tc when v(c35)=v(vref35) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO35) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s35 $&t0"
  echo "RESULT indep_vref_s35 $&vr"
  echo "RESULT indep_ichg_s35 $&ic"
  echo "RESULT indep_leg_s35 $&leg"
else
  echo "ERROR: copy 35 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 35"
end
let vr = v(vref36)[0]
let la = i(VLA36)[0]
let lb = i(VLB36)[0]
let ih = i(VO36)[0]
if ih > 20e-9
  meas tran tc when v(c36)=v(vref36) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO36) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s36 $&t0"
  echo "RESULT indep_vref_s36 $&vr"
  echo "RESULT indep_ichg_s36 $&ic"
  echo "RESULT indep_leg_s36 $&leg"
else
  echo "ERROR: copy 36 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 36"
end
let vr = v(vref37)[0]
let la = i(VLA37)[0]
let lb = i(VLB37)[0]
let ih = i(VO37)[0]
if ih > 20e-9
  meas tran tc when v(c37)=v(vref37) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO37) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s37 $&t0"
  echo "RESULT indep_vref_s37 $&vr"
  echo "RESULT indep_ichg_s37 $&ic"
  echo "RESULT indep_leg_s37 $&leg"
else
  echo "ERROR: copy 37 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 37"
end
let vr = v(vref38)[0]
let la = i(VLA38)[0]
let lb = i(VLB38)[0]
let ih = i(VO38)[0]
if ih > 20e-9
  meas tran tc when v(c38)=v(vref38) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO38) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s38 $&t0"
  echo "RESULT indep_vref_s38 $&vr"
  echo "RESULT indep_ichg_s38 $&ic"
  echo "RESULT indep_leg_s38 $&leg"
else
  echo "ERROR: copy 38 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 38"
end
let vr = v(vref39)[0]
let la = i(VLA39)[0]
let lb = i(VLB39)[0]
let ih = i(VO39)[0]
if ih > 20e-9
  meas tran tc when v(c39)=v(vref39) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO39) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s39 $&t0"
  echo "RESULT indep_vref_s39 $&vr"
  echo "RESULT indep_ichg_s39 $&ic"
  echo "RESULT indep_leg_s39 $&leg"
else
  echo "ERROR: copy 39 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 39"
end
let vr = v(vref40)[0]
let la = i(VLA40)[0]
let lb = i(VLB40)[0]
let ih = i(VO40)[0]
if ih > 20e-9
  meas tran tc when v(c40)=v(vref40) rise=1 td=1n
  let t0 = (tc - 1e-9) / 8
  meas tran ic avg i(VO40) from=1n to=$&tc
  let leg = la / lb
  echo "RESULT indep_t0_s40 $&t0"
  echo "RESULT indep_vref_s40 $&vr"
  echo "RESULT indep_ichg_s40 $&ic"
  echo "RESULT indep_leg_s40 $&leg"
else
  echo "ERROR: copy 40 is off at the operating point (vref $&vr V, charge current $&ih A): the zero-current state; no figures for sample 40"
end
.endc
.end
