* recovery: the comparator's falling edge when its bus restarts from the reset
* level, as in the converter: a capacitor reaches the threshold, the
* comparator answers, the control hands the bus a fresh (discharged)
* capacitor, and the bus drops to 0 V; OUT must be low again before the next
* (shortest: compensated C0) interval can end.
* recovery_delay_k1  bus ramped through the threshold in 2 T0 (k = 1, the
*   steepest ramp another interval can follow), on past it up to 1.5 VREF,
*   reset 2 T0 after the crossing (after OUT has risen at every corner); from
*   the bus falling through VREF to OUT falling through vdd/2
* recovery_delay_k7  the same after a k = 7 ramp (128 T0), reset 4 T0 after
*   the crossing (the comparator's k = 7 delay is up to 3 T0)
* out_fall_time      OUT from 90 % to 10 % of vdd in the k = 1 case
* The bus then stays at 0 V. Each bus is a fraction of the reference's VREF.
* OUT drives two sky130_fd_sc_hd__inv_1 inputs on a supply of their own. The
* DUT is enabled 100 ns before the ramps start.
* The threshold VREF and the bias current IB come from the reference cell's
* extracted netlist (build/reference/reference_pex.spice, make pex
* CELL=reference), one reference for each comparator here; each
* reference on a supply of its own, so that the
* supply current read here is the comparator's. The reference is enabled
* from the start (its EN on VDDR), so that the run starts from its settled
* operating point: its own start-up (near a microsecond to settle) is
* judged with the reference (its enable bench), not here.
.include @BUILD@/reference/reference_pex.spice
VDD  vdd 0 @VDD@
VDDR vddr 0 @VDD@
VDDL vddl 0 @VDD@
VEN  en 0 PWL(0 0 1n 0 1.1n @VDD@)
.param tstart=100n
.param tc1={tstart+2*@T0@} tc7={tstart+128*@T0@}
XRA vddr vrefa pba pbca iba ibxa vddr 0 reference
XDXA ibxa ibxa 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XRB vddr vrefb pbb pbcb ibb ibxb vddr 0 reference
XDXB ibxb ibxb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
Vfa fa 0 PWL(0 0 {tstart} 0 {tstart+3*@T0@} 1.5 {tc1+2*@T0@} 1.5 {tc1+2*@T0@+0.1n} 0)
Vfb fb 0 PWL(0 0 {tstart} 0 {tc7} 1 {tc7+4*@T0@} {1+4/128} {tc7+4*@T0@+0.1n} 0)
Ba inpa 0 V = v(vrefa) * v(fa)
Bb inpb 0 V = v(vrefb) * v(fb)
Xa inpa vrefa en iba outa vdd 0 comparator
Xb inpb vrefb en ibb outb vdd 0 comparator
XLaa outa 0 0 vddl vddl laa sky130_fd_sc_hd__inv_1
XLab outa 0 0 vddl vddl lab sky130_fd_sc_hd__inv_1
XLba outb 0 0 vddl vddl lba sky130_fd_sc_hd__inv_1
XLbb outb 0 0 vddl vddl lbb sky130_fd_sc_hd__inv_1
.control
* Maximum step 50 ps: the runs at 20 ps (the step before CI was fitted into
* its hour) and at 50 ps agree within 0.25 % on every figure here (extracted,
* tt 27 °C and ss 85 °C), with 2.5 times fewer iterations; the independent
* deck keeps its 20 ps.
tran 20p 900n 0 50p
let dva = v(inpa) - v(vrefa)
let dvb = v(inpb) - v(vrefb)
* OUT must have risen before the reset (else the case did not happen)
meas tran ua trig dva val=0 rise=1 targ v(outa) val=@VMID@ rise=1
meas tran ub trig dvb val=0 rise=1 targ v(outb) val=@VMID@ rise=1
meas tran ra trig dva val=0 fall=1 targ v(outa) val=@VMID@ fall=1
meas tran rb trig dvb val=0 fall=1 targ v(outb) val=@VMID@ fall=1
meas tran fa trig v(outa) val=@V90@ fall=1 targ v(outa) val=@V10@ fall=1
echo "RESULT rise_before_reset_k1 $&ua"
echo "RESULT rise_before_reset_k7 $&ub"
echo "RESULT recovery_delay_k1 $&ra"
echo "RESULT recovery_delay_k7 $&rb"
echo "RESULT out_fall_time $&fa"
.endc
.end
