* enable: the comparator just after EN rises (the reference switched on by the
* same EN edge).
* enable_settle: from EN crossing vdd/2 to the last time the supply current
*   crosses 90 % of its settled value (the average from 400 to 500 ns), the
*   bus held at 0 V.
* ramp_delay_k0_after_enable: delay of a k = 0 ramp (threshold reached T0
*   after it starts) whose threshold crossing comes 64 T0 after EN rises, the
*   earliest a comparator can be asked to answer in a conversion (bus S
*   charging C6 right after a short TIn).
* out_before_crossing_k0_after_enable: the greatest v(OUT) of that k = 0
*   instance from t = 0 to its input crossing VREF (the crossing its delay is
*   timed from): OUT must stay low through EN rising and the wait below the
*   threshold.
* out_while_below_after_enable: a third instance (H) whose input sits at
*   VREF - 50 mV for the whole run: the greatest v(OUT) from EN crossing
*   vdd/2 to the end of the run (500 ns), through EN rising and its bias
*   settling. H shares the reference of the S instance, as KS and KR share
*   one in the converter: its IB is that reference's second comparator leg
*   IBK2 (the same bias as IBK1: each leg is three of the core's mirror units
*   with their cascodes, on the same PB and PBC), and its INN is the same
*   VREF node. The S instance's input is static at 0 V, so S does not kick
*   VREF; H's input follows the shared VREF node less 50 mV. H has a supply
*   of its own (the current read for enable_settle stays the S instance's).
* Each OUT drives two sky130_fd_sc_hd__inv_1 inputs on a supply of their own;
* each instance has its own supply so that its current is its own.
* Integration: gear (the trapezoidal rule rings from step to step after an
* enable edge, and the last crossing of the 90 % level then comes out late).
* The threshold VREF and the bias current IB come from the reference cell's
* extracted netlist (build/reference/reference_pex.spice, make pex
* CELL=reference), one reference for each comparator here but H (see
* above); each
* reference on a supply of its own, so that the
* supply current read here is the comparator's. The reference is enabled
* from the start (its EN on VDDR), so that the run starts from its settled
* operating point: its own start-up (near a microsecond to settle) is
* judged with the reference (its enable bench), not here.
.include @BUILD@/reference/reference_pex.spice
.option method=gear
VDDS vdds 0 @VDD@
VDDK vddk 0 @VDD@
VDDH vddh 0 @VDD@
VDDR vddr 0 @VDD@
VDDL vddl 0 @VDD@
VEN  en 0 PWL(0 0 10n 0 10.1n @VDD@)
XRS vddr vrefs pbs pbcs ibs ibh vddr 0 reference
XRK vddr vref pbk pbck ibk ibxk vddr 0 reference
XDXK ibxk ibxk 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VINS ins 0 0
VFK fk 0 PWL(0 0 {10.05n+63*@T0@} 0 {10.05n+63*@T0@+1.5*@T0@} 1.5)
BINK ink 0 V = v(vref) * v(fk)
BINH inh 0 V = v(vrefs) - 0.05
XS ins vrefs en ibs outs vdds 0 comparator
XK ink vref en ibk outk vddk 0 comparator
XH inh vrefs en ibh outh vddh 0 comparator
XLSa outs 0 0 vddl vddl lsa sky130_fd_sc_hd__inv_1
XLSb outs 0 0 vddl vddl lsb sky130_fd_sc_hd__inv_1
XLKa outk 0 0 vddl vddl lka sky130_fd_sc_hd__inv_1
XLKb outk 0 0 vddl vddl lkb sky130_fd_sc_hd__inv_1
XLHa outh 0 0 vddl vddl lha sky130_fd_sc_hd__inv_1
XLHb outh 0 0 vddl vddl lhb sky130_fd_sc_hd__inv_1
.control
tran 50p 500n 0 50p
let isup = -i(VDDS)
meas tran ifin avg isup from=400n to=500n
let lvl = 0.9*ifin
meas tran ten when v(en)=@VMID@ rise=1
meas tran tset when isup=lvl cross=LAST from=10n to=400n
let dset = tset - ten
let dvk = v(ink) - v(vref)
meas tran dk trig dvk val=0 rise=1 targ v(outk) val=@VMID@ rise=1
meas tran tck when dvk=0 rise=1
meas tran obk max v(outk) from=0 to=$&tck
meas tran oh max v(outh) from=$&ten to=500n
echo "RESULT enable_settle $&dset"
echo "RESULT ramp_delay_k0_after_enable $&dk"
echo "RESULT out_before_crossing_k0_after_enable $&obk"
echo "RESULT out_while_below_after_enable $&oh"
.endc
.end
