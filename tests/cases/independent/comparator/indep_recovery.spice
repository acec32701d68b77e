* indep_recovery: an independent measurement of the comparator's recovery, to
* compare with the recovery bench (tests/test_design.tcl). The same bus
* shapes, started at 150 ns (the bench: 100 ns) and written as separate
* segments, a finer time step with a 20 ps ceiling, and each edge found with 'when' and the delay
* taken as a difference, instead of the bench's trig/targ; the threshold
* crossings are found against the node VREF itself.
* VREF and IB come from the reference cell's extracted netlist, as in the
* benches (one reference for each comparator; its own supply), the
* reference enabled from the start (its settled operating point).
VDD  vdd 0 @VDD@
VDDL vddl 0 @VDD@
.include @BUILD@/reference/reference_pex.spice
VDDR vddr 0 @VDD@
VEN  en 0 PWL(0 0 2n 0 2.2n @VDD@)
XR1 vddr vref1 pb1 pbc1 ib1 ibx1 vddr 0 reference
XDX1 ibx1 ibx1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR7 vddr vref7 pb7 pbc7 ib7 ibx7 vddr 0 reference
XDX7 ibx7 ibx7 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
.param t1={150n + 2*@T0@} t7={150n + 128*@T0@}
* k = 1: 0 to vref in 2 T0, on to 1.5 vref at 3 T0, held, reset 2 T0 after the crossing
Vf1 f1 0 PWL(0 0 150n 0 {150n + 3*@T0@} 1.5 {t1 + 2*@T0@} 1.5 {t1 + 2*@T0@ + 0.1n} 0)
Bb1 b1 0 V = v(vref1) * v(f1)
X1 b1 vref1 en ib1 o1 vdd 0 comparator
XL1a o1 0 0 vddl vddl l1a sky130_fd_sc_hd__inv_1
XL1b o1 0 0 vddl vddl l1b sky130_fd_sc_hd__inv_1
* k = 7: 0 to vref in 128 T0, on at the same slope for 4 T0, reset
Vf7 f7 0 PWL(0 0 150n 0 {t7} 1 {t7 + 4*@T0@} {1 + 4/128} {t7 + 4*@T0@ + 0.1n} 0)
Bb7 b7 0 V = v(vref7) * v(f7)
X7 b7 vref7 en ib7 o7 vdd 0 comparator
XL7a o7 0 0 vddl vddl l7a sky130_fd_sc_hd__inv_1
XL7b o7 0 0 vddl vddl l7b sky130_fd_sc_hd__inv_1
.control
tran 10p 800n 0 20p
meas tran c1u when v(b1)=v(vref1) rise=1
meas tran c1d when v(b1)=v(vref1) fall=1
meas tran o1u when v(o1)=@VMID@ rise=1
meas tran o1d when v(o1)=@VMID@ fall=1
meas tran o1h when v(o1)=@V90@ fall=1
meas tran o1l when v(o1)=@V10@ fall=1
meas tran c7u when v(b7)=v(vref7) rise=1
meas tran c7d when v(b7)=v(vref7) fall=1
meas tran o7u when v(o7)=@VMID@ rise=1
meas tran o7d when v(o7)=@VMID@ fall=1
let r1 = o1d - c1d
let r7 = o7d - c7d
let u1 = o1u - c1u
let u7 = o7u - c7u
let f1 = o1l - o1h
echo "RESULT indep_recovery_delay_k1 $&r1"
echo "RESULT indep_recovery_delay_k7 $&r7"
echo "RESULT indep_rise_before_reset_k1 $&u1"
echo "RESULT indep_rise_before_reset_k7 $&u7"
echo "RESULT indep_out_fall_time $&f1"
.endc
.end
