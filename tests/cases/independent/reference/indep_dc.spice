* indep_dc: an independent measurement of the reference's dc bench figures,
* to compare with the dc bench (tests/test_design.tcl).
* The bench solves one operating point for each supply (ngspice's .op from
* its own starting guess, the supplies altered between them, EN high) and
* reads the figures at the pins named below. Here the operating points come
* from another method: one DC sweep of a single supply from 0 V up to
* 1.98 V in 60 mV steps, each point solved from the one before (the
* reference, its EN tied to that supply, is followed from off up through
* its start-up, as a slow supply ramp would take it); the figures are read
* at the sweep's 1.62, 1.8 and 1.98 V points, and each at another pin:
*  - VREF: v(VREF) of copy A.
*  - the leg currents: at each comparator bias diode's VSS side (its source
*    on a 0 V source); the bench reads them at the IBK side.
*  - the charge current: copy A's source stand-in (bench/standin.inc, its
*    output held at half the threshold as in the bench), read at its OUT
*    pin; the bench reads it at the stand-in's VS pin. The stand-in shares
*    the swept supply (the bench gives it its own).
*  - T0 from its definition, VREF x Cu / that charge current (Cu = @CU@).
*  - t0_high and t0_low from that T0 and T0 nominal (@T0@).
*  - the supply current: copy A's VSS pin plus its two leg currents (they
*    leave the reference by IBK1 and IBK2 and return to ground through the
*    diodes, not through VSS); the bench reads it at the VDD pin.
*    active_current: the same at 1.8 V.
*  - t0_mim_1v80: VREF x C / the charge current at 1.8 V, C the capacitance
*    of one real unit capacitor (cap_mim_m3_1, W = L = 1.935 um) from a
*    small-signal (AC) analysis at 1 MHz: C = -Im(i) / (2 pi f) of a 1 V AC
*    source across it; the bench charges it with a known current in a short
*    transient and reads its voltage.
*  - idle current: copy 0, EN tied to 0 V, on the same swept supply, read at
*    its VSS pin plus its legs at the 1.8 V point (the bench: its own
*    operating point, read at the VDD pin), by its definition, the devices'
*    current with no gmin: the sweep is run at gmin 1e-14 S first (for this
*    reading alone) and then at 2e-15 S (every figure), and the idle
*    reading taken on the straight line through the two at gmin = 0
*    (gmin's current is proportional to gmin). The bench reads at 2e-15 S
*    and judges gmin's share of its reading instead. (1e-16 S, used here
*    before, gave operating points off without a message at -40 C.)
* A sweep that falls onto the zero-current state at a point read (the
* charge current under 20 nA, as in the bench) prints an ERROR line (no RESULT; the judge takes it for an ngspice failure) and no
* figures for that supply; so does a read point that is not on the sweep.
* Until CI was fitted into its hour this deck read a transient 20 us after EN (averaged over
* 19.95 to 20.05 us) and timed T0 on a ramp of 32 Cu; the bench then read
* the same instant, which the core had not settled by.
.option gmin=2e-15
.include @CELLS@/reference/bench/standin.inc
VDD vdd 0 1.8
VH h 0 {@VREF@/2}
VHD hd 0 {@VREF@/2}
* ---- copy A: enabled (EN at the supply), readings at the pins
XRA vdd vra pba pbca ia ib vdd vssa reference
VSSA vssa 0 0
XDA ia ia sa 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA sa 0 0
XDB ib ib sb 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB sb 0 0
XSA pba pbca 0 vdd oa hd vdd vdd standin
VOA oa h 0
* ---- copy 0: held disabled (EN at 0 V)
XR0 0 vr0 pb0 pbc0 ia0 ib0 vdd vss0 reference
VSS0 vss0 0 0
XDA0 ia0 ia0 sa0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLA0 sa0 0 0
XDB0 ib0 ib0 sb0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
VLB0 sb0 0 0
XS0 pb0 pbc0 0 vdd o0 hd vdd vdd standin
VO0 o0 hd 0
* ---- one real unit capacitor, for the AC analysis alone
VCM cm 0 DC 0 AC 1
XCM cm 0 sky130_fd_pr__cap_mim_m3_1 W=1.935 L=1.935 MF=1
.control
* the unit capacitor (small signal; the AC analysis solves its own
* operating point at the netlist's 1.8 V, which is not read)
ac lin 1 1e6 1e6
let cmim = -imag(i(VCM)) / (2 * pi * 1e6)
set cmim = "$&cmim"
echo "INFO unit capacitor (AC, 1 MHz): $&cmim F"
* every figure at each temperature of the grid (flow/sim.tcl splits the
* output at the TEMP lines into a run a corner)
foreach tc @TEMPS@
option temp=$tc
echo "TEMP $tc"
* the idle reading at gmin 1e-14 (the sweep's 1.8 V point, index 1)
option gmin=1e-14
dc VDD 1.62 1.98 0.18
let iidle_a = i(VSS0)[1] + i(VLA0)[1] + i(VLB0)[1]
set iidle_a = "$&iidle_a"
option gmin=2e-15
dc VDD 1.62 1.98 0.18
set vl = ( 1.62 1.8 1.98 )
set il = ( 0 1 2 )
set k = 1
foreach s 1v62 1v80 1v98
  let j = $il[$k]
  let vv = v(vdd)[j]
  let vr = v(vra)[j]
  let ic = i(VOA)[j]
  let i1 = i(VLA)[j]
  let i2 = i(VLB)[j]
  let su = i(VSSA)[j] + i1 + i2
  if abs(vv - $vl[$k]) > 1e-6
    echo "ERROR: the sweep point $&j is at $&vv V, not $vl[$k] V; no figures at this supply"
  else
    if ic > 20e-9
      let t0 = vr * @CU@ / ic
      let hi = t0 / @T0@ - 1
      let lo = 1 - t0 / @T0@
      echo "RESULT indep_vref_$s $&vr"
      echo "RESULT indep_ichg_$s $&ic"
      echo "RESULT indep_icmp1_$s $&i1"
      echo "RESULT indep_icmp2_$s $&i2"
      echo "RESULT indep_t0_$s $&t0"
      echo "RESULT indep_t0_high_$s $&hi"
      echo "RESULT indep_t0_low_$s $&lo"
      echo "RESULT indep_supply_$s $&su"
      if $k eq 2
        echo "RESULT indep_active_current $&su"
        let t0m = vr * $cmim / ic
        echo "RESULT indep_t0_mim_1v80 $&t0m"
        let iidle_b = i(VSS0)[j] + i(VLA0)[j] + i(VLB0)[j]
        let iidle = iidle_b - ($iidle_a - iidle_b) * 2e-15 / (1e-14 - 2e-15)
        echo "RESULT indep_idle_current $&iidle"
      end
    else
      echo "ERROR: the reference is off at the sweep's $vl[$k] V point (vref $&vr V, charge current $&ic A): the zero-current state; no figures at this supply"
    end
  end
  let kk = $k + 1
  set k = "$&kk"
end
end
.endc
.end
