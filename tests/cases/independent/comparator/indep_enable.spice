* indep_enable: an independent measurement of the enable bench's figures
* (tests/test_design.tcl). The current is read at the VSS pin less the bias
* current that comes in at IB (read through a 0 V source), settled
* value from 600 to 700 ns, and the settle time found by walking the samples
* back from the end to the last one outside ±10 % of the settled value
* (the bench: the last crossing of 90 % at the VDD pin). The k = 0 ramp
* starts at 10 ns + 63 T0, as in the bench, and its edges are found with
* 'when' against the node VREF and subtracted. OUT of that instance before
* its crossing (out_before_crossing_k0_after_enable): each OUT sample masked
* by time < the crossing found with 'when', the masked-out samples set 10 V
* below, the greatest taken with vecmax (the bench: meas max from/to). The
* bench's third instance (input 50 mV below VREF for the whole run) is
* compared with the overdrive instances of indep_delay, which rest there from
* EN to their step (no comparator is added to this deck, to keep CI's cost).
* VREF and IB come from the reference cell's extracted netlist, as in the
* benches (one reference for each comparator; its own supply), the
* reference enabled from the start (its settled operating point).
VDD  vdd 0 @VDD@
VDDL vddl 0 @VDD@
* Integration: gear, as in the bench (the trapezoidal rule rings from step to
* step on the pin currents, which the difference of two pin currents shows).
.option method=gear
.include @BUILD@/reference/reference_pex.spice
VDDR vddr 0 @VDD@
XRS vddr vrefs pbs pbcs ibsr ibxs vddr 0 reference
* the S reference's second leg IBK2 feeds the bench's third comparator (H):
* here it is loaded as a comparator's IB pin loads it, its diode (XMD, W=1
* L=1) and its shunt while EN is low (XMOFF, W=0.42 L=0.15, gate enb), the
* shunt's gate an ideal inverse of EN
XDXS ibxs ibxs 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XOXS ibxs enbx 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
VENB enbx 0 PWL(0 @VDD@ 10n @VDD@ 10.1n 0)
VIBS ibsr ibs 0
XRK vddr vref pbk pbck ibk ibxk vddr 0 reference
XDXK ibxk ibxk 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VSSS vsss 0 0
VEN  en 0 PWL(0 0 10n 0 10.1n @VDD@)
VINS ins 0 0
VFK fk 0 PWL(0 0 {10.05n+63*@T0@} 0 {10.05n+63*@T0@+2*@T0@} 2)
BINK ink 0 V = v(vref) * v(fk)
XS ins vrefs en ibs outs vdd vsss comparator
XK ink vref en ibk outk vdd 0 comparator
XLSa outs 0 0 vddl vddl lsa sky130_fd_sc_hd__inv_1
XLSb outs 0 0 vddl vddl lsb sky130_fd_sc_hd__inv_1
XLKa outk 0 0 vddl vddl lka sky130_fd_sc_hd__inv_1
XLKb outk 0 0 vddl vddl lkb sky130_fd_sc_hd__inv_1
.control
tran 50p 700n 0 50p
let icell = i(VSSS) - i(VIBS)
meas tran ifin avg icell from=600n to=700n
meas tran ten when v(en)=@VMID@ rise=1
let iv = icell
let k = length(time) - 1
while abs(iv[k] - ifin) <= 0.1 * abs(ifin)
  let k = k - 1
end
let dset = time[k] - ten
meas tran tki when v(ink)=v(vref) rise=1
meas tran tko when v(outk)=@VMID@ rise=1
let dk = tko - tki
let wk = time lt tki
let obk = vecmax(v(outk) * wk - 10 * (1 - wk))
echo "RESULT indep_enable_settle $&dset"
echo "RESULT indep_ramp_delay_k0_after_enable $&dk"
echo "RESULT indep_out_before_crossing_k0_after_enable $&obk"
.endc
.end
