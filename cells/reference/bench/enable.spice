* enable: T0 itself through a conversion that starts when EN rises.
* EN rises at 10 ns; the reference, both comparators (the comparator cell's
* schematic netlist, biased from IBK1 and IBK2, threshold VREF) and both
* source stand-ins (bench/standin.inc on PB and PBC) switch on together. Until
* the leading edge of TIn, the enable set-up time (250 ns) after EN, each
* source steers its current into its dummy and each bus is held reset. From
* then on, bus S (16 unit capacitors) and bus R (8) charge from 0 V to the
* comparator's threshold again and again: S released every 100 ns, R every
* 56 ns (each interval about 30 % shorter than its release), each reset for the last 8 ns of its period with its current steered
* into the dummy. The comparators answer each crossing (their kickback on VREF
* included).
* Each interval's own T0: its time from release to v(bus) = v(VREF), over its
* unit count. T0 final of a bus: its last interval of the run (near 15 us
* after EN, twelve of the core's slowest time constants), read the same way.
* settle_error: the greatest |T0_i / T0_final - 1| over the intervals of both
*   buses (each against its own final) that end within the conversion (from
*   the leading edge to 1.1 us after it: T and the done edge's 0.1 T)
* t0_first_s: the first S interval's T0 over T0 final, less 1 (printed)
* t0_final: T0 final (printed)
* Integration: gear (the trapezoidal rule rings from step to step after an
* enable edge, and a reading of the last excursion then comes out late);
* maximum step 0.5 ns.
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
* reset (high) and steering (SEL low: to the bus) of bus S, period 100 ns
VRS rs 0 PULSE(@VDD@ 0 {tlead} 0.1n 0.1n 91.8n 100n)
VSS1 sels 0 PULSE(@VDD@ 0 {tlead} 0.1n 0.1n 91.8n 100n)
VSS2 selbs 0 PULSE(0 @VDD@ {tlead} 0.1n 0.1n 91.8n 100n)
XSS pb pbc sels selbs bs dum vdds vdds standin
CS bs 0 {16*@CU@}
XRS bs rs 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
* the same for bus R, period 56 ns
VRR rr 0 PULSE(@VDD@ 0 {tlead} 0.1n 0.1n 47.8n 56n)
VSR1 selr 0 PULSE(@VDD@ 0 {tlead} 0.1n 0.1n 47.8n 56n)
VSR2 selbr 0 PULSE(0 @VDD@ {tlead} 0.1n 0.1n 47.8n 56n)
XSR pb pbc selr selbr br dum vdds vdds standin
CR br 0 {8*@CU@}
XRR br rr 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
.control
tran 0.5n 15.02u 0 0.5n
* the leading edge: the release of the first interval (tlead + half the
* 0.1 ns edge)
let tlead = 260.05e-9
let tend = tlead + 1.1e-6
* T0 final of each bus: its last interval (S released at tlead + 145 x 100 ns,
* R at tlead + 255 x 56 ns). Each crossing is the first one after its
* interval's release (td); an interval whose bus does not reach VREF before
* its reset is read at the next crossing, far from T0, and so counts.
let tf = tlead + 145*100e-9
meas tran tcf when v(bs)=v(vref) rise=1 td=$&tf
let t0f = (tcf - tf) / 16
let tf = tlead + 255*56e-9
meas tran tcfr when v(br)=v(vref) rise=1 td=$&tf
let t0fr = (tcfr - tf) / 8
let worst = 0
let i = 0
while i < 11
  let tr = tlead + i*100e-9
  meas tran tc when v(bs)=v(vref) rise=1 td=$&tr
  if tc lt tend
    let d = abs((tc - tr) / 16 / t0f - 1)
    if d gt worst
      let worst = d
    end
  end
  if i eq 0
    let first = (tc - tr) / 16 / t0f - 1
  end
  let i = i + 1
end
let i = 0
while i < 20
  let tr = tlead + i*56e-9
  meas tran tc when v(br)=v(vref) rise=1 td=$&tr
  if tc lt tend
    let d = abs((tc - tr) / 8 / t0fr - 1)
    if d gt worst
      let worst = d
    end
  end
  let i = i + 1
end
echo "RESULT settle_error $&worst"
echo "RESULT t0_first_s $&first"
echo "RESULT t0_final $&t0f"
.endc
.end
