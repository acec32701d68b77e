* overdrive: delay of the comparator against input overdrive.
* The bus input rests 50 mV below the threshold VREF and steps (100 ps edge)
* to VREF + Vod, Vod = 5, 10, 20, 50 and 100 mV (one instance each; each
* input is the reference's VREF plus a step source); figure od_delay_<Vod>mV
* is the time from the input crossing VREF (the node) to OUT crossing vdd/2.
* Figure out_before_crossing_<Vod>mV: the greatest v(OUT) from t = 0 to that
* instance's input crossing VREF (the same crossing the delay is timed from):
* OUT must stay low while the input rests 50 mV below the threshold, from
* the start through EN rising (1 ns) to the step at 200 ns.
* OUT drives two sky130_fd_sc_hd__inv_1 inputs on a supply of their own.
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
.param tstep=200n
XR5 vddr vref5 pb5 pbc5 ib5 ibx5 vddr 0 reference
XDX5 ibx5 ibx5 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR10 vddr vref10 pb10 pbc10 ib10 ibx10 vddr 0 reference
XDX10 ibx10 ibx10 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR20 vddr vref20 pb20 pbc20 ib20 ibx20 vddr 0 reference
XDX20 ibx20 ibx20 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR50 vddr vref50 pb50 pbc50 ib50 ibx50 vddr 0 reference
XDX50 ibx50 ibx50 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR100 vddr vref100 pb100 pbc100 ib100 ibx100 vddr 0 reference
XDX100 ibx100 ibx100 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
V5  s5 0 PWL(0 -0.05 {tstep} -0.05 {tstep+100p} 0.005)
E5 in5 s5 vref5 0 1
V10  s10 0 PWL(0 -0.05 {tstep} -0.05 {tstep+100p} 0.010)
E10 in10 s10 vref10 0 1
V20  s20 0 PWL(0 -0.05 {tstep} -0.05 {tstep+100p} 0.020)
E20 in20 s20 vref20 0 1
V50  s50 0 PWL(0 -0.05 {tstep} -0.05 {tstep+100p} 0.050)
E50 in50 s50 vref50 0 1
V100  s100 0 PWL(0 -0.05 {tstep} -0.05 {tstep+100p} 0.100)
E100 in100 s100 vref100 0 1
X5 in5 vref5 en ib5 o5 vdd 0 comparator
X10 in10 vref10 en ib10 o10 vdd 0 comparator
X20 in20 vref20 en ib20 o20 vdd 0 comparator
X50 in50 vref50 en ib50 o50 vdd 0 comparator
X100 in100 vref100 en ib100 o100 vdd 0 comparator
XL5a o5 0 0 vddl vddl l5a sky130_fd_sc_hd__inv_1
XL5b o5 0 0 vddl vddl l5b sky130_fd_sc_hd__inv_1
XL10a o10 0 0 vddl vddl l10a sky130_fd_sc_hd__inv_1
XL10b o10 0 0 vddl vddl l10b sky130_fd_sc_hd__inv_1
XL20a o20 0 0 vddl vddl l20a sky130_fd_sc_hd__inv_1
XL20b o20 0 0 vddl vddl l20b sky130_fd_sc_hd__inv_1
XL50a o50 0 0 vddl vddl l50a sky130_fd_sc_hd__inv_1
XL50b o50 0 0 vddl vddl l50b sky130_fd_sc_hd__inv_1
XL100a o100 0 0 vddl vddl l100a sky130_fd_sc_hd__inv_1
XL100b o100 0 0 vddl vddl l100b sky130_fd_sc_hd__inv_1
.control
tran 50p 400n
let dv5 = v(in5) - v(vref5)
meas tran d5 trig dv5 val=0 rise=1 targ v(o5) val=@VMID@ rise=1
meas tran tc5 when dv5=0 rise=1
meas tran ob5 max v(o5) from=0 to=$&tc5
let dv10 = v(in10) - v(vref10)
meas tran d10 trig dv10 val=0 rise=1 targ v(o10) val=@VMID@ rise=1
meas tran tc10 when dv10=0 rise=1
meas tran ob10 max v(o10) from=0 to=$&tc10
let dv20 = v(in20) - v(vref20)
meas tran d20 trig dv20 val=0 rise=1 targ v(o20) val=@VMID@ rise=1
meas tran tc20 when dv20=0 rise=1
meas tran ob20 max v(o20) from=0 to=$&tc20
let dv50 = v(in50) - v(vref50)
meas tran d50 trig dv50 val=0 rise=1 targ v(o50) val=@VMID@ rise=1
meas tran tc50 when dv50=0 rise=1
meas tran ob50 max v(o50) from=0 to=$&tc50
let dv100 = v(in100) - v(vref100)
meas tran d100 trig dv100 val=0 rise=1 targ v(o100) val=@VMID@ rise=1
meas tran tc100 when dv100=0 rise=1
meas tran ob100 max v(o100) from=0 to=$&tc100
echo "RESULT od_delay_5mV $&d5"
echo "RESULT od_delay_10mV $&d10"
echo "RESULT od_delay_20mV $&d20"
echo "RESULT od_delay_50mV $&d50"
echo "RESULT od_delay_100mV $&d100"
echo "RESULT out_before_crossing_5mV $&ob5"
echo "RESULT out_before_crossing_10mV $&ob10"
echo "RESULT out_before_crossing_20mV $&ob20"
echo "RESULT out_before_crossing_50mV $&ob50"
echo "RESULT out_before_crossing_100mV $&ob100"
.endc
.end
