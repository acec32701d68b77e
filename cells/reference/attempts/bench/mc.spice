* mc: a 40-sample mismatch run of the reference at the corner: the kit's
* mismatch section of the corner (tt_mm, ss_mm, ff_mm), seed fixed by
* '.option seed=1' with the kit's start-up file (flow/sim.tcl copies it).
* Forty copies of the reference, each with its own loads, in one run: every
* device instance gets its own draw, so copy K is sample K.
* Loads of each copy, the load the cell is designed for: the two comparator
* bias diodes (nfet W=1 L=1) on IBK1 and IBK2 and two source stand-ins
* (bench/standin.inc: nine units, each its own instance and so its own
* draw) on PB and PBC, both steering into a node held at half the threshold
* once EN is high; the first one's current is read at its VS pin. T0 is
* then what a bus source of the stand-in's units sees, its units' mismatch
* beside the reference's.
* The cell holds its bias while EN is high: from the operating point with EN
* low (each core running, its lines tracked) EN rises at 10 ns and every
* figure is read at 120 ns (the dc and enable benches show the held state
* settled by then to well within the sigmas read here). Per sample K
* (1..40):
*   t0_sK      VREF x Cu / the stand-in's current
*   vref_sK    VREF
*   ichg_sK    the stand-in's current
*   leg_sK     IBK1 / IBK2 (the two comparators' bias currents)
* A copy whose core sits in the zero-current state reads no charge current:
* each must read above 20 nA (1 % of the budget's 2 uA source), or an ERROR
* line (no RESULT; the judge takes it for an ngspice failure) and none of
* its figures (missing: the sigmas then fail too).
* The checker derives from them (spec/cells/reference.tcl) the relative
* sigma of T0, VREF, the charge current and the leg ratio.
*@mismatch
.option seed=1
.option method=gear
VDD  vdd  0 @VDD@
VDDS vdds 0 @VDD@
VEN en 0 PWL(0 0 10n 0 10.1n @VDD@)
BSEL sel 0 V = v(vdds) - v(en)
.include @CELLS@/reference_th/bench/standin.inc
XREF1 en vref1 pb1 pbc1 ia1 ib1 vdd 0 reference_th
VA1 ia1 ka1 0
XDA1 ka1 ka1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB1 ib1 kb1 0
XDB1 kb1 kb1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS1 bus1 0 V = v(vref1) / 2
VS1 vdds vs1 0
XS1 pb1 pbc1 sel vdds en bus1 bus1 vs1 vdds standin
XT1 pb1 pbc1 sel vdds en bus1 bus1 vdds vdds standin
XREF2 en vref2 pb2 pbc2 ia2 ib2 vdd 0 reference_th
VA2 ia2 ka2 0
XDA2 ka2 ka2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB2 ib2 kb2 0
XDB2 kb2 kb2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS2 bus2 0 V = v(vref2) / 2
VS2 vdds vs2 0
XS2 pb2 pbc2 sel vdds en bus2 bus2 vs2 vdds standin
XT2 pb2 pbc2 sel vdds en bus2 bus2 vdds vdds standin
XREF3 en vref3 pb3 pbc3 ia3 ib3 vdd 0 reference_th
VA3 ia3 ka3 0
XDA3 ka3 ka3 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB3 ib3 kb3 0
XDB3 kb3 kb3 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS3 bus3 0 V = v(vref3) / 2
VS3 vdds vs3 0
XS3 pb3 pbc3 sel vdds en bus3 bus3 vs3 vdds standin
XT3 pb3 pbc3 sel vdds en bus3 bus3 vdds vdds standin
XREF4 en vref4 pb4 pbc4 ia4 ib4 vdd 0 reference_th
VA4 ia4 ka4 0
XDA4 ka4 ka4 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB4 ib4 kb4 0
XDB4 kb4 kb4 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS4 bus4 0 V = v(vref4) / 2
VS4 vdds vs4 0
XS4 pb4 pbc4 sel vdds en bus4 bus4 vs4 vdds standin
XT4 pb4 pbc4 sel vdds en bus4 bus4 vdds vdds standin
XREF5 en vref5 pb5 pbc5 ia5 ib5 vdd 0 reference_th
VA5 ia5 ka5 0
XDA5 ka5 ka5 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB5 ib5 kb5 0
XDB5 kb5 kb5 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS5 bus5 0 V = v(vref5) / 2
VS5 vdds vs5 0
XS5 pb5 pbc5 sel vdds en bus5 bus5 vs5 vdds standin
XT5 pb5 pbc5 sel vdds en bus5 bus5 vdds vdds standin
XREF6 en vref6 pb6 pbc6 ia6 ib6 vdd 0 reference_th
VA6 ia6 ka6 0
XDA6 ka6 ka6 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB6 ib6 kb6 0
XDB6 kb6 kb6 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS6 bus6 0 V = v(vref6) / 2
VS6 vdds vs6 0
XS6 pb6 pbc6 sel vdds en bus6 bus6 vs6 vdds standin
XT6 pb6 pbc6 sel vdds en bus6 bus6 vdds vdds standin
XREF7 en vref7 pb7 pbc7 ia7 ib7 vdd 0 reference_th
VA7 ia7 ka7 0
XDA7 ka7 ka7 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB7 ib7 kb7 0
XDB7 kb7 kb7 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS7 bus7 0 V = v(vref7) / 2
VS7 vdds vs7 0
XS7 pb7 pbc7 sel vdds en bus7 bus7 vs7 vdds standin
XT7 pb7 pbc7 sel vdds en bus7 bus7 vdds vdds standin
XREF8 en vref8 pb8 pbc8 ia8 ib8 vdd 0 reference_th
VA8 ia8 ka8 0
XDA8 ka8 ka8 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB8 ib8 kb8 0
XDB8 kb8 kb8 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS8 bus8 0 V = v(vref8) / 2
VS8 vdds vs8 0
XS8 pb8 pbc8 sel vdds en bus8 bus8 vs8 vdds standin
XT8 pb8 pbc8 sel vdds en bus8 bus8 vdds vdds standin
XREF9 en vref9 pb9 pbc9 ia9 ib9 vdd 0 reference_th
VA9 ia9 ka9 0
XDA9 ka9 ka9 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB9 ib9 kb9 0
XDB9 kb9 kb9 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS9 bus9 0 V = v(vref9) / 2
VS9 vdds vs9 0
XS9 pb9 pbc9 sel vdds en bus9 bus9 vs9 vdds standin
XT9 pb9 pbc9 sel vdds en bus9 bus9 vdds vdds standin
XREF10 en vref10 pb10 pbc10 ia10 ib10 vdd 0 reference_th
VA10 ia10 ka10 0
XDA10 ka10 ka10 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB10 ib10 kb10 0
XDB10 kb10 kb10 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS10 bus10 0 V = v(vref10) / 2
VS10 vdds vs10 0
XS10 pb10 pbc10 sel vdds en bus10 bus10 vs10 vdds standin
XT10 pb10 pbc10 sel vdds en bus10 bus10 vdds vdds standin
XREF11 en vref11 pb11 pbc11 ia11 ib11 vdd 0 reference_th
VA11 ia11 ka11 0
XDA11 ka11 ka11 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB11 ib11 kb11 0
XDB11 kb11 kb11 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS11 bus11 0 V = v(vref11) / 2
VS11 vdds vs11 0
XS11 pb11 pbc11 sel vdds en bus11 bus11 vs11 vdds standin
XT11 pb11 pbc11 sel vdds en bus11 bus11 vdds vdds standin
XREF12 en vref12 pb12 pbc12 ia12 ib12 vdd 0 reference_th
VA12 ia12 ka12 0
XDA12 ka12 ka12 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB12 ib12 kb12 0
XDB12 kb12 kb12 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS12 bus12 0 V = v(vref12) / 2
VS12 vdds vs12 0
XS12 pb12 pbc12 sel vdds en bus12 bus12 vs12 vdds standin
XT12 pb12 pbc12 sel vdds en bus12 bus12 vdds vdds standin
XREF13 en vref13 pb13 pbc13 ia13 ib13 vdd 0 reference_th
VA13 ia13 ka13 0
XDA13 ka13 ka13 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB13 ib13 kb13 0
XDB13 kb13 kb13 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS13 bus13 0 V = v(vref13) / 2
VS13 vdds vs13 0
XS13 pb13 pbc13 sel vdds en bus13 bus13 vs13 vdds standin
XT13 pb13 pbc13 sel vdds en bus13 bus13 vdds vdds standin
XREF14 en vref14 pb14 pbc14 ia14 ib14 vdd 0 reference_th
VA14 ia14 ka14 0
XDA14 ka14 ka14 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB14 ib14 kb14 0
XDB14 kb14 kb14 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS14 bus14 0 V = v(vref14) / 2
VS14 vdds vs14 0
XS14 pb14 pbc14 sel vdds en bus14 bus14 vs14 vdds standin
XT14 pb14 pbc14 sel vdds en bus14 bus14 vdds vdds standin
XREF15 en vref15 pb15 pbc15 ia15 ib15 vdd 0 reference_th
VA15 ia15 ka15 0
XDA15 ka15 ka15 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB15 ib15 kb15 0
XDB15 kb15 kb15 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS15 bus15 0 V = v(vref15) / 2
VS15 vdds vs15 0
XS15 pb15 pbc15 sel vdds en bus15 bus15 vs15 vdds standin
XT15 pb15 pbc15 sel vdds en bus15 bus15 vdds vdds standin
XREF16 en vref16 pb16 pbc16 ia16 ib16 vdd 0 reference_th
VA16 ia16 ka16 0
XDA16 ka16 ka16 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB16 ib16 kb16 0
XDB16 kb16 kb16 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS16 bus16 0 V = v(vref16) / 2
VS16 vdds vs16 0
XS16 pb16 pbc16 sel vdds en bus16 bus16 vs16 vdds standin
XT16 pb16 pbc16 sel vdds en bus16 bus16 vdds vdds standin
XREF17 en vref17 pb17 pbc17 ia17 ib17 vdd 0 reference_th
VA17 ia17 ka17 0
XDA17 ka17 ka17 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB17 ib17 kb17 0
XDB17 kb17 kb17 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS17 bus17 0 V = v(vref17) / 2
VS17 vdds vs17 0
XS17 pb17 pbc17 sel vdds en bus17 bus17 vs17 vdds standin
XT17 pb17 pbc17 sel vdds en bus17 bus17 vdds vdds standin
XREF18 en vref18 pb18 pbc18 ia18 ib18 vdd 0 reference_th
VA18 ia18 ka18 0
XDA18 ka18 ka18 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB18 ib18 kb18 0
XDB18 kb18 kb18 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS18 bus18 0 V = v(vref18) / 2
VS18 vdds vs18 0
XS18 pb18 pbc18 sel vdds en bus18 bus18 vs18 vdds standin
XT18 pb18 pbc18 sel vdds en bus18 bus18 vdds vdds standin
XREF19 en vref19 pb19 pbc19 ia19 ib19 vdd 0 reference_th
VA19 ia19 ka19 0
XDA19 ka19 ka19 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB19 ib19 kb19 0
XDB19 kb19 kb19 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS19 bus19 0 V = v(vref19) / 2
VS19 vdds vs19 0
XS19 pb19 pbc19 sel vdds en bus19 bus19 vs19 vdds standin
XT19 pb19 pbc19 sel vdds en bus19 bus19 vdds vdds standin
XREF20 en vref20 pb20 pbc20 ia20 ib20 vdd 0 reference_th
VA20 ia20 ka20 0
XDA20 ka20 ka20 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB20 ib20 kb20 0
XDB20 kb20 kb20 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS20 bus20 0 V = v(vref20) / 2
VS20 vdds vs20 0
XS20 pb20 pbc20 sel vdds en bus20 bus20 vs20 vdds standin
XT20 pb20 pbc20 sel vdds en bus20 bus20 vdds vdds standin
XREF21 en vref21 pb21 pbc21 ia21 ib21 vdd 0 reference_th
VA21 ia21 ka21 0
XDA21 ka21 ka21 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB21 ib21 kb21 0
XDB21 kb21 kb21 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS21 bus21 0 V = v(vref21) / 2
VS21 vdds vs21 0
XS21 pb21 pbc21 sel vdds en bus21 bus21 vs21 vdds standin
XT21 pb21 pbc21 sel vdds en bus21 bus21 vdds vdds standin
XREF22 en vref22 pb22 pbc22 ia22 ib22 vdd 0 reference_th
VA22 ia22 ka22 0
XDA22 ka22 ka22 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB22 ib22 kb22 0
XDB22 kb22 kb22 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS22 bus22 0 V = v(vref22) / 2
VS22 vdds vs22 0
XS22 pb22 pbc22 sel vdds en bus22 bus22 vs22 vdds standin
XT22 pb22 pbc22 sel vdds en bus22 bus22 vdds vdds standin
XREF23 en vref23 pb23 pbc23 ia23 ib23 vdd 0 reference_th
VA23 ia23 ka23 0
XDA23 ka23 ka23 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB23 ib23 kb23 0
XDB23 kb23 kb23 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS23 bus23 0 V = v(vref23) / 2
VS23 vdds vs23 0
XS23 pb23 pbc23 sel vdds en bus23 bus23 vs23 vdds standin
XT23 pb23 pbc23 sel vdds en bus23 bus23 vdds vdds standin
XREF24 en vref24 pb24 pbc24 ia24 ib24 vdd 0 reference_th
VA24 ia24 ka24 0
XDA24 ka24 ka24 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB24 ib24 kb24 0
XDB24 kb24 kb24 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS24 bus24 0 V = v(vref24) / 2
VS24 vdds vs24 0
XS24 pb24 pbc24 sel vdds en bus24 bus24 vs24 vdds standin
XT24 pb24 pbc24 sel vdds en bus24 bus24 vdds vdds standin
XREF25 en vref25 pb25 pbc25 ia25 ib25 vdd 0 reference_th
VA25 ia25 ka25 0
XDA25 ka25 ka25 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB25 ib25 kb25 0
XDB25 kb25 kb25 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS25 bus25 0 V = v(vref25) / 2
VS25 vdds vs25 0
XS25 pb25 pbc25 sel vdds en bus25 bus25 vs25 vdds standin
XT25 pb25 pbc25 sel vdds en bus25 bus25 vdds vdds standin
XREF26 en vref26 pb26 pbc26 ia26 ib26 vdd 0 reference_th
VA26 ia26 ka26 0
XDA26 ka26 ka26 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB26 ib26 kb26 0
XDB26 kb26 kb26 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS26 bus26 0 V = v(vref26) / 2
VS26 vdds vs26 0
XS26 pb26 pbc26 sel vdds en bus26 bus26 vs26 vdds standin
XT26 pb26 pbc26 sel vdds en bus26 bus26 vdds vdds standin
XREF27 en vref27 pb27 pbc27 ia27 ib27 vdd 0 reference_th
VA27 ia27 ka27 0
XDA27 ka27 ka27 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB27 ib27 kb27 0
XDB27 kb27 kb27 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS27 bus27 0 V = v(vref27) / 2
VS27 vdds vs27 0
XS27 pb27 pbc27 sel vdds en bus27 bus27 vs27 vdds standin
XT27 pb27 pbc27 sel vdds en bus27 bus27 vdds vdds standin
XREF28 en vref28 pb28 pbc28 ia28 ib28 vdd 0 reference_th
VA28 ia28 ka28 0
XDA28 ka28 ka28 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB28 ib28 kb28 0
XDB28 kb28 kb28 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS28 bus28 0 V = v(vref28) / 2
VS28 vdds vs28 0
XS28 pb28 pbc28 sel vdds en bus28 bus28 vs28 vdds standin
XT28 pb28 pbc28 sel vdds en bus28 bus28 vdds vdds standin
XREF29 en vref29 pb29 pbc29 ia29 ib29 vdd 0 reference_th
VA29 ia29 ka29 0
XDA29 ka29 ka29 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB29 ib29 kb29 0
XDB29 kb29 kb29 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS29 bus29 0 V = v(vref29) / 2
VS29 vdds vs29 0
XS29 pb29 pbc29 sel vdds en bus29 bus29 vs29 vdds standin
XT29 pb29 pbc29 sel vdds en bus29 bus29 vdds vdds standin
XREF30 en vref30 pb30 pbc30 ia30 ib30 vdd 0 reference_th
VA30 ia30 ka30 0
XDA30 ka30 ka30 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB30 ib30 kb30 0
XDB30 kb30 kb30 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS30 bus30 0 V = v(vref30) / 2
VS30 vdds vs30 0
XS30 pb30 pbc30 sel vdds en bus30 bus30 vs30 vdds standin
XT30 pb30 pbc30 sel vdds en bus30 bus30 vdds vdds standin
XREF31 en vref31 pb31 pbc31 ia31 ib31 vdd 0 reference_th
VA31 ia31 ka31 0
XDA31 ka31 ka31 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB31 ib31 kb31 0
XDB31 kb31 kb31 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS31 bus31 0 V = v(vref31) / 2
VS31 vdds vs31 0
XS31 pb31 pbc31 sel vdds en bus31 bus31 vs31 vdds standin
XT31 pb31 pbc31 sel vdds en bus31 bus31 vdds vdds standin
XREF32 en vref32 pb32 pbc32 ia32 ib32 vdd 0 reference_th
VA32 ia32 ka32 0
XDA32 ka32 ka32 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB32 ib32 kb32 0
XDB32 kb32 kb32 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS32 bus32 0 V = v(vref32) / 2
VS32 vdds vs32 0
XS32 pb32 pbc32 sel vdds en bus32 bus32 vs32 vdds standin
XT32 pb32 pbc32 sel vdds en bus32 bus32 vdds vdds standin
XREF33 en vref33 pb33 pbc33 ia33 ib33 vdd 0 reference_th
VA33 ia33 ka33 0
XDA33 ka33 ka33 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB33 ib33 kb33 0
XDB33 kb33 kb33 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS33 bus33 0 V = v(vref33) / 2
VS33 vdds vs33 0
XS33 pb33 pbc33 sel vdds en bus33 bus33 vs33 vdds standin
XT33 pb33 pbc33 sel vdds en bus33 bus33 vdds vdds standin
XREF34 en vref34 pb34 pbc34 ia34 ib34 vdd 0 reference_th
VA34 ia34 ka34 0
XDA34 ka34 ka34 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB34 ib34 kb34 0
XDB34 kb34 kb34 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS34 bus34 0 V = v(vref34) / 2
VS34 vdds vs34 0
XS34 pb34 pbc34 sel vdds en bus34 bus34 vs34 vdds standin
XT34 pb34 pbc34 sel vdds en bus34 bus34 vdds vdds standin
XREF35 en vref35 pb35 pbc35 ia35 ib35 vdd 0 reference_th
VA35 ia35 ka35 0
XDA35 ka35 ka35 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB35 ib35 kb35 0
XDB35 kb35 kb35 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS35 bus35 0 V = v(vref35) / 2
VS35 vdds vs35 0
XS35 pb35 pbc35 sel vdds en bus35 bus35 vs35 vdds standin
XT35 pb35 pbc35 sel vdds en bus35 bus35 vdds vdds standin
XREF36 en vref36 pb36 pbc36 ia36 ib36 vdd 0 reference_th
VA36 ia36 ka36 0
XDA36 ka36 ka36 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB36 ib36 kb36 0
XDB36 kb36 kb36 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS36 bus36 0 V = v(vref36) / 2
VS36 vdds vs36 0
XS36 pb36 pbc36 sel vdds en bus36 bus36 vs36 vdds standin
XT36 pb36 pbc36 sel vdds en bus36 bus36 vdds vdds standin
XREF37 en vref37 pb37 pbc37 ia37 ib37 vdd 0 reference_th
VA37 ia37 ka37 0
XDA37 ka37 ka37 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB37 ib37 kb37 0
XDB37 kb37 kb37 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS37 bus37 0 V = v(vref37) / 2
VS37 vdds vs37 0
XS37 pb37 pbc37 sel vdds en bus37 bus37 vs37 vdds standin
XT37 pb37 pbc37 sel vdds en bus37 bus37 vdds vdds standin
XREF38 en vref38 pb38 pbc38 ia38 ib38 vdd 0 reference_th
VA38 ia38 ka38 0
XDA38 ka38 ka38 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB38 ib38 kb38 0
XDB38 kb38 kb38 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS38 bus38 0 V = v(vref38) / 2
VS38 vdds vs38 0
XS38 pb38 pbc38 sel vdds en bus38 bus38 vs38 vdds standin
XT38 pb38 pbc38 sel vdds en bus38 bus38 vdds vdds standin
XREF39 en vref39 pb39 pbc39 ia39 ib39 vdd 0 reference_th
VA39 ia39 ka39 0
XDA39 ka39 ka39 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB39 ib39 kb39 0
XDB39 kb39 kb39 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS39 bus39 0 V = v(vref39) / 2
VS39 vdds vs39 0
XS39 pb39 pbc39 sel vdds en bus39 bus39 vs39 vdds standin
XT39 pb39 pbc39 sel vdds en bus39 bus39 vdds vdds standin
XREF40 en vref40 pb40 pbc40 ia40 ib40 vdd 0 reference_th
VA40 ia40 ka40 0
XDA40 ka40 ka40 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VB40 ib40 kb40 0
XDB40 kb40 kb40 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
BBUS40 bus40 0 V = v(vref40) / 2
VS40 vdds vs40 0
XS40 pb40 pbc40 sel vdds en bus40 bus40 vs40 vdds standin
XT40 pb40 pbc40 sel vdds en bus40 bus40 vdds vdds standin
.control
tran 1n 120n 0 2n
meas tran vr1 find v(vref1) at=120n
meas tran ic1 find i(VS1) at=120n
meas tran ia1 find i(VA1) at=120n
meas tran ib1 find i(VB1) at=120n
if ic1 > 20e-9
  let t0 = vr1 * @CU@ / ic1
  let leg = ia1 / ib1
  echo "RESULT t0_s1 $&t0"
  echo "RESULT vref_s1 $&vr1"
  echo "RESULT ichg_s1 $&ic1"
  echo "RESULT leg_s1 $&leg"
else
  echo "ERROR: copy 1 is off (vref $&vr1 V, ichg $&ic1 A): the zero-current state; no figures for sample 1"
end
meas tran vr2 find v(vref2) at=120n
meas tran ic2 find i(VS2) at=120n
meas tran ia2 find i(VA2) at=120n
meas tran ib2 find i(VB2) at=120n
if ic2 > 20e-9
  let t0 = vr2 * @CU@ / ic2
  let leg = ia2 / ib2
  echo "RESULT t0_s2 $&t0"
  echo "RESULT vref_s2 $&vr2"
  echo "RESULT ichg_s2 $&ic2"
  echo "RESULT leg_s2 $&leg"
else
  echo "ERROR: copy 2 is off (vref $&vr2 V, ichg $&ic2 A): the zero-current state; no figures for sample 2"
end
meas tran vr3 find v(vref3) at=120n
meas tran ic3 find i(VS3) at=120n
meas tran ia3 find i(VA3) at=120n
meas tran ib3 find i(VB3) at=120n
if ic3 > 20e-9
  let t0 = vr3 * @CU@ / ic3
  let leg = ia3 / ib3
  echo "RESULT t0_s3 $&t0"
  echo "RESULT vref_s3 $&vr3"
  echo "RESULT ichg_s3 $&ic3"
  echo "RESULT leg_s3 $&leg"
else
  echo "ERROR: copy 3 is off (vref $&vr3 V, ichg $&ic3 A): the zero-current state; no figures for sample 3"
end
meas tran vr4 find v(vref4) at=120n
meas tran ic4 find i(VS4) at=120n
meas tran ia4 find i(VA4) at=120n
meas tran ib4 find i(VB4) at=120n
if ic4 > 20e-9
  let t0 = vr4 * @CU@ / ic4
  let leg = ia4 / ib4
  echo "RESULT t0_s4 $&t0"
  echo "RESULT vref_s4 $&vr4"
  echo "RESULT ichg_s4 $&ic4"
  echo "RESULT leg_s4 $&leg"
else
  echo "ERROR: copy 4 is off (vref $&vr4 V, ichg $&ic4 A): the zero-current state; no figures for sample 4"
end
meas tran vr5 find v(vref5) at=120n
meas tran ic5 find i(VS5) at=120n
meas tran ia5 find i(VA5) at=120n
meas tran ib5 find i(VB5) at=120n
if ic5 > 20e-9
  let t0 = vr5 * @CU@ / ic5
  let leg = ia5 / ib5
  echo "RESULT t0_s5 $&t0"
  echo "RESULT vref_s5 $&vr5"
  echo "RESULT ichg_s5 $&ic5"
  echo "RESULT leg_s5 $&leg"
else
  echo "ERROR: copy 5 is off (vref $&vr5 V, ichg $&ic5 A): the zero-current state; no figures for sample 5"
end
meas tran vr6 find v(vref6) at=120n
meas tran ic6 find i(VS6) at=120n
meas tran ia6 find i(VA6) at=120n
meas tran ib6 find i(VB6) at=120n
if ic6 > 20e-9
  let t0 = vr6 * @CU@ / ic6
  let leg = ia6 / ib6
  echo "RESULT t0_s6 $&t0"
  echo "RESULT vref_s6 $&vr6"
  echo "RESULT ichg_s6 $&ic6"
  echo "RESULT leg_s6 $&leg"
else
  echo "ERROR: copy 6 is off (vref $&vr6 V, ichg $&ic6 A): the zero-current state; no figures for sample 6"
end
meas tran vr7 find v(vref7) at=120n
meas tran ic7 find i(VS7) at=120n
meas tran ia7 find i(VA7) at=120n
meas tran ib7 find i(VB7) at=120n
if ic7 > 20e-9
  let t0 = vr7 * @CU@ / ic7
  let leg = ia7 / ib7
  echo "RESULT t0_s7 $&t0"
  echo "RESULT vref_s7 $&vr7"
  echo "RESULT ichg_s7 $&ic7"
  echo "RESULT leg_s7 $&leg"
else
  echo "ERROR: copy 7 is off (vref $&vr7 V, ichg $&ic7 A): the zero-current state; no figures for sample 7"
end
meas tran vr8 find v(vref8) at=120n
meas tran ic8 find i(VS8) at=120n
meas tran ia8 find i(VA8) at=120n
meas tran ib8 find i(VB8) at=120n
if ic8 > 20e-9
  let t0 = vr8 * @CU@ / ic8
  let leg = ia8 / ib8
  echo "RESULT t0_s8 $&t0"
  echo "RESULT vref_s8 $&vr8"
  echo "RESULT ichg_s8 $&ic8"
  echo "RESULT leg_s8 $&leg"
else
  echo "ERROR: copy 8 is off (vref $&vr8 V, ichg $&ic8 A): the zero-current state; no figures for sample 8"
end
meas tran vr9 find v(vref9) at=120n
meas tran ic9 find i(VS9) at=120n
meas tran ia9 find i(VA9) at=120n
meas tran ib9 find i(VB9) at=120n
if ic9 > 20e-9
  let t0 = vr9 * @CU@ / ic9
  let leg = ia9 / ib9
  echo "RESULT t0_s9 $&t0"
  echo "RESULT vref_s9 $&vr9"
  echo "RESULT ichg_s9 $&ic9"
  echo "RESULT leg_s9 $&leg"
else
  echo "ERROR: copy 9 is off (vref $&vr9 V, ichg $&ic9 A): the zero-current state; no figures for sample 9"
end
meas tran vr10 find v(vref10) at=120n
meas tran ic10 find i(VS10) at=120n
meas tran ia10 find i(VA10) at=120n
meas tran ib10 find i(VB10) at=120n
if ic10 > 20e-9
  let t0 = vr10 * @CU@ / ic10
  let leg = ia10 / ib10
  echo "RESULT t0_s10 $&t0"
  echo "RESULT vref_s10 $&vr10"
  echo "RESULT ichg_s10 $&ic10"
  echo "RESULT leg_s10 $&leg"
else
  echo "ERROR: copy 10 is off (vref $&vr10 V, ichg $&ic10 A): the zero-current state; no figures for sample 10"
end
meas tran vr11 find v(vref11) at=120n
meas tran ic11 find i(VS11) at=120n
meas tran ia11 find i(VA11) at=120n
meas tran ib11 find i(VB11) at=120n
if ic11 > 20e-9
  let t0 = vr11 * @CU@ / ic11
  let leg = ia11 / ib11
  echo "RESULT t0_s11 $&t0"
  echo "RESULT vref_s11 $&vr11"
  echo "RESULT ichg_s11 $&ic11"
  echo "RESULT leg_s11 $&leg"
else
  echo "ERROR: copy 11 is off (vref $&vr11 V, ichg $&ic11 A): the zero-current state; no figures for sample 11"
end
meas tran vr12 find v(vref12) at=120n
meas tran ic12 find i(VS12) at=120n
meas tran ia12 find i(VA12) at=120n
meas tran ib12 find i(VB12) at=120n
if ic12 > 20e-9
  let t0 = vr12 * @CU@ / ic12
  let leg = ia12 / ib12
  echo "RESULT t0_s12 $&t0"
  echo "RESULT vref_s12 $&vr12"
  echo "RESULT ichg_s12 $&ic12"
  echo "RESULT leg_s12 $&leg"
else
  echo "ERROR: copy 12 is off (vref $&vr12 V, ichg $&ic12 A): the zero-current state; no figures for sample 12"
end
meas tran vr13 find v(vref13) at=120n
meas tran ic13 find i(VS13) at=120n
meas tran ia13 find i(VA13) at=120n
meas tran ib13 find i(VB13) at=120n
if ic13 > 20e-9
  let t0 = vr13 * @CU@ / ic13
  let leg = ia13 / ib13
  echo "RESULT t0_s13 $&t0"
  echo "RESULT vref_s13 $&vr13"
  echo "RESULT ichg_s13 $&ic13"
  echo "RESULT leg_s13 $&leg"
else
  echo "ERROR: copy 13 is off (vref $&vr13 V, ichg $&ic13 A): the zero-current state; no figures for sample 13"
end
meas tran vr14 find v(vref14) at=120n
meas tran ic14 find i(VS14) at=120n
meas tran ia14 find i(VA14) at=120n
meas tran ib14 find i(VB14) at=120n
if ic14 > 20e-9
  let t0 = vr14 * @CU@ / ic14
  let leg = ia14 / ib14
  echo "RESULT t0_s14 $&t0"
  echo "RESULT vref_s14 $&vr14"
  echo "RESULT ichg_s14 $&ic14"
  echo "RESULT leg_s14 $&leg"
else
  echo "ERROR: copy 14 is off (vref $&vr14 V, ichg $&ic14 A): the zero-current state; no figures for sample 14"
end
meas tran vr15 find v(vref15) at=120n
meas tran ic15 find i(VS15) at=120n
meas tran ia15 find i(VA15) at=120n
meas tran ib15 find i(VB15) at=120n
if ic15 > 20e-9
  let t0 = vr15 * @CU@ / ic15
  let leg = ia15 / ib15
  echo "RESULT t0_s15 $&t0"
  echo "RESULT vref_s15 $&vr15"
  echo "RESULT ichg_s15 $&ic15"
  echo "RESULT leg_s15 $&leg"
else
  echo "ERROR: copy 15 is off (vref $&vr15 V, ichg $&ic15 A): the zero-current state; no figures for sample 15"
end
meas tran vr16 find v(vref16) at=120n
meas tran ic16 find i(VS16) at=120n
meas tran ia16 find i(VA16) at=120n
meas tran ib16 find i(VB16) at=120n
if ic16 > 20e-9
  let t0 = vr16 * @CU@ / ic16
  let leg = ia16 / ib16
  echo "RESULT t0_s16 $&t0"
  echo "RESULT vref_s16 $&vr16"
  echo "RESULT ichg_s16 $&ic16"
  echo "RESULT leg_s16 $&leg"
else
  echo "ERROR: copy 16 is off (vref $&vr16 V, ichg $&ic16 A): the zero-current state; no figures for sample 16"
end
meas tran vr17 find v(vref17) at=120n
meas tran ic17 find i(VS17) at=120n
meas tran ia17 find i(VA17) at=120n
meas tran ib17 find i(VB17) at=120n
if ic17 > 20e-9
  let t0 = vr17 * @CU@ / ic17
  let leg = ia17 / ib17
  echo "RESULT t0_s17 $&t0"
  echo "RESULT vref_s17 $&vr17"
  echo "RESULT ichg_s17 $&ic17"
  echo "RESULT leg_s17 $&leg"
else
  echo "ERROR: copy 17 is off (vref $&vr17 V, ichg $&ic17 A): the zero-current state; no figures for sample 17"
end
meas tran vr18 find v(vref18) at=120n
meas tran ic18 find i(VS18) at=120n
meas tran ia18 find i(VA18) at=120n
meas tran ib18 find i(VB18) at=120n
if ic18 > 20e-9
  let t0 = vr18 * @CU@ / ic18
  let leg = ia18 / ib18
  echo "RESULT t0_s18 $&t0"
  echo "RESULT vref_s18 $&vr18"
  echo "RESULT ichg_s18 $&ic18"
  echo "RESULT leg_s18 $&leg"
else
  echo "ERROR: copy 18 is off (vref $&vr18 V, ichg $&ic18 A): the zero-current state; no figures for sample 18"
end
meas tran vr19 find v(vref19) at=120n
meas tran ic19 find i(VS19) at=120n
meas tran ia19 find i(VA19) at=120n
meas tran ib19 find i(VB19) at=120n
if ic19 > 20e-9
  let t0 = vr19 * @CU@ / ic19
  let leg = ia19 / ib19
  echo "RESULT t0_s19 $&t0"
  echo "RESULT vref_s19 $&vr19"
  echo "RESULT ichg_s19 $&ic19"
  echo "RESULT leg_s19 $&leg"
else
  echo "ERROR: copy 19 is off (vref $&vr19 V, ichg $&ic19 A): the zero-current state; no figures for sample 19"
end
meas tran vr20 find v(vref20) at=120n
meas tran ic20 find i(VS20) at=120n
meas tran ia20 find i(VA20) at=120n
meas tran ib20 find i(VB20) at=120n
if ic20 > 20e-9
  let t0 = vr20 * @CU@ / ic20
  let leg = ia20 / ib20
  echo "RESULT t0_s20 $&t0"
  echo "RESULT vref_s20 $&vr20"
  echo "RESULT ichg_s20 $&ic20"
  echo "RESULT leg_s20 $&leg"
else
  echo "ERROR: copy 20 is off (vref $&vr20 V, ichg $&ic20 A): the zero-current state; no figures for sample 20"
end
meas tran vr21 find v(vref21) at=120n
meas tran ic21 find i(VS21) at=120n
meas tran ia21 find i(VA21) at=120n
meas tran ib21 find i(VB21) at=120n
if ic21 > 20e-9
  let t0 = vr21 * @CU@ / ic21
  let leg = ia21 / ib21
  echo "RESULT t0_s21 $&t0"
  echo "RESULT vref_s21 $&vr21"
  echo "RESULT ichg_s21 $&ic21"
  echo "RESULT leg_s21 $&leg"
else
  echo "ERROR: copy 21 is off (vref $&vr21 V, ichg $&ic21 A): the zero-current state; no figures for sample 21"
end
meas tran vr22 find v(vref22) at=120n
meas tran ic22 find i(VS22) at=120n
meas tran ia22 find i(VA22) at=120n
meas tran ib22 find i(VB22) at=120n
if ic22 > 20e-9
  let t0 = vr22 * @CU@ / ic22
  let leg = ia22 / ib22
  echo "RESULT t0_s22 $&t0"
  echo "RESULT vref_s22 $&vr22"
  echo "RESULT ichg_s22 $&ic22"
  echo "RESULT leg_s22 $&leg"
else
  echo "ERROR: copy 22 is off (vref $&vr22 V, ichg $&ic22 A): the zero-current state; no figures for sample 22"
end
meas tran vr23 find v(vref23) at=120n
meas tran ic23 find i(VS23) at=120n
meas tran ia23 find i(VA23) at=120n
meas tran ib23 find i(VB23) at=120n
if ic23 > 20e-9
  let t0 = vr23 * @CU@ / ic23
  let leg = ia23 / ib23
  echo "RESULT t0_s23 $&t0"
  echo "RESULT vref_s23 $&vr23"
  echo "RESULT ichg_s23 $&ic23"
  echo "RESULT leg_s23 $&leg"
else
  echo "ERROR: copy 23 is off (vref $&vr23 V, ichg $&ic23 A): the zero-current state; no figures for sample 23"
end
meas tran vr24 find v(vref24) at=120n
meas tran ic24 find i(VS24) at=120n
meas tran ia24 find i(VA24) at=120n
meas tran ib24 find i(VB24) at=120n
if ic24 > 20e-9
  let t0 = vr24 * @CU@ / ic24
  let leg = ia24 / ib24
  echo "RESULT t0_s24 $&t0"
  echo "RESULT vref_s24 $&vr24"
  echo "RESULT ichg_s24 $&ic24"
  echo "RESULT leg_s24 $&leg"
else
  echo "ERROR: copy 24 is off (vref $&vr24 V, ichg $&ic24 A): the zero-current state; no figures for sample 24"
end
meas tran vr25 find v(vref25) at=120n
meas tran ic25 find i(VS25) at=120n
meas tran ia25 find i(VA25) at=120n
meas tran ib25 find i(VB25) at=120n
if ic25 > 20e-9
  let t0 = vr25 * @CU@ / ic25
  let leg = ia25 / ib25
  echo "RESULT t0_s25 $&t0"
  echo "RESULT vref_s25 $&vr25"
  echo "RESULT ichg_s25 $&ic25"
  echo "RESULT leg_s25 $&leg"
else
  echo "ERROR: copy 25 is off (vref $&vr25 V, ichg $&ic25 A): the zero-current state; no figures for sample 25"
end
meas tran vr26 find v(vref26) at=120n
meas tran ic26 find i(VS26) at=120n
meas tran ia26 find i(VA26) at=120n
meas tran ib26 find i(VB26) at=120n
if ic26 > 20e-9
  let t0 = vr26 * @CU@ / ic26
  let leg = ia26 / ib26
  echo "RESULT t0_s26 $&t0"
  echo "RESULT vref_s26 $&vr26"
  echo "RESULT ichg_s26 $&ic26"
  echo "RESULT leg_s26 $&leg"
else
  echo "ERROR: copy 26 is off (vref $&vr26 V, ichg $&ic26 A): the zero-current state; no figures for sample 26"
end
meas tran vr27 find v(vref27) at=120n
meas tran ic27 find i(VS27) at=120n
meas tran ia27 find i(VA27) at=120n
meas tran ib27 find i(VB27) at=120n
if ic27 > 20e-9
  let t0 = vr27 * @CU@ / ic27
  let leg = ia27 / ib27
  echo "RESULT t0_s27 $&t0"
  echo "RESULT vref_s27 $&vr27"
  echo "RESULT ichg_s27 $&ic27"
  echo "RESULT leg_s27 $&leg"
else
  echo "ERROR: copy 27 is off (vref $&vr27 V, ichg $&ic27 A): the zero-current state; no figures for sample 27"
end
meas tran vr28 find v(vref28) at=120n
meas tran ic28 find i(VS28) at=120n
meas tran ia28 find i(VA28) at=120n
meas tran ib28 find i(VB28) at=120n
if ic28 > 20e-9
  let t0 = vr28 * @CU@ / ic28
  let leg = ia28 / ib28
  echo "RESULT t0_s28 $&t0"
  echo "RESULT vref_s28 $&vr28"
  echo "RESULT ichg_s28 $&ic28"
  echo "RESULT leg_s28 $&leg"
else
  echo "ERROR: copy 28 is off (vref $&vr28 V, ichg $&ic28 A): the zero-current state; no figures for sample 28"
end
meas tran vr29 find v(vref29) at=120n
meas tran ic29 find i(VS29) at=120n
meas tran ia29 find i(VA29) at=120n
meas tran ib29 find i(VB29) at=120n
if ic29 > 20e-9
  let t0 = vr29 * @CU@ / ic29
  let leg = ia29 / ib29
  echo "RESULT t0_s29 $&t0"
  echo "RESULT vref_s29 $&vr29"
  echo "RESULT ichg_s29 $&ic29"
  echo "RESULT leg_s29 $&leg"
else
  echo "ERROR: copy 29 is off (vref $&vr29 V, ichg $&ic29 A): the zero-current state; no figures for sample 29"
end
meas tran vr30 find v(vref30) at=120n
meas tran ic30 find i(VS30) at=120n
meas tran ia30 find i(VA30) at=120n
meas tran ib30 find i(VB30) at=120n
if ic30 > 20e-9
  let t0 = vr30 * @CU@ / ic30
  let leg = ia30 / ib30
  echo "RESULT t0_s30 $&t0"
  echo "RESULT vref_s30 $&vr30"
  echo "RESULT ichg_s30 $&ic30"
  echo "RESULT leg_s30 $&leg"
else
  echo "ERROR: copy 30 is off (vref $&vr30 V, ichg $&ic30 A): the zero-current state; no figures for sample 30"
end
meas tran vr31 find v(vref31) at=120n
meas tran ic31 find i(VS31) at=120n
meas tran ia31 find i(VA31) at=120n
meas tran ib31 find i(VB31) at=120n
if ic31 > 20e-9
  let t0 = vr31 * @CU@ / ic31
  let leg = ia31 / ib31
  echo "RESULT t0_s31 $&t0"
  echo "RESULT vref_s31 $&vr31"
  echo "RESULT ichg_s31 $&ic31"
  echo "RESULT leg_s31 $&leg"
else
  echo "ERROR: copy 31 is off (vref $&vr31 V, ichg $&ic31 A): the zero-current state; no figures for sample 31"
end
meas tran vr32 find v(vref32) at=120n
meas tran ic32 find i(VS32) at=120n
meas tran ia32 find i(VA32) at=120n
meas tran ib32 find i(VB32) at=120n
if ic32 > 20e-9
  let t0 = vr32 * @CU@ / ic32
  let leg = ia32 / ib32
  echo "RESULT t0_s32 $&t0"
  echo "RESULT vref_s32 $&vr32"
  echo "RESULT ichg_s32 $&ic32"
  echo "RESULT leg_s32 $&leg"
else
  echo "ERROR: copy 32 is off (vref $&vr32 V, ichg $&ic32 A): the zero-current state; no figures for sample 32"
end
meas tran vr33 find v(vref33) at=120n
meas tran ic33 find i(VS33) at=120n
meas tran ia33 find i(VA33) at=120n
meas tran ib33 find i(VB33) at=120n
if ic33 > 20e-9
  let t0 = vr33 * @CU@ / ic33
  let leg = ia33 / ib33
  echo "RESULT t0_s33 $&t0"
  echo "RESULT vref_s33 $&vr33"
  echo "RESULT ichg_s33 $&ic33"
  echo "RESULT leg_s33 $&leg"
else
  echo "ERROR: copy 33 is off (vref $&vr33 V, ichg $&ic33 A): the zero-current state; no figures for sample 33"
end
meas tran vr34 find v(vref34) at=120n
meas tran ic34 find i(VS34) at=120n
meas tran ia34 find i(VA34) at=120n
meas tran ib34 find i(VB34) at=120n
if ic34 > 20e-9
  let t0 = vr34 * @CU@ / ic34
  let leg = ia34 / ib34
  echo "RESULT t0_s34 $&t0"
  echo "RESULT vref_s34 $&vr34"
  echo "RESULT ichg_s34 $&ic34"
  echo "RESULT leg_s34 $&leg"
else
  echo "ERROR: copy 34 is off (vref $&vr34 V, ichg $&ic34 A): the zero-current state; no figures for sample 34"
end
meas tran vr35 find v(vref35) at=120n
meas tran ic35 find i(VS35) at=120n
meas tran ia35 find i(VA35) at=120n
meas tran ib35 find i(VB35) at=120n
if ic35 > 20e-9
  let t0 = vr35 * @CU@ / ic35
  let leg = ia35 / ib35
  echo "RESULT t0_s35 $&t0"
  echo "RESULT vref_s35 $&vr35"
  echo "RESULT ichg_s35 $&ic35"
  echo "RESULT leg_s35 $&leg"
else
  echo "ERROR: copy 35 is off (vref $&vr35 V, ichg $&ic35 A): the zero-current state; no figures for sample 35"
end
meas tran vr36 find v(vref36) at=120n
meas tran ic36 find i(VS36) at=120n
meas tran ia36 find i(VA36) at=120n
meas tran ib36 find i(VB36) at=120n
if ic36 > 20e-9
  let t0 = vr36 * @CU@ / ic36
  let leg = ia36 / ib36
  echo "RESULT t0_s36 $&t0"
  echo "RESULT vref_s36 $&vr36"
  echo "RESULT ichg_s36 $&ic36"
  echo "RESULT leg_s36 $&leg"
else
  echo "ERROR: copy 36 is off (vref $&vr36 V, ichg $&ic36 A): the zero-current state; no figures for sample 36"
end
meas tran vr37 find v(vref37) at=120n
meas tran ic37 find i(VS37) at=120n
meas tran ia37 find i(VA37) at=120n
meas tran ib37 find i(VB37) at=120n
if ic37 > 20e-9
  let t0 = vr37 * @CU@ / ic37
  let leg = ia37 / ib37
  echo "RESULT t0_s37 $&t0"
  echo "RESULT vref_s37 $&vr37"
  echo "RESULT ichg_s37 $&ic37"
  echo "RESULT leg_s37 $&leg"
else
  echo "ERROR: copy 37 is off (vref $&vr37 V, ichg $&ic37 A): the zero-current state; no figures for sample 37"
end
meas tran vr38 find v(vref38) at=120n
meas tran ic38 find i(VS38) at=120n
meas tran ia38 find i(VA38) at=120n
meas tran ib38 find i(VB38) at=120n
if ic38 > 20e-9
  let t0 = vr38 * @CU@ / ic38
  let leg = ia38 / ib38
  echo "RESULT t0_s38 $&t0"
  echo "RESULT vref_s38 $&vr38"
  echo "RESULT ichg_s38 $&ic38"
  echo "RESULT leg_s38 $&leg"
else
  echo "ERROR: copy 38 is off (vref $&vr38 V, ichg $&ic38 A): the zero-current state; no figures for sample 38"
end
meas tran vr39 find v(vref39) at=120n
meas tran ic39 find i(VS39) at=120n
meas tran ia39 find i(VA39) at=120n
meas tran ib39 find i(VB39) at=120n
if ic39 > 20e-9
  let t0 = vr39 * @CU@ / ic39
  let leg = ia39 / ib39
  echo "RESULT t0_s39 $&t0"
  echo "RESULT vref_s39 $&vr39"
  echo "RESULT ichg_s39 $&ic39"
  echo "RESULT leg_s39 $&leg"
else
  echo "ERROR: copy 39 is off (vref $&vr39 V, ichg $&ic39 A): the zero-current state; no figures for sample 39"
end
meas tran vr40 find v(vref40) at=120n
meas tran ic40 find i(VS40) at=120n
meas tran ia40 find i(VA40) at=120n
meas tran ib40 find i(VB40) at=120n
if ic40 > 20e-9
  let t0 = vr40 * @CU@ / ic40
  let leg = ia40 / ib40
  echo "RESULT t0_s40 $&t0"
  echo "RESULT vref_s40 $&vr40"
  echo "RESULT ichg_s40 $&ic40"
  echo "RESULT leg_s40 $&leg"
else
  echo "ERROR: copy 40 is off (vref $&vr40 V, ichg $&ic40 A): the zero-current state; no figures for sample 40"
end
.endc
.end
