* enable: the reference's settling after EN, read against its settled state.
* From the operating point with EN low (the core running, PB and PBC
* tracking it, every output unit off), EN rises at 10 ns; the reference's
* held lines, both comparators (the comparator cell's schematic netlist,
* biased from IBK1 and IBK2, threshold VREF) and both source stand-ins
* (bench/standin.inc on PB and PBC, their unit drains released by EN)
* switch on together, each source primed (steered into its bus, held
* reset, for 40 ns) and then steering into its dummy. From the leading
* edge of TIn, the enable set-up time (250 ns) after EN, to the end of a
* full-scale conversion (1.1 us later: T and the done edge's 0.1 T), bus S
* (16 unit capacitors) and bus R (8) charge from 0 V to the comparator's
* threshold again and again: S released every 100 ns, R every 56 ns, each
* reset for its last 8 ns with its current steered into the dummy. Then both
* buses stay reset (current in the dummy) until a second pass of the same
* pattern, 'long after', released at tlate (3 us after EN, EN still high).
* The charge current is read on a copy of the stand-in whose gates follow PB
* and PBC through ideal voltage-controlled sources (it loads neither node),
* its bus branch on, its output held at VREF / 2, as in the dc bench, read at
* its VS pin. T0(t) = VREF(t) x Cu / that current, Cu the budget's unit
* capacitor (8.68 fF). Its settled value T0set: the mean of T0(t) from 2.2
* to 2.9 us after EN, with the buses still; T0 at 2.2 and at 2.9 us must
* agree within 0.01 % (else an ERROR line: not settled).
* Figures:
*   settle_worst   the greatest |T0(t) / T0set - 1| from the leading edge to
*                  the end of the conversion, at every time step of the run
*                  there more than 15 ns after and 3 ns before an edge of
*                  either bus: within that the copy's reading holds its own
*                  gate-capacitance current and the glitch a source's switch
*                  puts on the held PB (0.1 to 0.2 mV, recovering in about
*                  10 ns), whose charge the bus readings below take in as the
*                  buses see it
*   settle_t1pc, settle_t01pc, settle_tshare  the time from EN (10 ns) to
*                  the last step, from the end of the priming (45 ns after
*                  EN) to 2.9 us and away from bus edges as above, at which
*                  |T0(t) / T0set - 1| exceeds 1 %, 0.1 % and the settling
*                  share (0.078 %); 0 if none does
*   t0_final       T0 read on bus S long after: the mean of the late pass's
*                  last three S intervals, each its time from release to
*                  v(bus) = v(VREF) over 16
*   bus_error_s, bus_error_r  the greatest |T0_i / T0_late - 1| over the
*                  intervals of that bus released after the leading edge to
*                  the end of the conversion, T0_late that bus's own late
*                  reading (the mean of its last three late intervals)
*   t0_first_s, t0_first_r  the first interval of each bus (released at the
*                  leading edge) over that bus's late reading, less 1: the
*                  stand-in's bus branch sits off through the 250 ns before
*                  it, its inner node sinks meanwhile, and the interval
*                  starts late by the time it takes to charge it back (about
*                  10 to 20 ns): a property of the stand-in, for the source
*                  cells to design out
* An interval whose bus does not reach VREF before its reset is read at the
* next crossing and counts, far from T0.
* Integration: gear (the trapezoidal rule rings after an enable edge);
* maximum step 0.5 ns.
.option method=gear
.param ten=10n tlead={ten+250n} tlate={ten+3u}
VDD  vdd  0 @VDD@
VDDK vddk 0 @VDD@
VDDS vdds 0 @VDD@
VDDL vddl 0 @VDD@
VEN  en 0 PWL(0 0 {ten} 0 {ten+0.1n} @VDD@)
XREF en vref pb pbc ibk1 ibk2 vdd 0 reference_th
.include @CELLS@/comparator/comparator.spice
XKS bs vref en ibk1 ks vddk 0 comparator
XKR br vref en ibk2 kr vddk 0 comparator
XLSa ks 0 0 vddl vddl lsa sky130_fd_sc_hd__inv_1
XLSb ks 0 0 vddl vddl lsb sky130_fd_sc_hd__inv_1
XLRa kr 0 0 vddl vddl lra sky130_fd_sc_hd__inv_1
XLRb kr 0 0 vddl vddl lrb sky130_fd_sc_hd__inv_1
.include @CELLS@/reference_th/bench/standin.inc
VDUM dum 0 {@VREF@/2}
* the charge current's copy
EPB pbx 0 pb 0 1
EPC pbcx 0 pbc 0 1
VSRC vdds vsx 0
BOX ox 0 V = v(vref) / 2
XSX pbx pbcx 0 vdds vdds ox ox vsx vdds standin
* priming: 1 ns after EN each source steers into its bus for 40 ns while the
* bus is held reset (the bus branch's inner node charged up once, as the
* source cells must do before the leading edge: cells/reference/README.md)
VPP pp 0 PULSE(0 @VDD@ {ten+1n} 0.1n 0.1n 40n 1 1)
* bus S, period 100 ns: 11 releases from tlead, 4 from tlate
VPS1 ps1 0 PULSE(0 @VDD@ {tlead} 0.1n 0.1n 91.8n 100n 11)
VPS2 ps2 0 PULSE(0 @VDD@ {tlate} 0.1n 0.1n 91.8n 100n 4)
BRS rs 0 V = (v(ps1) + v(ps2) > @VMID@) ? 0 : @VDD@
* SEL low while released and while priming; SELB low otherwise with EN high
* (the dummy)
BSS1 sels 0 V = (v(rs) < @VMID@ || v(pp) > @VMID@) ? 0 : @VDD@
BSS2 selbs 0 V = (v(en) > @VMID@ && v(sels) > @VMID@) ? 0 : @VDD@
XSS pb pbc sels selbs en bs dum vdds vdds standin
CS bs 0 {16*@CU@}
XRS bs rs 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
* bus R, period 56 ns: 20 releases from tlead, 6 from tlate
VPR1 pr1 0 PULSE(0 @VDD@ {tlead} 0.1n 0.1n 47.8n 56n 20)
VPR2 pr2 0 PULSE(0 @VDD@ {tlate} 0.1n 0.1n 47.8n 56n 6)
BRR rr 0 V = (v(pr1) + v(pr2) > @VMID@) ? 0 : @VDD@
BSR1 selr 0 V = (v(rr) < @VMID@ || v(pp) > @VMID@) ? 0 : @VDD@
BSR2 selbr 0 V = (v(en) > @VMID@ && v(selr) > @VMID@) ? 0 : @VDD@
XSR pb pbc selr selbr en br dum vdds vdds standin
CR br 0 {8*@CU@}
XRR br rr 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
.control
tran 0.5n 3.62u 0 0.5n
let ten = 10.05e-9
let tlead = 260.05e-9
let tend = tlead + 1.1e-6
let tlate = 3.01e-6
let t0 = v(vref) * @CU@ / (abs(i(VSRC)) + 1e-15)
* the settled value, buses still
meas tran ta find t0 at=2.21e-6
meas tran tb find t0 at=2.91e-6
meas tran t0s avg t0 from=2.21e-6 to=2.91e-6
let dab = abs(tb / ta - 1)
if dab gt 1e-4
  echo "ERROR: T0 at 2.2 and 2.9 us after EN differ by $&dab: not settled"
end
set t0set = "$&t0s"
let err = abs(t0 / $t0set - 1)
* points more than 15 ns after and 3 ns before an edge of either bus (phase
* within each bus's period: S releases at 0 and resets at 91.9 ns of its
* 100 ns, R at 0 and 47.9 ns of its 56 ns); in the window only
let ps = (time - tlead) - 100e-9 * floor((time - tlead) / 100e-9)
let pr = (time - tlead) - 56e-9 * floor((time - tlead) / 56e-9)
let inwin = (time ge tlead) * (time le tend)
* the window's edges reach to the last reset, 100 ns after its end
let span = (time ge tlead) * (time le tend + 100e-9)
let quiet = 1 - span + span * (ps gt 15e-9) * (ps lt 88.9e-9) * (pr gt 15e-9) * (pr lt 44.9e-9)
let qw = quiet * inwin
let nq = mean(qw) * length(qw)
if nq lt 100
  echo "ERROR: only $&nq points of the window read"
end
let ew = err * qw
let worst = vecmax(ew)
echo "RESULT settle_worst $&worst"
* the error the settling times read: every step from the end of the priming
* (45 ns after EN) to 2.9 us but those near a bus edge
let es = err * quiet * (time ge ten + 45e-9)
meas tran emax max es from=$&ten to=2.91e-6
if emax gt 0.01
  meas tran tx when es=0.01 cross=LAST from=$&ten to=2.91e-6
  let tl = tx - ten
  echo "RESULT settle_t1pc $&tl"
else
  echo "RESULT settle_t1pc 0"
end
if emax gt 1e-3
  meas tran tx when es=1e-3 cross=LAST from=$&ten to=2.91e-6
  let tl = tx - ten
  echo "RESULT settle_t01pc $&tl"
else
  echo "RESULT settle_t01pc 0"
end
if emax gt 7.8e-4
  meas tran tx when es=7.8e-4 cross=LAST from=$&ten to=2.91e-6
  let tl = tx - ten
  echo "RESULT settle_tshare $&tl"
else
  echo "RESULT settle_tshare 0"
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
  if i eq 0
    let first = (tc - tr) / 16 / sl - 1
  else
    if d gt ws
      let ws = d
    end
  end
  let i = i + 1
end
let wr = 0
let i = 0
while i < 20
  let tr = tlead + i*56e-9
  meas tran tc when v(br)=v(vref) rise=1 td=$&tr
  let d = abs((tc - tr) / 8 / rl - 1)
  if i eq 0
    let firstr = (tc - tr) / 8 / rl - 1
  else
    if d gt wr
      let wr = d
    end
  end
  let i = i + 1
end
echo "RESULT bus_error_s $&ws"
echo "RESULT bus_error_r $&wr"
echo "RESULT t0_first_s $&first"
echo "RESULT t0_first_r $&firstr"
.endc
.end
