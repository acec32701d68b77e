* indep_enable: an independent measurement of the enable bench's figures
* (settle_error, t0_first_s, t0_final), to compare with the enable bench
* (tests/test_design.tcl).
* The same circuit as the bench (the reference, both comparators biased from
* IBK1 and IBK2 with threshold VREF and two inverter loads each, both source
* stand-ins on PB and PBC with their current steered into the dummy while
* the bus is reset, the same EN edge at 10 ns and the same leading edge
* 250 ns after it), on another interval grid: bus S of 12 unit capacitors
* released every 96 ns, bus R of 8 released every 48 ns (the bench: 16
* units every 80 ns and 8 every 40 ns), each reset for the last 8 ns of its
* period. Each interval's crossing is found on its own, by 'when v(bus) =
* v(VREF)' searched from that interval's release (the bench counts rising
* crossings from the start of the run), and a crossing later than the
* interval's reset is an error (the run fails). Maximum step 0.1 ns (the
* bench: 0.2 ns); gear integration, as in the bench.
* Each interval's T0: its time from release to the crossing over its unit
* count; T0 final of a bus: its last interval that ends within the run (S
* released 28 x 96 ns after the leading edge, R 56 x 48 ns), the same way.
*  - indep_settle_error: the greatest |T0_i / T0_final - 1| over the
*    intervals of both buses that end within the conversion (the leading
*    edge to 1.1 us after it), each against its own bus's final, as in the
*    bench.
*  - indep_t0_first_s: the first S interval's T0 over T0 final, less 1.
*  - indep_t0_final: T0 final of bus S.
*  - indep_settled_scatter: the greatest |T0_i / T0_final - 1| over the
*    intervals of both buses released 2 us or more after the leading edge,
*    when the reference has settled: what the method itself resolves beside
*    the coupling of the two buses through PB and PBC (printed, not
*    compared).
* How far the two differ by construction: the first interval of each bus,
* which carries the greatest error while the reference settles, starts at
* the leading edge in both; R's intervals are as long as the bench's, S's
* three quarters as long (12 units instead of 16), so an error decaying
* within an interval reads up to 4/3 larger on S. As in the bench, S's
* period is twice R's, so that S's release and its reset fall at an R
* release and an R reset, as there: the coupling of the buses through PB
* and PBC (every other R interval starts with S's edges, a few 1e-4 of T0 on
* a behavioural stand-in of the reference) is read at the same phases.
* tests/test_design.tcl compares settle_error and t0_first_s within a
* factor of 1.5 either way. T0 final carries the bus's own capacitance beside
* the units (the comparator's input, the stand-in's cascode drain and the
* reset switch; about 12 fF) over 12 units instead of 16: about 3 % longer
* here; compared within 5 %.
.option method=gear
.param ten=10n tlead={ten+250n}
VDD  vdd  0 @VDD@
VDDK vddk 0 @VDD@
VDDS vdds 0 @VDD@
VDDL vddl 0 @VDD@
VEN  en 0 PWL(0 0 {ten} 0 {ten+0.1n} @VDD@)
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
* bus S: reset (high) and steering (SEL low: to the bus), period 96 ns
VRS rs 0 PULSE(@VDD@ 0 {tlead} 0.1n 0.1n 87.8n 96n)
VSS1 sels 0 PULSE(@VDD@ 0 {tlead} 0.1n 0.1n 87.8n 96n)
VSS2 selbs 0 PULSE(0 @VDD@ {tlead} 0.1n 0.1n 87.8n 96n)
XSS pb pbc sels selbs bs dum vdds vdds standin
CS bs 0 {12*@CU@}
XRS bs rs 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
* bus R: the same, period 48 ns
VRR rr 0 PULSE(@VDD@ 0 {tlead} 0.1n 0.1n 39.8n 48n)
VSR1 selr 0 PULSE(@VDD@ 0 {tlead} 0.1n 0.1n 39.8n 48n)
VSR2 selbr 0 PULSE(0 @VDD@ {tlead} 0.1n 0.1n 39.8n 48n)
XSR pb pbc selr selbr br dum vdds vdds standin
CR br 0 {8*@CU@}
XRR br rr 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
.control
tran 0.1n 3.02u 0 0.1n
* releases: the middle of each 0.1 ns edge
let tlead = 260.05e-9
let tend = tlead + 1.1e-6
let tlate = tlead + 2e-6
* T0 final of each bus
let ts = tlead + 28*96e-9
meas tran tc when v(bs)=v(vref) rise=1 td=$&ts
if tc gt ts + 87.8e-9
  echo "Error: bus S did not reach VREF before its reset in its final interval"
end
let t0f = (tc - ts) / 12
let ts = tlead + 56*48e-9
meas tran tc when v(br)=v(vref) rise=1 td=$&ts
if tc gt ts + 39.8e-9
  echo "Error: bus R did not reach VREF before its reset in its final interval"
end
let t0fr = (tc - ts) / 8
let worst = 0
let late = 0
let i = 0
while i < 28
  let ts = tlead + i*96e-9
  meas tran tc when v(bs)=v(vref) rise=1 td=$&ts
  if tc gt ts + 87.8e-9
    echo "Error: bus S did not reach VREF before its reset in interval $&i"
  end
  let d = abs((tc - ts) / 12 / t0f - 1)
  if tc lt tend
    if d gt worst
      let worst = d
    end
  end
  if ts gt tlate
    if d gt late
      let late = d
    end
  end
  if i eq 0
    let first = (tc - ts) / 12 / t0f - 1
  end
  let i = i + 1
end
let i = 0
while i < 56
  let ts = tlead + i*48e-9
  meas tran tc when v(br)=v(vref) rise=1 td=$&ts
  if tc gt ts + 39.8e-9
    echo "Error: bus R did not reach VREF before its reset in interval $&i"
  end
  let d = abs((tc - ts) / 8 / t0fr - 1)
  if tc lt tend
    if d gt worst
      let worst = d
    end
  end
  if ts gt tlate
    if d gt late
      let late = d
    end
  end
  let i = i + 1
end
echo "RESULT indep_settle_error $&worst"
echo "RESULT indep_t0_first_s $&first"
echo "RESULT indep_t0_final $&t0f"
echo "RESULT indep_settled_scatter $&late"
.endc
.end
