* indep_current: an independent measurement of the comparator's supply
* current, to compare with the supply bench (tests/test_design.tcl).
* The current is read at the VSS pin (through a 0 V source), not the VDD pin,
* and by other analyses than the bench's operating points:
*  - idle (EN low): a DC sweep of the bus input, 0 V and VDD (a transient run
*    would need tens of µs for the floating nodes to settle at pA to nA);
*  - active (EN high): the average over a transient run, the bus at VDD from
*    100 to 300 ns, then at 0 V from 300 to 500 ns.
VDD  vdd 0 @VDD@
VDDL vddl 0 @VDD@
VREF inn 0 @VREF@
VSSM vssm 0 0
VEN  en 0 0
VIN  inp 0 0
VENT ent 0 PWL(0 0 10n 0 10.2n @VDD@)
VINT inpt 0 PWL(0 0 100n 0 100.2n @VDD@ 300n @VDD@ 300.2n 0)
VSST vsst 0 0
X0 inp inn en out vdd vssm comparator
XLa out 0 0 vddl vddl la sky130_fd_sc_hd__inv_1
XLb out 0 0 vddl vddl lb sky130_fd_sc_hd__inv_1
XT inpt inn ent outt vdd vsst comparator
XLTa outt 0 0 vddl vddl lta sky130_fd_sc_hd__inv_1
XLTb outt 0 0 vddl vddl ltb sky130_fd_sc_hd__inv_1
.control
dc VIN 0 @VDD@ @VDD@
let ilo = i(VSSM)[0]
let ihi = i(VSSM)[1]
echo "RESULT indep_idle_current_inp_low $&ilo"
echo "RESULT indep_idle_current_inp_high $&ihi"
tran 100p 500n
meas tran iab avg i(VSST) from=200n to=300n
meas tran ibe avg i(VSST) from=400n to=500n
echo "RESULT indep_active_current_above $&iab"
echo "RESULT indep_active_current_below $&ibe"
.endc
.end
