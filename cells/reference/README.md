# reference

The threshold and bias reference of the converter: one self-biased core
makes the threshold VREF of the comparators KS and KR, the gate bias PB and
PBC of the bus current sources IS and IR, and the two comparator bias
currents IBK1 and IBK2. What sets T0 (VREF x Cu over the charge current)
and what sets the comparators' delays (their bias current) then come from
one current, which is what the budget asks for (doc/budget.md, the
sensitivities and the interface). EN high enables it; EN low turns every
branch off, and it draws only leakage. Devices: `sky130_fd_pr__nfet_01v8`
and `sky130_fd_pr__pfet_01v8` only.

Files: `reference.spice` (schematic netlist), `layout.tcl` (Magic drawing
script: the device table for the two-row engine of `flow/magic/rows.tcl`),
`bench/` (ngspice decks `dc`, `enable`, `mc`, and `standin.inc`, the bus
source the benches bias from PB and PBC until the source cells exist).

## Schematic

`.subckt reference EN VREF PB PBC IBK1 IBK2 VDD VSS`, 34 devices.

- Core: a current loop of the beta-multiplier kind. XM1 (diode, W/L 4/8)
  and XM2 (eight times wider, cascode XM2C) run at different current
  densities; the difference of their gate-source voltages falls across
  XR0/XR1, a long nfet in triode (two in series, W/L 1.375/14.1 each) whose
  gate is VREF. VREF is the gate of a long diode, XD0..XD1B (four nfets in
  series on one gate, W/L 1.2/11 each), fed by a copy of the loop current.
  The triode's resistance and the diode's voltage move together over
  temperature, and the wide, long devices keep their current factor over
  process, so that VREF over the charge current holds.
- Mirrors: every pfet of the mirror is the same unit, W/L 2/8 with a
  cascode 2/2 on PBC (PB is the mirror gate, taken at the drain of the
  cascode XC2: a low-voltage cascode; XPB/XNB make PBC). The pfet threshold
  depends on width, so only identical units mirror to ratio: the legs IBK1
  and IBK2 are three units each (0.6 µA at tt), the bus source stand-in nine
  (1.8 µA), and the interface the source cells must keep is that unit.
- Start-up: XS3 holds `st` low once VREF is up; while VREF is low, the weak
  pull-up XS2a..c lifts `st` and XS1/XS1B pull PB and PBC down, which starts
  the loop.
- EN low: XE1/XE2 pull PB and PBC to VDD (every pfet off), XE3/XE4 pull `n1`
  and VREF to VSS, XS4 holds `st` low.
- The comparator legs are never switched: while a comparator is off, its
  own shunt (XMOFF) takes the leg's current. The bus sources, as the
  stand-in shows, steer their current between the bus and a dummy. So
  nothing the reference feeds switches its load during a conversion: this
  route (steering, not a bias held on a capacitor while idle) was chosen
  because a held bias drifts with leakage over an idle time that the
  implant does not bound (a few pA on a picofarad move it by millivolts in
  a millisecond).

## How the design was reached (three recorded attempts)

The block has no resistor and no clock: VREF over the charge current is an
effective resistance made of MOS properties, and its temperature,
process and supply terms must cancel. Three topologies were sized by
parameter searches over the nine corners (scripts and tables kept outside
the repository, in the session's scratch folders):

1. A long nfet biased near its zero-temperature-coefficient gate voltage
   (about 0.9 V) with VREF = a diode's Vgs plus a PTAT voltage (an ideal
   source in that search): T0 within ±1.3 % over temperature at each
   process corner, but ±13 % over process. Not taken.
2. The loop above (the Oguey / beta-multiplier kind, triode nfet with its
   gate at VREF): T0 within -3.6 % / +1.0 % over the 27 points at first
   sizes, but its loop gain is near 0.9, which amplifies device offsets
   about ten times (sigma of T0 14 % over 40 mismatch samples) and slows
   its settling (a time constant near 1.2 µs). Taken, with every device's
   area raised four times (W and L doubled; the two longest in series),
   which brought the sigma of T0 to about 2 % and kept the corners within
   ±5 %; the settling stayed slow.
