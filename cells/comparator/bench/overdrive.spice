* overdrive: delay of the comparator against input overdrive.
* The bus input rests 50 mV below the threshold and steps (100 ps edge) to
* vref + Vod, Vod = 5, 10, 20, 50 and 100 mV (one instance each); figure
* od_delay_<Vod>mV is the time from the step's midpoint to OUT crossing vdd/2.
* OUT drives two sky130_fd_sc_hd__inv_1 inputs on a supply of their own.
VDD  vdd 0 @VDD@
VDDL vddl 0 @VDD@
VREF inn 0 @VREF@
VEN  en 0 PWL(0 0 1n 0 1.1n @VDD@)
.param tstep=200n
V5   in5   0 PWL(0 {@VREF@-0.05} {tstep} {@VREF@-0.05} {tstep+100p} {@VREF@+0.005})
V10  in10  0 PWL(0 {@VREF@-0.05} {tstep} {@VREF@-0.05} {tstep+100p} {@VREF@+0.010})
V20  in20  0 PWL(0 {@VREF@-0.05} {tstep} {@VREF@-0.05} {tstep+100p} {@VREF@+0.020})
V50  in50  0 PWL(0 {@VREF@-0.05} {tstep} {@VREF@-0.05} {tstep+100p} {@VREF@+0.050})
V100 in100 0 PWL(0 {@VREF@-0.05} {tstep} {@VREF@-0.05} {tstep+100p} {@VREF@+0.100})
X5   in5   inn en o5   vdd 0 comparator
X10  in10  inn en o10  vdd 0 comparator
X20  in20  inn en o20  vdd 0 comparator
X50  in50  inn en o50  vdd 0 comparator
X100 in100 inn en o100 vdd 0 comparator
XL5a   o5   0 0 vddl vddl l5a   sky130_fd_sc_hd__inv_1
XL5b   o5   0 0 vddl vddl l5b   sky130_fd_sc_hd__inv_1
XL10a  o10  0 0 vddl vddl l10a  sky130_fd_sc_hd__inv_1
XL10b  o10  0 0 vddl vddl l10b  sky130_fd_sc_hd__inv_1
XL20a  o20  0 0 vddl vddl l20a  sky130_fd_sc_hd__inv_1
XL20b  o20  0 0 vddl vddl l20b  sky130_fd_sc_hd__inv_1
XL50a  o50  0 0 vddl vddl l50a  sky130_fd_sc_hd__inv_1
XL50b  o50  0 0 vddl vddl l50b  sky130_fd_sc_hd__inv_1
XL100a o100 0 0 vddl vddl l100a sky130_fd_sc_hd__inv_1
XL100b o100 0 0 vddl vddl l100b sky130_fd_sc_hd__inv_1
.control
tran 50p 400n
meas tran d5   trig v(in5)   val=@VREF@ rise=1 targ v(o5)   val=@VMID@ rise=1
meas tran d10  trig v(in10)  val=@VREF@ rise=1 targ v(o10)  val=@VMID@ rise=1
meas tran d20  trig v(in20)  val=@VREF@ rise=1 targ v(o20)  val=@VMID@ rise=1
meas tran d50  trig v(in50)  val=@VREF@ rise=1 targ v(o50)  val=@VMID@ rise=1
meas tran d100 trig v(in100) val=@VREF@ rise=1 targ v(o100) val=@VMID@ rise=1
echo "RESULT od_delay_5mV $&d5"
echo "RESULT od_delay_10mV $&d10"
echo "RESULT od_delay_20mV $&d20"
echo "RESULT od_delay_50mV $&d50"
echo "RESULT od_delay_100mV $&d100"
.endc
.end
