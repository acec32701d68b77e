* indep_enable: an independent measurement of the enable bench's figures
* (settle_worst, settle_t1pc, settle_t01pc, settle_tshare, t0_final,
* bus_error_s, bus_error_r, t0_first_s), each written here from its
* definition, to compare with the enable bench (tests/test_design.tcl,
* ref_close).
* The same circuit as the bench: the reference, both comparators (biased
* from IBK1 and IBK2, threshold VREF, two inverter loads each), both source
* stand-ins on PB and PBC steering into the dummy while their bus is reset,
* the EN edge at 10 ns, and in the window (the leading edge, 250 ns after EN,
* to 1.1 us later) the same conversion pattern: S (16 Cu) released every
* 100 ns, R (8 Cu) every 56 ns, each reset for its last 8 ns. The window's
* figures are read on that pattern, and while the reference has not started
* (below) they depend on it.
* What is done another way (the bench's way in brackets):
*  - T0op: a DC sweep of the one supply from 0 V to VDD in 50 mV steps, EN
*    tied to it (EN is the supply plus VEN, whose DC value 0 V holds in the
*    sweep and whose waveform holds EN at 0 V until the edge in the
*    transient) [.op from ngspice's own guess, EN raised by alter]. The
*    supplies: one source [four].
*  - the bus controls: series PULSE sources, 0.1 ns ramps [a B-source step
*    in the middle of a pulse's edge].
*  - the quiet points: every edge of each bus's control, found on its
*    waveform (through VDD/2), each point kept if more than 3 ns from all of
*    them [from each point's phase in each bus's period; the bench drops the
*    whole 8 ns reset, this deck the 3 ns either side of its two edges].
*  - the intervals: each release found on the control's waveform, the
*    first upward crossing of VREF by the bus after it found on the saved
*    points and interpolated here; an interval that does not reach VREF
*    before its reset is read at the next crossing, as defined [meas].
*  - the late pass: 62 us after EN [88 us], on another grid: S every 96 ns
*    (5 releases), R every 60 ns (8); each bus's late reading the mean of
*    its last three intervals [S every 100 ns, R every 56 ns].
*  - settle_t1pc, settle_t01pc, settle_tshare: T0(t) from the copy's
*    current read at its OUT pin (held at VREF/2), against T0op read there
*    too [VS pin]; the last saved point above each level found here and
*    interpolated to the level [meas cross=LAST], from EN to 3 ns before the
*    late pass [to 88 us], which T0 must be within the level by (else ERROR).
*  - settle_worst: T0(t) at the copy's VS pin as in the bench, against T0op
*    at VS. At the OUT pin (printed as INFO) it reads 30 to 10000 times
*    more: until 0.4 to 0.7 us after EN the reference has not started (VREF
*    at or below 0 V, down to -90 mV; the charge current at the leading edge
*    5 to 170 nA, a tenth of its operating value at most), so T0 = VREF x
*    Cu / I there is a ratio of two near-zero quantities, each pin's reading
*    set by its own displacement current.
* How far the two differ by construction, measured on the schematic and the
* extraction at tt 27 and ff 85 (this deck against the bench):
*  - settle_worst: -0.3 to +0.5 %: the window's greatest reading is its
*    first quiet point, 3 ns after the leading edge, which falls on another
*    time step here (up to one 2 ns step later) on a reading that falls by
*    up to 1 %/ns there.
*  - the settling times: +0.07 to +0.15 % (the OUT pin's reading holds the
*    copy's gate current through PB's slow tail, about 1 % of T0's distance
*    from its operating point; at the tail's 6 us time constant, some 60 ns).
*  - t0_final: -0.18 to -0.36 % (the late grid puts R's edges and its
*    comparator's kickback on VREF at other points of S's intervals; R's late
*    reading moved by up to -0.72 %).
*  - bus_error_s: within 0.5 %; t0_first_s as 1 + t0_first_s: within 1.9 %.
*  - bus_error_r: 0.999 here against 0.891 (schematic, ff 85) and 6.93
*    against 4.58 (extracted, ff 85): before the reference starts a bus,
*    pulled a little below 0 V by its switches, crosses VREF (itself near
*    -0.09 V) or not by margins of 0.1 mV (at 500 ns the bench's bus R
*    dipped 0.1 mV under VREF, this deck's stayed 4 mV above, and R's first
*    interval was read at the next crossing, near 600 ns). So too can the
*    first S interval (0.0204 in the bench, 0.0013 here, schematic tt 27:
*    its crossing is made when the bus, pulled below VREF ~ -6 mV by its
*    reset switch, creeps back on a few tens of nA).
* Compared (tests/test_design.tcl, ref_close): settle_worst within 5 %, the
* settling times and t0_final within 1 %, the bus readings as 1 + x within
* 3 %, and two bus readings both past 0.5 on the same side only as such.
* Each interval and the window's least and greatest readings are printed as
* INFO lines.
* Integration: gear, maximum step 2 ns as in the bench (1.5 ns moved
* t0_first_s at schematic tt 27 from 0.0013 to 0.0045 and the bus readings
* by up to 0.06 %). Cost: about 80k ngspice iterations (the bench: 102k).
* A copy's current exactly 0 A at a saved point (a division by zero fails
* ngspice's vector arithmetic) is taken as 1e-18 A.
.option method=gear
.param ten=10n tlead={ten+250n} tlate={ten+62u}
VDD vdd 0 @VDD@
* EN = the supply + VEN
VEN en vdd DC 0 PWL(0 {-@VDD@} {ten} {-@VDD@} {ten+0.1n} 0)
XREF en vref pb pbc ibk1 ibk2 vdd 0 reference
.include @CELLS@/comparator/comparator.spice
XKS bs vref en ibk1 ks vdd 0 comparator
XKR br vref en ibk2 kr vdd 0 comparator
XLS1 ks 0 0 vdd vdd ls1 sky130_fd_sc_hd__inv_1
XLS2 ks 0 0 vdd vdd ls2 sky130_fd_sc_hd__inv_1
XLR1 kr 0 0 vdd vdd lr1 sky130_fd_sc_hd__inv_1
XLR2 kr 0 0 vdd vdd lr2 sky130_fd_sc_hd__inv_1
.include @CELLS@/reference/bench/standin.inc
VDUM dum 0 {@VREF@/2}
* bus S: rs (reset, and SEL: low while released) is the supply less the
* window's and the late pass's release pulses; SELB is its complement
VRS1 rs rsa PULSE(0 {-@VDD@} {tlead} 0.1n 0.1n 91.8n 100n 11)
VRS2 rsa vdd PULSE(0 {-@VDD@} {tlate} 0.1n 0.1n 87.8n 96n 5)
VSB1 sbs sbsa PULSE(0 @VDD@ {tlead} 0.1n 0.1n 91.8n 100n 11)
VSB2 sbsa 0 PULSE(0 @VDD@ {tlate} 0.1n 0.1n 87.8n 96n 5)
XSS pb pbc rs sbs bs dum vdd vdd standin
CS bs 0 {16*@CU@}
XRS bs rs 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
* bus R the same: 20 releases every 56 ns, then 8 every 60 ns
VRR1 rr rra PULSE(0 {-@VDD@} {tlead} 0.1n 0.1n 47.8n 56n 20)
VRR2 rra vdd PULSE(0 {-@VDD@} {tlate} 0.1n 0.1n 51.8n 60n 8)
VRB1 sbr sbra PULSE(0 @VDD@ {tlead} 0.1n 0.1n 47.8n 56n 20)
VRB2 sbra 0 PULSE(0 @VDD@ {tlate} 0.1n 0.1n 51.8n 60n 8)
XSR pb pbc rr sbr br dum vdd vdd standin
CR br 0 {8*@CU@}
XRR br rr 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
* the charge current's copy: gates copied from PB and PBC (referred to the
* supply; it loads neither), bus branch on, OUT held at VREF / 2 through
* VOX, VS through VSX
EPB pbx vdd pb vdd 1
EPC pbcx vdd pbc vdd 1
EOH oh 0 vref 0 0.5
VOX ox oh 0
VSX vdd vsx 0
XSX pbx pbcx 0 vdd ox dum vsx vdd standin
.control
* ---- the operating point: the supply swept from 0 V, EN tied to it
dc VDD 0 @VDD@ 0.05
let n = length(v(vdd))
let vl = v(vdd)[n-1]
let iv = i(VSX)[n-1]
let io = i(VOX)[n-1]
let vr = v(vref)[n-1]
let okop = (abs(vl - @VDD@) lt 1e-6) * (iv gt 20e-9) * (io gt 20e-9)
if okop eq 0
  echo "ERROR: the sweep ended at $&vl V with the charge current $&iv A (the zero-current state, or a short sweep): no operating point"
  let iv = 1
  let io = 1
end
let t0v = vr * @CU@ / iv
let t0o = vr * @CU@ / io
echo "INFO operating point (sweep end $&vl V): VREF $&vr V, I(VS) $&iv A, I(OUT) $&io A, T0 $&t0v s (VS), $&t0o s (OUT)"
* ---- EN rises at 10 ns
tran 0.5n 62.52u 0 2n
let t0vs = dc1.t0v
let t0out = dc1.t0o
let nt = length(time)
let ix = vector(nt)
let ta = time[0,nt-2]
let tb = time[1,nt-1]
* crossings between saved points k and k+1: a and b the signal less the
* level there, tx the interpolated time
* the EN edge: v(en) up through VDD / 2
let a = v(en)[0,nt-2] - @VMID@
let b = v(en)[1,nt-1] - @VMID@
let m = (a lt 0) * (b ge 0)
let tx = ta + (tb - ta) * (0 - a) / (b - a + 1e-30)
let ten = vecmin(m * tx + (1 - m) * 1)
* each bus's control (rs, rr) through VDD / 2: every edge (ce) and the
* releases (falling, cd)
let a = v(rs)[0,nt-2] - @VMID@
let b = v(rs)[1,nt-1] - @VMID@
let ces = (a lt 0) * (b ge 0) + (a ge 0) * (b lt 0)
let cds = (a ge 0) * (b lt 0)
let txs = ta + (tb - ta) * (0 - a) / (b - a + 1e-30)
let a = v(rr)[0,nt-2] - @VMID@
let b = v(rr)[1,nt-1] - @VMID@
let cer = (a lt 0) * (b ge 0) + (a ge 0) * (b lt 0)
let cdr = (a ge 0) * (b lt 0)
let txr = ta + (tb - ta) * (0 - a) / (b - a + 1e-30)
* the quiet points: more than 3 ns from every edge, the edges walked in
* time order
let q = time * 0 + 1
let nedge = 0
let te = 0
while nedge lt 200
  let m = ces * (txs gt te)
  let te = vecmin(m * txs + (1 - m) * 1)
  if te ge 1
    break
  end
  let q = q * (abs(time - te) gt 3e-9)
  let nedge = nedge + 1
end
let te = 0
while nedge lt 400
  let m = cer * (txr gt te)
  let te = vecmin(m * txr + (1 - m) * 1)
  if te ge 1
    break
  end
  let q = q * (abs(time - te) gt 3e-9)
  let nedge = nedge + 1
end
* the leading edge: bus S's first release; the window to 1.1 us after it
let tlead = vecmin(cds * txs + (1 - cds) * 1)
let tend = tlead + 1.1e-6
* each bus's upward crossings of VREF
let a = v(bs)[0,nt-2] - v(vref)[0,nt-2]
let b = v(bs)[1,nt-1] - v(vref)[1,nt-1]
let cbs = (a lt 0) * (b ge 0)
let tbs = ta + (tb - ta) * (0 - a) / (b - a + 1e-30)
let a = v(br)[0,nt-2] - v(vref)[0,nt-2]
let b = v(br)[1,nt-1] - v(vref)[1,nt-1]
let cbr = (a lt 0) * (b ge 0)
let tbr = ta + (tb - ta) * (0 - a) / (b - a + 1e-30)
* bus S: each release in turn and the first crossing after it; those
* released in the window kept (ws), the late pass's last three averaged (sl)
let ws = vector(11)
let nw = 0
let nl = 0
let sl = 0
let tquiet = 1
let tr = 0
while nw + nl lt 30
  let m = cds * (txs gt tr)
  let tr = vecmin(m * txs + (1 - m) * 1)
  if tr ge 1
    break
  end
  let m = cbs * (tbs gt tr)
  let tc = vecmin(m * tbs + (1 - m) * 1)
  if tc ge 1
    echo "ERROR: bus S released at $&tr s never reaches VREF"
    break
  end
  let t0i = (tc - tr) / 16
  echo "INFO S released $&tr s, crossing $&tc s, T0 $&t0i s"
  if tr le tend
    if nw lt 11
      let ws[nw] = t0i
    end
    let nw = nw + 1
  else
    if nl eq 0
      let tquiet = tr - 3e-9
    end
    if nl ge 2
      let sl = sl + t0i / 3
    end
    let nl = nl + 1
  end
end
if (nw ne 11) + (nl ne 5)
  echo "ERROR: bus S gave $&nw intervals in the window (11 expected) and $&nl late (5)"
end
* bus R the same: 20 in the window, 8 late
let wr = vector(20)
let nw = 0
let nl = 0
let rl = 0
let tr = 0
while nw + nl lt 40
  let m = cdr * (txr gt tr)
  let tr = vecmin(m * txr + (1 - m) * 1)
  if tr ge 1
    break
  end
  let m = cbr * (tbr gt tr)
  let tc = vecmin(m * tbr + (1 - m) * 1)
  if tc ge 1
    echo "ERROR: bus R released at $&tr s never reaches VREF"
    break
  end
  let t0i = (tc - tr) / 8
  echo "INFO R released $&tr s, crossing $&tc s, T0 $&t0i s"
  if tr le tend
    if nw lt 20
      let wr[nw] = t0i
    end
    let nw = nw + 1
  else
    if nl ge 5
      let rl = rl + t0i / 3
    end
    let nl = nl + 1
  end
end
if (nw ne 20) + (nl ne 8)
  echo "ERROR: bus R gave $&nw intervals in the window (20 expected) and $&nl late (8)"
end
* ---- T0(t) from the copy: at VS for the window, at OUT for the times
let iv = i(VSX) + (i(VSX) eq 0) * 1e-18
let io = i(VOX) + (i(VOX) eq 0) * 1e-18
let errv = abs(v(vref) * @CU@ / iv / t0vs - 1)
let erro = abs(v(vref) * @CU@ / io / t0out - 1)
let qw = q * (time ge tlead) * (time le tend)
let nq = mean(qw) * length(qw)
if nq lt 100
  echo "ERROR: only $&nq quiet points in the window"
end
let worst = vecmax(errv * qw)
let least = vecmin(errv * qw + (1 - qw) * 1e30)
let k = vecmax(ix * qw * (errv * qw ge worst))
let tw = time[k]
let worsto = vecmax(erro * qw)
echo "INFO window: $&nq quiet points from $&tlead s to $&tend s; at VS the greatest $&worst (at $&tw s), the least $&least; at OUT the greatest $&worsto"
echo "RESULT indep_settle_worst $&worst"
* the last moment above each level, from EN to the late pass
let span = (time ge ten) * (time lt tquiet)
let ke = vecmax(ix * span)
let ee = erro[ke]
let te = time[ke]
echo "INFO T0 at $&te s (OUT): $&ee from its operating point"
foreach lv 1e-2 1e-3 7.8e-4
  if ee gt $lv
    echo "ERROR: T0 is still $&ee from its operating point at $&te s: the time to $lv not known"
  else
    let ab = (erro gt $lv) * span
    if vecmax(ab) gt 0
      let k = vecmax(ix * ab)
      let tl = time[k] + (time[k+1] - time[k]) * (erro[k] - $lv) / (erro[k] - erro[k+1]) - ten
    else
      let tl = 0
    end
    if $lv eq 1e-2
      echo "RESULT indep_settle_t1pc $&tl"
    end
    if $lv eq 1e-3
      echo "RESULT indep_settle_t01pc $&tl"
    end
    if $lv eq 7.8e-4
      echo "RESULT indep_settle_tshare $&tl"
    end
  end
end
* ---- the bus readings against each bus's late reading
echo "INFO late readings: S $&sl s, R $&rl s"
echo "RESULT indep_t0_final $&sl"
let es = ws / sl - 1
let er = wr / rl - 1
let bes = vecmax(abs(es))
let ber = vecmax(abs(er))
let f = es[0]
echo "RESULT indep_bus_error_s $&bes"
echo "RESULT indep_bus_error_r $&ber"
echo "RESULT indep_t0_first_s $&f"
.endc
.end
