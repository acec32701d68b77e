* supply: the cell's supply current in its three static states, at every
* temperature of the grid (-40 to 85 °C in 5 °C steps and 27 °C) at the
* corner's process (spec/spec.tcl: bench_sweep).
* idle_current_inp_low   EN low, bus input at 0 V (the idle state)
* idle_current_inp_high  EN low, bus input at VDD
* active_current_below   EN high, bus below the threshold (during a conversion)
* active_current_above   EN high, bus above the threshold
* Each is the current of the VDD pin of one instance, the cell's only
* supply; OUT drives two sky130_fd_sc_hd__inv_1 on a supply of their own.
* Idle: instance XI, EN at 0 V, INN at 0 V (the reference pulls VREF to VSS
* while EN is low), IB with no source (the reference's leg is off; the cell
* shunts IB to VSS). Its currents are leakage, read by the '*@leakage' lines
* below (spec/spec.tcl, LEAKAGE; flow/sim.tcl writes each out as two
* operating points, at gmin 2e-14 and 2e-15 S, and the checker judges
* gmin's share of the reading): at ngspice's default gmin (1e-12 S across
* every junction) they were mostly gmin's current below 85 °C (ss -40 °C:
* 12.2 pA read against 1.9 pA of leakage). The idle instance has no
* reference of its own: with the reference's EN low in the same circuit, its
* floating inner nodes left ngspice without an operating point at gmin
* 1e-15 S at some temperatures of the grid (tt -30 °C: gmin and source
* stepping failed, and the last iterate read -181 nA; spec/spec.tcl,
* LEAKAGE, says why the method reads at 2e-15 S).
* Active: instance X0, EN at VDD throughout, its threshold VREF and bias
* current IB from the reference cell's extracted netlist
* (build/reference/reference_pex.spice, make pex CELL=reference), enabled,
* one reference for each two comparators, as KS and KR share one in the
* converter, on a supply of its own, so that the supply current read here is
* the comparator's (the reference's is judged with the reference).
.include @BUILD@/reference/reference_pex.spice
VDD  vdd 0 @VDD@
VDDI vddi 0 @VDD@
VDDR vddr 0 @VDD@
VDDL vddl 0 @VDD@
VEN  en 0 @VDD@
VIN  inp 0 0
XR0 en vref pb pbc ib ib2 vddr 0 reference
XD2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
X0 inp vref en ib out vdd 0 comparator
XLa out 0 0 vddl vddl la sky130_fd_sc_hd__inv_1
XLb out 0 0 vddl vddl lb sky130_fd_sc_hd__inv_1
VENI eni 0 0
VINNI inni 0 0
VINI inpi 0 0
XI inpi inni eni ibi outi vddi 0 comparator
XLIa outi 0 0 vddl vddl lia sky130_fd_sc_hd__inv_1
XLIb outi 0 0 vddl vddl lib sky130_fd_sc_hd__inv_1
.control
* every figure at each temperature of the grid (flow/sim.tcl splits the
* output at the TEMP lines into a run a corner); each pass sets the buses
* itself
foreach tc @TEMPS@
  option temp=$tc
  echo "TEMP $tc"
  alter VINI dc=0
*@leakage idle_current_inp_low -i(VDDI)
  alter VINI dc=@VDD@
*@leakage idle_current_inp_high -i(VDDI)
  alter VIN dc=0
  op
  let ic = -i(VDD)
  echo "RESULT active_current_below $&ic"
  alter VIN dc=@VDD@
  op
  let id = -i(VDD)
  echo "RESULT active_current_above $&id"
end
.endc
.end
