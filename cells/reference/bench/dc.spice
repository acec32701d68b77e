* dc: the reference's outputs at the corner, at 1.62, 1.8 and 1.98 V, read
* at the operating point (.op) with EN held high, one operating point for
* each supply in one run (alter in the control block), at every temperature
* of the grid (-40 to 85 °C in 5 °C steps and 27 °C) at the corner's process
* (spec/spec.tcl: bench_sweep): T0 is curvature compensated, and its
* extremes lie inside the range, not at its ends.
* Until CI was fitted into its hour this bench read every figure 20 us after an EN edge in a
* transient: the core had not settled by then (its T0 read 0.4 to 1.8 %
* short of the operating point's over the CI corners and supplies), so the
* T0 figures moved by that much when the reading went to the operating point.
* The self-biased core has a second solution, the zero-current state, which
* an operating point may land on (seen with the start-up devices cut off:
* VREF 0.08 V, no charge current): after each operating point the deck
* requires the charge current above 20 nA (1 % of the budget's 2 uA source;
* a reference that runs, however low, is for the T0 limits to judge);
* otherwise it prints an ERROR line, which holds no RESULT and which the
* judge takes for an ngspice failure, and prints none of that supply's
* figures (each is then missing, which fails the check too).
* Loads: each comparator leg IBK1, IBK2 into the comparator's bias diode (an
* nfet W=1 L=1, as in the comparator cell); PB and PBC drive a source
* stand-in (bench/standin.inc) whose output is held at half the threshold.
* Figures, for S = 1v62, 1v80, 1v98:
*   vref_S       VREF
*   ichg_S       the stand-in's current (the bus charge current), read at
*                its VS pin
*   icmp1_S, icmp2_S  the two comparator bias currents, read at IBK1, IBK2
*   t0_S         T0 = VREF x Cu / ichg, Cu the budget's unit capacitor (8.68 fF)
*   t0_high_S    T0 / T0nom - 1; t0_low_S  1 - T0 / T0nom  (T0nom = 1 us / 256)
*   ratio_S      icmp1 / ichg
*   supply_S     the reference's own supply current, read at its VDD pin
*                (its two comparator legs included, the stand-in's current
*                not: it has its own supply)
* active_current = supply_1v80.
* idle_current: EN low, 1.8 V, at the operating point, read at the VDD pin
*   by the '*@leakage' line below (spec/spec.tcl, LEAKAGE: operating points
*   at gmin 2e-14 and 2e-15 S, gmin's share of the reading judged by the
*   checker): the default gmin (1e-12 S) adds about 1.8 pA for each
*   junction reverse-biased at 1.8 V, more than this cell's own leakage
*   (2 to 40 pA over the grid). Why 2e-15 S and not less: spec/spec.tcl,
*   LEAKAGE. The operating points with EN high run at that gmin too (the
*   '*@leakage' lines leave the deck there).
* t0_mim_1v80: T0 with a real unit capacitor, a cap_mim_m3_1 of W = L =
*   1.935 um (8.69 fF at the nominal capacitor parameters), its capacitance
*   measured in a short transient of its own after the 1.8 V operating point
*   (charged by 1 uA for 10 ns, read 10 ns later), times the operating
*   point's VREF over its charge current: at the kit's capacitor corners
*   (hh_27, ll_27: FETs at tt) it gives T0 there; printed, not judged (the
*   capacitor corners are outside the specification's corner set).
.option method=gear
.option gmin=2e-15
VDD  vdd  0 @VDD@
VDDS vdds 0 @VDD@
* EN = VENX x VDD: VENX 0 for the idle point, 1 for the others
VENX enx 0 0
BEN  en 0 V = v(vdd) * v(enx)
XREF en vref pb pbc ibk1 ibk2 vdd 0 reference
V1 ibk1 k1 0
XD1 k1 k1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
V2 ibk2 k2 0
XD2 k2 k2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
.include @CELLS@/reference/bench/standin.inc
VSRC vdds vs 0
VBUS bus 0 {@VREF@/2}
VDUM dum 0 {@VREF@/2}
VSEL sel 0 0
XS pb pbc sel vdds bus dum vs vdds standin
* the unit capacitor, charged by a bench current for 10 ns (transient only)
XCU cu 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
ICU 0 cu PWL(0 0 10n 0 10.01n 1u 20n 1u 20.01n 0)
* (a 1e15 ohm path keeps the node defined: 8.7 s against the 30 ns read)
RCU cu 0 1e15
.control
* every figure at each temperature of the grid (spec/spec.tcl: bench_sweep;
* flow/sim.tcl splits the output at the TEMP lines into a run a corner);
* each pass sets EN and the supplies itself
foreach tc @TEMPS@
option temp=$tc
echo "TEMP $tc"
* ---- idle: EN low, 1.8 V
alter VENX dc=0
alter VDD dc=@VDD@
alter VDDS dc=@VDD@
*@leakage idle_current -i(VDD)
* ---- EN high, one operating point a supply (k counts the supplies; the
* loop's values are shell variables, which every plot sees)
alter VENX dc=1
set vl = ( 1.62 1.8 1.98 )
set k = 1
foreach s 1v62 1v80 1v98
  alter VDD dc=$vl[$k]
  alter VDDS dc=$vl[$k]
  op
  let vr = v(vref)
  let ic = i(VSRC)
  let i1 = i(V1)
  let i2 = i(V2)
  let su = -i(VDD)
  if ic > 20e-9
    let t0 = vr * @CU@ / ic
    let hi = t0 / @T0@ - 1
    let lo = 1 - t0 / @T0@
    let ra = i1 / ic
    echo "RESULT vref_$s $&vr"
    echo "RESULT ichg_$s $&ic"
    echo "RESULT icmp1_$s $&i1"
    echo "RESULT icmp2_$s $&i2"
    echo "RESULT t0_$s $&t0"
    echo "RESULT t0_high_$s $&hi"
    echo "RESULT t0_low_$s $&lo"
    echo "RESULT ratio_$s $&ra"
    echo "RESULT supply_$s $&su"
    if $k eq 2
      echo "RESULT active_current $&su"
      * the real unit capacitor: a short transient from this operating point
      set t0m_vr = "$&vr"
      set t0m_ic = "$&ic"
      tran 0.1n 30n 0 0.1n
      meas tran vcu find v(cu) at=30n
      let cunit = 1e-6 * 10e-9 / vcu
      let t0m = $t0m_vr * cunit / $t0m_ic
      echo "RESULT t0_mim_1v80 $&t0m"
    end
  else
    echo "ERROR: the reference is off at the operating point with EN high at $vl[$k] V (vref $&vr V, ichg $&ic A): the zero-current state; no figures at this supply"
  end
  let kk = $k + 1
  set k = "$&kk"
end
end
.endc
.end
