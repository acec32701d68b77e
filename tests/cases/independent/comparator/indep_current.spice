* indep_current: an independent measurement of the comparator's supply
* current, to compare with the supply bench (tests/test_design.tcl), at
* every temperature of the grid (-40 to 85 °C in 5 °C steps and 27 °C, the
* token @TEMPS@; flow/sim.tcl runs it once a process and splits the output
* at the TEMP lines into a run a corner).
* The current is read at the VSS pin (through a 0 V source), not the VDD
* pin, and by DC sweeps of the bus input (0 V and VDD), each point solved
* from the one before, instead of the bench's operating points:
*  - idle (EN low, INN at 0 V, IB with no source, as in the bench): the
*    sweep at two values of gmin, 1e-14 and 2e-15 S, and the devices'
*    leakage taken as the straight line through the two readings at
*    gmin = 0 (gmin's current is proportional to gmin): the figure's
*    definition, the current with no gmin. The bench reads at 2e-15 S and
*    judges gmin's share of its reading instead. Every pin other than VDD
*    and VSS holds a gate alone, so the VSS current is the VDD current;
*  - active (EN high): the same sweep on a second instance biased by a
*    reference of its own (its extracted netlist, enabled, on a supply of
*    its own), the bias current it takes in at IB read through a 0 V source
*    and taken off the VSS current. (Until the bench read over the grid this
*    part averaged a transient at two corners; over the grid a transient
*    would cost some 4 s for each of its 27 temperatures a process.)
* OUT drives two sky130_fd_sc_hd__inv_1 on a supply of their own, as in the
* bench.
VDD  vdd 0 @VDD@
VDDL vddl 0 @VDD@
.include @BUILD@/reference/reference_pex.spice
VDDR vddr 0 @VDD@
* ---- the idle instance
VSSI vssi 0 0
VENI eni 0 0
VINNI inni 0 0
VINI inpi 0 0
XI inpi inni eni ibi outi vdd vssi comparator
XLIa outi 0 0 vddl vddl lia sky130_fd_sc_hd__inv_1
XLIb outi 0 0 vddl vddl lib sky130_fd_sc_hd__inv_1
* ---- the active instance and its reference (EN tied to the reference's supply)
XR1 vddr vreft pbt pbct ibtr ibtx vddr 0 reference
VIBT ibtr ibt 0
XDTX ibtx ibtx 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VSST vsst 0 0
VINT inpt 0 0
XT inpt vreft vddr ibt outt vdd vsst comparator
XLTa outt 0 0 vddl vddl lta sky130_fd_sc_hd__inv_1
XLTb outt 0 0 vddl vddl ltb sky130_fd_sc_hd__inv_1
.control
foreach tc @TEMPS@
  option temp=$tc
  echo "TEMP $tc"
  option gmin=1e-14
  dc VINI 0 @VDD@ @VDD@
  let alo = i(VSSI)[0]
  let ahi = i(VSSI)[1]
* (shell variables: the next sweep is another plot, which does not see these vectors)
  set alo = "$&alo"
  set ahi = "$&ahi"
  option gmin=2e-15
  dc VINI 0 @VDD@ @VDD@
  let blo = i(VSSI)[0]
  let bhi = i(VSSI)[1]
  let ilo = blo - ($alo - blo) * 2e-15 / (1e-14 - 2e-15)
  let ihi = bhi - ($ahi - bhi) * 2e-15 / (1e-14 - 2e-15)
  echo "RESULT indep_idle_current_inp_low $&ilo"
  echo "RESULT indep_idle_current_inp_high $&ihi"
  dc VINT 0 @VDD@ @VDD@
  let ibe = i(VSST)[0] - i(VIBT)[0]
  let iab = i(VSST)[1] - i(VIBT)[1]
  echo "RESULT indep_active_current_below $&ibe"
  echo "RESULT indep_active_current_above $&iab"
end
.endc
.end
