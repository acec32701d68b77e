* indep_current: an independent measurement of the comparator's supply
* current, to compare with the supply bench (tests/test_design.tcl).
* The current is read at the VSS pin (through a 0 V source), not the VDD pin,
* and by other analyses than the bench's operating points:
* The bias current comes in at IB and leaves at VSS: it is read through a
* 0 V source at IB and taken off the VSS current.
*  - idle (EN low): a DC sweep of the bus input, 0 V and VDD (a transient run
*    would need tens of µs for the floating nodes to settle at pA to nA),
*    at two values of gmin, 1e-14 and 2e-15 S, and the devices' leakage
*    taken as the straight line through the two readings at gmin = 0
*    (gmin's current is proportional to gmin): the figure's definition,
*    the current with no gmin. The bench reads at 1e-15 S and judges
*    gmin's share of its reading instead;
*  - active (EN high): the average over a transient run, the bus at VDD from
*    100 to 300 ns, then at 0 V from 300 to 500 ns.
* VREF and IB come from the reference cell's extracted netlist, as in the
* benches (one reference for each two comparators; its own supply); for the
* transient part the reference is enabled from the start (its settled
* operating point), as in the benches that time the comparator.
VDD  vdd 0 @VDD@
VDDL vddl 0 @VDD@
.include @BUILD@/reference/reference_pex.spice
VDDR vddr 0 @VDD@
XR0 en vref pb pbc ibr ibx vddr 0 reference
VIB ibr ib 0
XDX ibx ibx 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR1 vddr vreft pbt pbct ibtr ibtx vddr 0 reference
VIBT ibtr ibt 0
XDTX ibtx ibtx 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VSSM vssm 0 0
VEN  en 0 0
VIN  inp 0 0
VENT ent 0 PWL(0 0 10n 0 10.2n @VDD@)
VINT inpt 0 PWL(0 0 100n 0 100.2n @VDD@ 300n @VDD@ 300.2n 0)
VSST vsst 0 0
X0 inp vref en ib out vdd vssm comparator
XLa out 0 0 vddl vddl la sky130_fd_sc_hd__inv_1
XLb out 0 0 vddl vddl lb sky130_fd_sc_hd__inv_1
XT inpt vreft ent ibt outt vdd vsst comparator
XLTa outt 0 0 vddl vddl lta sky130_fd_sc_hd__inv_1
XLTb outt 0 0 vddl vddl ltb sky130_fd_sc_hd__inv_1
.control
option gmin=1e-14
dc VIN 0 @VDD@ @VDD@
let alo = i(VSSM)[0] - i(VIB)[0]
let ahi = i(VSSM)[1] - i(VIB)[1]
* (shell variables: the next sweep is another plot, which does not see these vectors)
set alo = "$&alo"
set ahi = "$&ahi"
option gmin=2e-15
dc VIN 0 @VDD@ @VDD@
let blo = i(VSSM)[0] - i(VIB)[0]
let bhi = i(VSSM)[1] - i(VIB)[1]
let ilo = blo - ($alo - blo) * 2e-15 / (1e-14 - 2e-15)
let ihi = bhi - ($ahi - bhi) * 2e-15 / (1e-14 - 2e-15)
echo "RESULT indep_idle_current_inp_low $&ilo"
echo "RESULT indep_idle_current_inp_high $&ihi"
* the active part at ngspice's default gmin, as before
option gmin=1e-12
tran 100p 500n
let icell = i(VSST) - i(VIBT)
meas tran iab avg icell from=200n to=300n
meas tran ibe avg icell from=400n to=500n
echo "RESULT indep_active_current_above $&iab"
echo "RESULT indep_active_current_below $&ibe"
.endc
.end