3. A zero-temperature-coefficient nfet with VREF from a diode plus a
   weak-inversion ΔVgs, sized for a loop gain under 0.5: at this current
   budget the ΔVgs devices cannot be held in weak inversion at VREF near
   0.9 V; the search reached T0 -10 % / +24 %, sigma 11.5 %, loop gain
   0.6 to 0.7. Not taken.

Settling within 0.078 % of T0 in the 250 ns enable set-up time is not met
(the limit `settle_error` is listed): at about 2.4 µA in all, with the
device areas that mismatch needs, the core's slowest time constant is near
a microsecond; a reference fast enough would need several times the
current or a bias kept alive through the idle time, both against the
energy and idle rows. It stays on the unmet list with its figure.

## Limits and benches

The limits are in `spec/cells/reference.tcl`, each with the row it serves,
why, and the budget key it is derived from.

- `dc`: EN rises at 10 ns; 20 µs later (transient, so that no state the
  cell cannot start into is read) at 1.62, 1.8 and 1.98 V: VREF, the
  stand-in's current with its output at half the threshold, the two leg
  currents into the comparator's bias diode (nfet W/L 1/1), T0 = VREF x Cu /
  the charge current (Cu = 8.68 fF, the budget's unit capacitor), its
  excess and shortfall against 1 µs / 256, the leg-to-charge ratio, the
  supply current (legs included); the idle current with EN low.
  Judged: `t0_high_S` <= 8 % and `t0_low_S` <= 10 % at every corner and
  supply (the budget's 10.43 % for the done edge: 8 % to corners and
  supply, 2.4 % to mismatch at one sigma), `ratio_spread` <= 1 % (the
  comparators' delays in T0 of their corner), `active_current` <= 2.5 µA at
  tt, `idle_current` <= 150 nA.
- `enable`: EN rises; the reference, both comparators (schematic netlist)
  and both stand-ins switch on together; from the enable set-up time on,
  bus S (16 Cu) and bus R (8 Cu) charge to VREF and reset, again and again,
  with the comparators answering; each interval's T0 read on the bus against
  the bus's last interval 15 µs later. Gear integration (the trapezoidal
  rule rings after an enable edge). `settle_error` (listed), `t0_first_s`,
  `t0_final`.
- `mc`: 40 copies of the cell in one run, the kit's mismatch section,
  `.option seed=1`, at tt 27 °C (bench_corners): `t0_sigma` <= 2.4 %,
  `leg_sigma` <= 2 %, the sigmas of VREF and of the charge current printed.
  The stand-in there is 64 in parallel, so its own mismatch is small beside
  the reference's (and included).

The judged figures are those of the extracted layout; the schematic's are
printed beside them. Every figure is compared with an independent
simulation (`tests/cases/independent/reference`, `tests/test_design.tcl`).

The bus-read T0 (`t0_final`) is about 10 % longer than VREF x Cu / I: the
bus carries the comparator's input, the reset switch and the source's
output besides its capacitors, and the source's current falls as the bus
rises. That is for the capacitor bank and the source cells to take into
the weights; it does not move the limits here, which are read on the
formula the budget uses.

Not run: the kit's skewed corners (sf, fs), the MIM capacitor corners (the
cell has no capacitor; T0's dependence on them is the capacitor bank's),
noise, a slow VDD ramp, EN toggled during a conversion.

## Layout

`layout.tcl` holds the device table, the rows (pfets left to right: the
enable devices, the start-up pull-up, the cascode bias, the mirror units and
the legs; nfets: the enable devices, the start-up, XM1, XNB, XM2, XM2C, the
triode pair and the diode stack), the channel tracks and the pins: EN on
met2 at the left edge, VREF, PB, PBC, IBK1 and IBK2 on met2 at the right
edge, VDD and VSS on the met1 rails; `row_cell` of `flow/magic/rows.tcl`
draws it inside a p+ guard ring with the pfets in an n-well inside an n+
ring. 164.9 x 23.2 µm.

Faults from the fixed list (`tests/faults/list.tcl`): the EN gate held on
(the idle gate must fail); the device that sets VREF, the long diode, at
twice its width in the schematic and the drawing script (the T0 limits
must fail).

## Figures

<!-- figures: generated by make readme from the run named below; do not edit -->
<!-- end of the generated figures -->
