* enable: the comparator just after EN rises.
* enable_settle: from EN crossing vdd/2 to the last time the supply current
*   crosses 90 % of its settled value (the average from 400 to 500 ns), the
*   bus held at 0 V.
* ramp_delay_k0_after_enable: delay of a k = 0 ramp (threshold reached T0
*   after it starts) whose threshold crossing comes 64 T0 after EN rises, the
*   earliest a comparator can be asked to answer in a conversion (bus S
*   charging C6 right after a short TIn).
* Each OUT drives two sky130_fd_sc_hd__inv_1 inputs on a supply of their own;
* each instance has its own supply so that its current is its own.
VDDS vdds 0 @VDD@
VDDK vddk 0 @VDD@
VDDL vddl 0 @VDD@
VREF inn 0 @VREF@
VEN  en 0 PWL(0 0 10n 0 10.1n @VDD@)
VINS ins 0 0
VINK ink 0 PWL(0 0 {10.05n+63*@T0@} 0 {10.05n+63*@T0@+1.5*@T0@} {1.5*@VREF@})
XS ins inn en outs vdds 0 comparator
XK ink inn en outk vddk 0 comparator
XLSa outs 0 0 vddl vddl lsa sky130_fd_sc_hd__inv_1
XLSb outs 0 0 vddl vddl lsb sky130_fd_sc_hd__inv_1
XLKa outk 0 0 vddl vddl lka sky130_fd_sc_hd__inv_1
XLKb outk 0 0 vddl vddl lkb sky130_fd_sc_hd__inv_1
.control
tran 100p 500n
let isup = -i(VDDS)
meas tran ifin avg isup from=400n to=500n
let lvl = 0.9*ifin
meas tran ten when v(en)=@VMID@ rise=1
meas tran tset when isup=lvl cross=LAST from=10n to=400n
let dset = tset - ten
meas tran dk trig v(ink) val=@VREF@ rise=1 targ v(outk) val=@VMID@ rise=1
echo "RESULT enable_settle $&dset"
echo "RESULT ramp_delay_k0_after_enable $&dk"
.endc
.end
