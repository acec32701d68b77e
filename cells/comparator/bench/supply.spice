* supply: the cell's supply current in its three static states.
* idle_current_inp_low   EN low, bus input at 0 V (the idle state)
* idle_current_inp_high  EN low, bus input at VDD
* active_current_below   EN high, bus below the threshold (during a conversion)
* active_current_above   EN high, bus above the threshold
* The idle currents are leakage, read by the '*@leakage' lines below
* (spec/spec.tcl, LEAKAGE; flow/sim.tcl writes each out as two operating
* points, at gmin 1e-14 and 1e-15 S, and the checker judges gmin's share of
* the reading): at ngspice's default gmin (1e-12 S across every junction)
* they were mostly gmin's current below 85 °C (ss -40 °C: 12.2 pA read
* against 1.9 pA of leakage). The active ones run at that gmin too.
* The current is that of the VDD pin, the cell's only supply; its bias
* current comes in at IB from the reference (whose own supply current is the
* reference's, judged with the reference), and it is off with EN low. OUT
* drives two sky130_fd_sc_hd__inv_1 on a supply of their own.
* The threshold VREF and the bias current IB come from the reference cell's
* extracted netlist (build/reference/reference_pex.spice, make pex
* CELL=reference), one reference for each two comparators, as KS and KR share
* one in the converter; each reference on a supply of its own, so that the
* supply current read here is the comparator's.
.include @BUILD@/reference/reference_pex.spice
VDD  vdd 0 @VDD@
VDDR vddr 0 @VDD@
VDDL vddl 0 @VDD@
VEN  en 0 0
VIN  inp 0 0
XR0 en vref pb pbc ib ib2 vddr 0 reference
XD2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
X0 inp vref en ib out vdd 0 comparator
XLa out 0 0 vddl vddl la sky130_fd_sc_hd__inv_1
XLb out 0 0 vddl vddl lb sky130_fd_sc_hd__inv_1
.control
*@leakage idle_current_inp_low -i(VDD)
alter VIN dc=@VDD@
*@leakage idle_current_inp_high -i(VDD)
alter VIN dc=0
alter VEN dc=@VDD@
op
let ic = -i(VDD)
echo "RESULT active_current_below $&ic"
alter VIN dc=@VDD@
op
let id = -i(VDD)
echo "RESULT active_current_above $&id"
.endc
.end
