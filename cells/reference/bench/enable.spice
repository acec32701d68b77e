* enable: the reference's settling after EN, read against its operating point.
* First the operating point with EN held high (.op; VENH adds VDD to the EN
* edge's source): T0op = VREF x Cu / the charge current there. Then a
* transient from the operating point with EN low: EN rises at 10 ns; the
* reference, both comparators (the comparator cell's schematic netlist,
* biased from IBK1 and IBK2, threshold VREF) and both source stand-ins
* (bench/standin.inc on PB and PBC) switch on together. From the leading edge
* of TIn, the enable set-up time (250 ns) after EN, to the end of a full-scale
* conversion (1.1 us later: T and the done edge's 0.1 T), bus S (16 unit
* capacitors) and bus R (8) charge from 0 V to the comparator's threshold
* again and again: S released every 100 ns, R every 56 ns, each reset for
* its last 8 ns with its current steered into the dummy. Then both buses
* stay reset (current in the dummy) until a second pass of the same
* pattern, 'long after', released at tlate (88 us after EN).
* The charge current is read on a copy of the stand-in whose gates follow PB
* and PBC through ideal voltage-controlled sources (it loads neither node),
* its bus branch on, its output held at VREF / 2, as in the dc bench, read at
* its VS pin. T0(t) = VREF(t) x Cu / that current, Cu the budget's unit
* capacitor (8.68 fF).
* Figures:
*   settle_worst   the greatest |T0(t) / T0op - 1| from the leading edge to
*                  the end of the conversion, at every time step of the run
*                  there more than 3 ns from an edge of either bus (within
*                  3 ns of an edge the copy's reading holds its own
*                  gate-capacitance current and the glitch the sources'
*                  switching puts on PB and PBC, which the bus readings below
*                  take in as the buses see them)
*   settle_t1pc, settle_t01pc, settle_tshare  the time from EN (10 ns) to
*                  the last moment |T0(t) / T0op - 1| exceeds 1 %, 0.1 %
*                  and the settling share (0.078 %); 0 if it never does after
*                  EN. If it still exceeds that level at the end of the run
*                  (tstop), the time is not known: an ERROR line, no figure.
*   t0_final       T0 read on bus S long after: the mean of the late pass's
*                  last three S intervals, each its time from release to
*                  v(bus) = v(VREF) over 16
*   bus_error_s, bus_error_r  the greatest |T0_i / T0_late - 1| over the
*                  intervals of that bus released from the leading edge to
*                  the end of the conversion, T0_late that bus's own late
*                  reading (the mean of its last three late intervals)
*   t0_first_s     the first S interval's T0 over T0 final, less 1
* An interval whose bus does not reach VREF before its reset is read at the
* next crossing and counts, far from T0.
* Integration: gear (the trapezoidal rule rings after an enable edge);
* maximum step 2 ns (the settling times agreed within 0.01 % between 0.5, 1,
* 2 and 5 ns; the bus readings moved by up to 0.13 %).
.option method=gear
.param ten=10n tlead={ten+250n} tlate={ten+88u} tstop={ten+89.2u}
VDD  vdd  0 @VDD@
VDDK vddk 0 @VDD@
VDDS vdds 0 @VDD@
VDDL vddl 0 @VDD@
VEN  en1 0 PWL(0 0 {ten} 0 {ten+0.1n} @VDD@)
VENH en en1 0
XREF en vref pb pbc ibk1 ibk2 vdd 0 reference
.include @CELLS@/comparator/comparator.spice
XKS bs vref en ibk1 ks vddk 0 comparator
XKR br vref en ibk2 kr vddk 0 comparator
XLSa ks 0 0 vddl vddl lsa sky130_fd_sc_hd__inv_1
XLSb ks 0 0 vddl vddl lsb sky130_fd_sc_hd__inv_1
XLRa kr 0 0 vddl vddl lra sky130_fd_sc_hd__inv_1
XLRb kr 0 0 vddl vddl lrb sky130_fd_sc_hd__inv_1
.include @CELLS@/reference/bench/standin.inc
VDUM dum 0 {@VREF@/2}
* the charge current's copy
EPB pbx 0 pb 0 1
EPC pbcx 0 pbc 0 1
VSRC vdds vsx 0
BOX ox 0 V = v(vref) / 2
XSX pbx pbcx 0 vdds ox ox vsx vdds standin
* bus S, period 100 ns: 11 releases from tlead, 4 from tlate
VPS1 ps1 0 PULSE(0 @VDD@ {tlead} 0.1n 0.1n 91.8n 100n 11)
VPS2 ps2 0 PULSE(0 @VDD@ {tlate} 0.1n 0.1n 91.8n 100n 4)
BRS rs 0 V = (v(ps1) + v(ps2) > @VMID@) ? 0 : @VDD@
BSS1 sels 0 V = v(rs)
BSS2 selbs 0 V = @VDD@ - v(rs)
XSS pb pbc sels selbs bs dum vdds vdds standin
CS bs 0 {16*@CU@}
XRS bs rs 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
* bus R, period 56 ns: 20 releases from tlead, 6 from tlate
VPR1 pr1 0 PULSE(0 @VDD@ {tlead} 0.1n 0.1n 47.8n 56n 20)
VPR2 pr2 0 PULSE(0 @VDD@ {tlate} 0.1n 0.1n 47.8n 56n 6)
BRR rr 0 V = (v(pr1) + v(pr2) > @VMID@) ? 0 : @VDD@
BSR1 selr 0 V = v(rr)
BSR2 selbr 0 V = @VDD@ - v(rr)
XSR pb pbc selr selbr br dum vdds vdds standin
CR br 0 {8*@CU@}
XRR br rr 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
.control
* ---- the operating point, EN held high
alter VENH dc=@VDD@
op
let t0o = v(vref) * @CU@ / i(VSRC)
set t0op = "$&t0o"
alter VENH dc=0
* ---- EN rises at 10 ns
tran 0.5n 89.21u 0 2n
let ten = 10.05e-9
let tlead = 260.05e-9
let tend = tlead + 1.1e-6
let tlate = 88.01e-6
let tquiet = 88e-6
* (1 fA keeps the division defined where the copy carries no current at
* all, before EN: T0 there reads as some 1e6 times its value)
let t0 = v(vref) * @CU@ / (abs(i(VSRC)) + 1e-15)
let err = abs(t0 / $t0op - 1)
* points more than 3 ns from an edge of either bus (phase within each
* bus's period: S releases at 0 and resets at 91.9 ns of its 100 ns, R at 0
* and 47.9 ns of its 56 ns)
let ps = (time - tlead) - 100e-9 * floor((time - tlead) / 100e-9)
let pr = (time - tlead) - 56e-9 * floor((time - tlead) / 56e-9)
let quiet = (ps gt 3e-9) * (ps lt 88.9e-9) * (pr gt 3e-9) * (pr lt 44.9e-9)
let inwin = (time ge tlead) * (time le tend)
let ew = err * quiet * inwin
let worst = vecmax(ew)
let qw = quiet * inwin
let nq = mean(qw) * length(qw)
if nq lt 100
  echo "ERROR: only $&nq points of the window read"
end
echo "RESULT settle_worst $&worst"
* the last moment above each level (0 if never after EN; ERROR if still above
* at the end of the run)
meas tran eend find err at=$&tquiet
meas tran emax max err from=$&ten to=$&tquiet
if eend gt 0.01
  echo "ERROR: T0 is still $&eend from its operating point 88 us after EN: settle_t1pc not known"
else
  if emax gt 0.01
    meas tran tx when err=0.01 cross=LAST from=$&ten to=$&tquiet
    let tl = tx - ten
    echo "RESULT settle_t1pc $&tl"
  else
    echo "RESULT settle_t1pc 0"
  end
end
if eend gt 1e-3
  echo "ERROR: T0 is still $&eend from its operating point 88 us after EN: settle_t01pc not known"
else
  if emax gt 1e-3
    meas tran tx when err=1e-3 cross=LAST from=$&ten to=$&tquiet
    let tl = tx - ten
    echo "RESULT settle_t01pc $&tl"
  else
    echo "RESULT settle_t01pc 0"
  end
end
if eend gt 7.8e-4
  echo "ERROR: T0 is still $&eend from its operating point 88 us after EN: settle_tshare not known"
else
  if emax gt 7.8e-4
    meas tran tx when err=7.8e-4 cross=LAST from=$&ten to=$&tquiet
    let tl = tx - ten
    echo "RESULT settle_tshare $&tl"
  else
    echo "RESULT settle_tshare 0"
  end
end
* ---- bus readings: T0 long after (mean of the last three late intervals)
let sl = 0
let i = 1
while i < 4
  let tr = tlate + i*100e-9
  meas tran tc when v(bs)=v(vref) rise=1 td=$&tr
  let sl = sl + (tc - tr) / 16 / 3
  let i = i + 1
end
let rl = 0
let i = 3
while i < 6
  let tr = tlate + i*56e-9
  meas tran tc when v(br)=v(vref) rise=1 td=$&tr
  let rl = rl + (tc - tr) / 8 / 3
  let i = i + 1
end
echo "RESULT t0_final $&sl"
let ws = 0
let i = 0
while i < 11
  let tr = tlead + i*100e-9
  meas tran tc when v(bs)=v(vref) rise=1 td=$&tr
  let d = abs((tc - tr) / 16 / sl - 1)
  if d gt ws
    let ws = d
  end
  if i eq 0
    let first = (tc - tr) / 16 / sl - 1
  end
  let i = i + 1
end
let wr = 0
let i = 0
while i < 20
  let tr = tlead + i*56e-9
  meas tran tc when v(br)=v(vref) rise=1 td=$&tr
  let d = abs((tc - tr) / 8 / rl - 1)
  if d gt wr
    let wr = d
  end
  let i = i + 1
end
echo "RESULT bus_error_s $&ws"
echo "RESULT bus_error_r $&wr"
echo "RESULT t0_first_s $&first"
.endc
.end
