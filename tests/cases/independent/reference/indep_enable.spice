* indep_enable: an independent measurement of the enable bench's figures
* (settle_error, t0_first_s, t0_final), to compare with the enable bench
* (tests/test_design.tcl).
* The same circuit as the bench (the reference, both comparators biased from
* IBK1 and IBK2 with threshold VREF and two inverter loads each, both source
* stand-ins on PB and PBC with their current steered into the dummy while
* the bus is reset, the same EN edge at 10 ns and the same leading edge
* 250 ns after it), on another interval grid: bus S of 16 unit capacitors
* released every 96 ns, bus R of 8 released every 56 ns (the bench: the
* same units every 80 ns and every 48 ns), each reset for the last 8 ns of its
* period. Each interval's crossing is searched from that interval's release
* ('when v(bus) = v(VREF)' with td); an interval whose bus does not reach
* VREF before its reset is read at the next crossing and counts, far from T0
* (as in the bench; a line says so), but a final interval that does not is
* an error (the run fails). Maximum step 0.25 ns (the bench: 0.5 ns); gear
* integration, as in the bench.
* Each interval's T0: its time from release to the crossing over its unit
* count; T0 final of a bus: its last interval that ends within the run (S
* released 152 x 96 ns after the leading edge, R 262 x 56 ns: near 15 us
* after EN, as in the bench), the same way.
*  - indep_settle_error: the greatest |T0_i / T0_final - 1| over the
*    intervals of both buses that end within the conversion (the leading
*    edge to 1.1 us after it), each against its own bus's final, as in the
*    bench.
*  - indep_t0_first_s: the first S interval's T0 over T0 final, less 1.
*  - indep_t0_final: T0 final of bus S.
*  - indep_settled_scatter: the greatest |T0_i / T0_final - 1| over the
*    10 intervals of each bus before its final: what is left of the
*    intervals' differences once the reference has settled (the other bus's
*    edges and its comparator's kickback on VREF falling at other points of
*    each interval, and the integration); printed, not compared.
* How far the two differ by construction: the same unit counts, so that each
* bus carries the same capacitance of its own beside its units (the
* comparator's input, the stand-in's cascode drain and the reset switch:
* some 25 fF with the stand-in of this version, 3 units' worth, which a
* change of unit count would turn into several % of T0 final); the first
* interval of each bus, which carries the greatest error while the
* reference settles, starts at the leading edge in both and lasts as long;
* the other intervals start at other times, and each comparator's crossing
* (its kickback on VREF) and each stand-in's edges (on PB and PBC) fall at
* other points of the other bus's intervals. tests/test_design.tcl compares
* settle_error within a factor of 1.5 either way; t0_first_s, which depends
* on where the other bus's edges fall in the first interval, as
* 1 + t0_first_s within 5 % (that interval's T0 over T0 final, as T0
* itself); T0 final within 5 %.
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
CS bs 0 {16*@CU@}
XRS bs rs 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
* bus R: the same, period 56 ns
VRR rr 0 PULSE(@VDD@ 0 {tlead} 0.1n 0.1n 47.8n 56n)
VSR1 selr 0 PULSE(@VDD@ 0 {tlead} 0.1n 0.1n 47.8n 56n)
VSR2 selbr 0 PULSE(0 @VDD@ {tlead} 0.1n 0.1n 47.8n 56n)
XSR pb pbc selr selbr br dum vdds vdds standin
CR br 0 {8*@CU@}
XRR br rr 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
.control
tran 0.25n 15.02u 0 0.25n
* releases: the middle of each 0.1 ns edge
let tlead = 260.05e-9
let tend = tlead + 1.1e-6
* T0 final of each bus
let ts = tlead + 152*96e-9
meas tran tc when v(bs)=v(vref) rise=1 td=$&ts
if tc gt ts + 87.8e-9
  echo "Error: bus S did not reach VREF before its reset in its final interval"
end
let t0f = (tc - ts) / 16
let ts = tlead + 262*56e-9
meas tran tc when v(br)=v(vref) rise=1 td=$&ts
if tc gt ts + 47.8e-9
  echo "Error: bus R did not reach VREF before its reset in its final interval"
end
let t0fr = (tc - ts) / 8
let worst = 0
let late = 0
* bus S: the intervals that may end within the conversion, then the last
* 10 before the final
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 142 143 144 145 146 147 148 149 150 151
  let ts = tlead + $i*96e-9
  meas tran tc when v(bs)=v(vref) rise=1 td=$&ts
  if tc gt ts + 87.8e-9
    echo "NOTE bus S interval $i did not reach VREF before its reset: read at the next crossing"
  end
  let d = abs((tc - ts) / 16 / t0f - 1)
  if $i lt 142
    if tc lt tend
      if d gt worst
        let worst = d
      end
    end
  else
    if d gt late
      let late = d
    end
  end
  if $i eq 0
    let first = (tc - ts) / 16 / t0f - 1
  end
end
* bus R, the same
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 252 253 254 255 256 257 258 259 260 261
  let ts = tlead + $i*56e-9
  meas tran tc when v(br)=v(vref) rise=1 td=$&ts
  if tc gt ts + 47.8e-9
    echo "NOTE bus R interval $i did not reach VREF before its reset: read at the next crossing"
  end
  let d = abs((tc - ts) / 8 / t0fr - 1)
  if $i lt 252
    if tc lt tend
      if d gt worst
        let worst = d
      end
    end
  else
    if d gt late
      let late = d
    end
  end
end
echo "RESULT indep_settle_error $&worst"
echo "RESULT indep_t0_first_s $&first"
echo "RESULT indep_t0_final $&t0f"
echo "RESULT indep_settled_scatter $&late"
.endc
.end
