* dc: the reference's figures at the corner, at 1.62, 1.8 and 1.98 V.
* The cell holds its output bias on capacitors while EN is high, so its
* figures with EN high are read in a transient that shows itself settled:
* from the operating point with EN low (the core running, PB and PBC
* tracking it, every output unit off), EN rises at 10 ns and the outputs
* run as in a conversion: both source stand-ins (bench/standin.inc, the
* load the cell is designed for: two sources of nine units) steer their
* current into a node held at half the threshold, both comparator legs feed
* a comparator's bias diode (an nfet W=1 L=1, as in the comparator cell).
* Every figure is read at 1.35 us (the end of a full-scale conversion that
* starts at the leading edge, 250 ns after EN) and again at 300 ns; if T0
* differs by more than 0.1 % between the two, or the supply current by more
* than 1 %, the cell has not settled: an ERROR line (the judge takes it for
* a failed run) and no figures at that supply. (The supply current holds the
* core's 35 nA, which the transmission gates' switching moves by a few nA
* and which recovers over microseconds: 0.1 to 0.2 % of the total between
* the two readings, extracted; the held outputs are what the 0.1 % on T0
* reads.) One transient for each supply in one run.
* Figures, for S = 1v62, 1v80, 1v98:
*   vref_S       VREF
*   ichg_S       the first stand-in's current (the bus charge current), read
*                at its VS pin
*   icmp1_S, icmp2_S  the two comparator bias currents, read at IBK1, IBK2
*   t0_S         T0 = VREF x Cu / ichg, Cu the budget's unit capacitor (8.68 fF)
*   t0_high_S    T0 / T0nom - 1; t0_low_S  1 - T0 / T0nom  (T0nom = 1 us / 256)
*   ratio_S      icmp1 / ichg
*   supply_S     the reference's own supply current, read at its VDD pin
*                (its two comparator legs included, the stand-ins' not)
* active_current = supply_1v80.
* hold_1v80: T0 held (at 1.35 us) over T0 tracked, less 1: T0 tracked is
*   read at the operating point with EN low on a copy of the stand-in whose
*   gates follow PB and PBC through ideal voltage-controlled sources (always
*   on, output at half the threshold). Printed: the switch-on kick's remainder.
* idle_current: EN low, 1.8 V, at the operating point, read at the VDD pin,
*   with '.option gmin=1e-15' (for the whole deck: the default 1e-12 S adds
*   about 1.8 pA for each junction reverse-biased at 1.8 V).
* t0_mim_1v80: T0 with a real unit capacitor, a cap_mim_m3_1 of W = L =
*   1.935 um (8.69 fF at the nominal capacitor parameters), its capacitance
*   measured in a short transient of its own (charged by 1 uA for 10 ns,
*   read 10 ns later), times VREF over the charge current at 1.35 us, 1.8 V:
*   at the kit's capacitor corners (hh_27, ll_27: FETs at tt) it gives T0
*   there; printed, not judged.
* The core must run at the operating point with EN low: the charge current
* of the tracking copy must exceed 20 nA (1 % of the budget's 2 uA source),
* or an ERROR line and no figures (the zero-current state).
.option method=gear
.option gmin=1e-15
VDD  vdd  0 @VDD@
VDDS vdds 0 @VDD@
* EN = VENX x VDD: low at the operating point, rising at 10 ns
VENX enx 0 PWL(0 0 10n 0 10.1n 1)
BEN en 0 V = v(vdd) * v(enx)
XREF en vref pb pbc ibk1 ibk2 vdd 0 reference_th
V1 ibk1 k1 0
XD1 k1 k1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
V2 ibk2 k2 0
XD2 k2 k2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
.include @CELLS@/reference_th/bench/standin.inc
BBUS bus 0 V = v(vref) / 2
* SEL low with EN (the bus branch), SELB high (the dummy branch off)
BSEL sel 0 V = v(vdds) - v(en)
VSRC vdds vs 0
XS1 pb pbc sel vdds en bus bus vs vdds standin
XS2 pb pbc sel vdds en bus bus vdds vdds standin
* the tracking copy (gates followed, never switched)
EPB pbx 0 pb 0 1
EPC pbcx 0 pbc 0 1
VSRX vdds vsx 0
XSX pbx pbcx 0 vdds vdds bus bus vsx vdds standin
* the unit capacitor, charged by a bench current for 10 ns (its own transient)
XCU cu 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
ICU 0 cu PWL(0 0 10n 0 10.01n 1u 20n 1u 20.01n 0)
RCU cu 0 1e15
.control
* ---- idle: EN low, 1.8 V
op
let idle = -i(VDD)
echo "RESULT idle_current $&idle"
set vl = ( 1.62 1.8 1.98 )
set k = 1
foreach s 1v62 1v80 1v98
  alter VDD dc=$vl[$k]
  alter VDDS dc=$vl[$k]
  op
  let ict = i(VSRX)
  let vrt = v(vref)
  set ictr = "$&ict"
  set vrtr = "$&vrt"
  if ict > 20e-9
    tran 0.5n 1.36u 0 2n
    meas tran vr1 find v(vref) at=300n
    meas tran ic1 find i(VSRC) at=300n
    meas tran su1 find i(VDD) at=300n
    meas tran vr find v(vref) at=1.35u
    meas tran ic find i(VSRC) at=1.35u
    meas tran i1 find i(V1) at=1.35u
    meas tran i2 find i(V2) at=1.35u
    meas tran sun find i(VDD) at=1.35u
    let su = -sun
    let t0 = vr * @CU@ / ic
    let t01 = vr1 * @CU@ / ic1
    let dt = abs(t01 / t0 - 1)
    let ds = abs(su1 / sun - 1)
    if dt > 1e-3
      echo "ERROR: T0 at 300 ns and at 1.35 us differ by $&dt at $vl[$k] V: not settled; no figures at this supply"
    else
      if ds > 1e-2
        echo "ERROR: the supply current at 300 ns and at 1.35 us differ by $&ds at $vl[$k] V: not settled; no figures at this supply"
      else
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
          let t0t = $vrtr * @CU@ / $ictr
          let hold = t0 / t0t - 1
          echo "RESULT hold_1v80 $&hold"
          meas tran vcu find v(cu) at=30n
          let cunit = 1e-6 * 10e-9 / vcu
          let t0m = vr * cunit / ic
          echo "RESULT t0_mim_1v80 $&t0m"
        end
      end
    end
  else
    echo "ERROR: the reference is off at the operating point with EN low at $vl[$k] V (vref $&vrt V, tracking copy $&ict A): the zero-current state; no figures at this supply"
  end
  let kk = $k + 1
  set k = "$&kk"
end
.endc
.end
