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
parameter searches over the nine corners (their scripts and tables are not
kept in the repository; the figures below are the ones they printed):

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
   which kept the corners within about ±6 % and brought the sigma of T0 down
   to 8 to 10 % (the operating points of 40 copies), still far past its
   2.4 % share (listed); the settling stayed slow.
3. A zero-temperature-coefficient nfet with VREF from a diode plus a
   weak-inversion ΔVgs, sized for a loop gain under 0.5: at this current
   budget the ΔVgs devices cannot be held in weak inversion at VREF near
   0.9 V; the search reached T0 -10 % / +24 %, sigma 11.5 %, loop gain
   0.6 to 0.7. Not taken.

Two limits are not met and stand on the unmet list with their figures:
the sigma of T0 over mismatch (`t0_sigma`, above) and the settling.
Settling within 0.078 % of T0 in the 250 ns enable set-up time is not met
(`settle_error`): at about 2.4 µA in all, with the
device areas that mismatch needs, the core's slowest time constant is near
a microsecond; a reference fast enough would need several times the
current or a bias kept alive through the idle time, both against the
energy and idle rows. Even settled, the intervals read on the buses scatter
by about 1.3 % between the buses: the comparators' kickback on the
high-impedance VREF node (the independent deck sees the same); a decoupling
capacitor on VREF would cut that and slow the start-up further.

## Limits and benches

The limits are in `spec/cells/reference.tcl`, each with the row it serves,
why, and the budget key it is derived from.

- `dc`: at the operating point (`.op`) with EN held high, one for each
  supply in one run, at 1.62, 1.8 and 1.98 V: VREF, the stand-in's current
  with its output at half the threshold, the two leg currents into the
  comparator's bias diode (nfet W/L 1/1), T0 = VREF x Cu / the charge
  current (Cu = 8.68 fF, the budget's unit capacitor), its excess and
  shortfall against 1 µs / 256, the leg-to-charge ratio, the supply current
  (legs included); the idle current at the operating point with EN low,
  with `.option gmin=1e-15` (the default 1e-12 S adds about 1.8 pA for
  each reverse-biased junction, more than the cell's own leakage at 27 °C);
  `t0_mim_1v80` with the real MIM unit's capacitance from a 30 ns
  transient of its own. The loop has a second solution, the zero-current
  state, which an operating point can land on (it did, once the start-up
  devices were disconnected in a one-off run): after each operating point
  the bench requires VREF above half the design threshold and the charge
  current above 0.5 µA, or it prints an ERROR line and no figures for that
  supply, which fails the check. The operating points agree with a
  transient read 60 µs and 80 µs after EN within 0.002 % (T0, VREF and the
  currents, at the CI corners and the three supplies, in both views; a
  one-off run, not kept).
  Until issue 17 this bench read every figure 20 µs after an EN edge in a
  transient; the core had not settled by then, and its T0 read 0.4 to
  1.8 % short of the operating point's over the CI corners and supplies
  (tt 27 °C 1.8 V extracted: 3.900 ns then, 3.949 ns now; ff 85 °C: 3.794
  and 3.858 ns). The T0 figures moved by that settling error, and so did
  `t0_high_S`, `t0_low_S` and `t0_mim_1v80`; the supply currents fell by
  0.6 to 1.7 %; the idle current fell to the cell's own leakage (ff 85 °C
  extracted: 69 pA at the default gmin, 43 pA now). The extraction adds
  only capacitance, which an operating point does not see: the extracted
  and schematic dc figures now differ only where the devices are written
  differently (the extraction gives each finger as a device of its own):
  the same at tt 27 °C, up to 1.1 % in T0 at the other CI corners.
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
  `.option seed=1`, at tt 27 °C (bench_corners), read at the operating
  point with EN high: `t0_sigma` <= 2.4 % (listed), `leg_sigma` <= 2 %,
  the sigmas of VREF and of the charge current printed. The stand-in there
  is 64 in parallel, so its own mismatch is small beside the reference's
  (and included); a transient read would have to wait out its 64-fold gate
  capacitance on PB and PBC. Each copy is held to the same guard against
  the zero-current state as in `dc` (an ERROR line and no figures for that
  sample).

The judged figures are those of the extracted layout; the schematic's are
printed beside them. Every figure is compared with an independent
simulation (`tests/cases/independent/reference`, `tests/test_design.tcl`):
`indep_dc` reaches the operating points by another route, one DC sweep of
the supply from 0 V up (EN tied to it), reads the currents at other pins
and the MIM unit by an AC analysis, and must agree with `dc` within 0.1 %
(5 % for the idle current, read at gmin 1e-16); `indep_mc` draws 40 other
samples (seed 2), one stand-in a copy, and times T0 on a ramp of 8 Cu
from the operating point; its sigmas must lie within a factor 1.5 of the
bench's.

The bus-read T0 (`t0_final`) is about 10 % longer than VREF x Cu / I: the
bus carries the comparator's input, the reset switch and the source's
output besides its capacitors, and the source's current falls as the bus
rises. That is for the capacitor bank and the source cells to take into
the weights; it does not move the limits here, which are read on the
formula the budget uses.

The kit's own MIM capacitor corners lie outside the specification's corner
set and are not judged: `make capcorners` prints T0 at 1.8 V with a real
cap_mim_m3_1 unit (W = L = 1.935 µm) in place of the budget's 8.68 fF, at tt
and at the capacitor sections hh and ll (FETs at tt). The capacitor alone
moves T0 by about +22 % (hh) and -19 % (ll): more than the whole budget for
the done edge, for the capacitor bank's issue to weigh.

Not run: the kit's skewed corners (sf, fs), noise, a slow VDD ramp, EN
toggled during a conversion.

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

Made by `tclsh flow/check.tcl reference all` (`make check CELL=reference`) at commit 04567b1, 1.8 V, corners tt_-40, tt_27, tt_85, ss_-40, ss_27, ss_85, ff_-40, ff_27, ff_85; extracted layout / schematic. The limits are those of spec/cells/reference.tcl (the budget, doc/budget.md); "listed" marks a limit the cell is known not to meet yet, printed on the unmet list.

| figure | limit | status | tt_-40 | tt_27 | tt_85 | ss_-40 | ss_27 | ss_85 | ff_-40 | ff_27 | ff_85 | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `t0_high_1v62` | <= 80.000 m1 | gate | -33.208 m1 / -30.948 m1 | 838.281 µ1 / 3.881 m1 | -11.196 m1 / -7.017 m1 | -4.415 m1 / -12.226 m1 | 35.268 m1 / 30.563 m1 | 22.434 m1 / 20.648 m1 | -59.985 m1 / -47.579 m1 | -30.349 m1 / -19.589 m1 | -25.893 m1 / -14.937 m1 | PASS |
| `t0_low_1v62` | <= 100.000 m1 | gate | 33.208 m1 / 30.948 m1 | -838.281 µ1 / -3.881 m1 | 11.196 m1 / 7.017 m1 | 4.415 m1 / 12.226 m1 | -35.268 m1 / -30.563 m1 | -22.434 m1 / -20.648 m1 | 59.985 m1 / 47.579 m1 | 30.349 m1 / 19.589 m1 | 25.893 m1 / 14.937 m1 | PASS |
| `t0_1v62` | reported | - | 3.777 ns / 3.785 ns | 3.910 ns / 3.921 ns | 3.863 ns / 3.879 ns | 3.889 ns / 3.858 ns | 4.044 ns / 4.026 ns | 3.994 ns / 3.987 ns | 3.672 ns / 3.720 ns | 3.788 ns / 3.830 ns | 3.805 ns / 3.848 ns | reported |
| `vref_1v62` | reported | - | 826.504 mV / 826.144 mV | 811.901 mV / 811.332 mV | 808.215 mV / 807.296 mV | 849.738 mV / 850.797 mV | 835.497 mV / 836.182 mV | 832.867 mV / 833.084 mV | 803.424 mV / 801.634 mV | 788.311 mV / 786.472 mV | 780.538 mV / 778.356 mV | reported |
| `ichg_1v62` | reported | - | 1.900 µA / 1.894 µA | 1.803 µA / 1.796 µA | 1.816 µA / 1.807 µA | 1.897 µA / 1.914 µA | 1.793 µA / 1.803 µA | 1.810 µA / 1.814 µA | 1.899 µA / 1.870 µA | 1.807 µA / 1.783 µA | 1.781 µA / 1.756 µA | reported |
| `icmp1_1v62` | reported | - | 633.479 nA / 631.714 nA | 601.013 nA / 598.754 nA | 605.536 nA / 602.277 nA | 632.460 nA / 643.684 nA | 597.901 nA / 605.577 nA | 603.470 nA / 608.679 nA | 633.314 nA / 618.237 nA | 602.325 nA / 589.821 nA | 593.643 nA / 581.391 nA | reported |
| `icmp2_1v62` | reported | - | 633.477 nA / 631.714 nA | 601.009 nA / 598.754 nA | 605.532 nA / 602.277 nA | 632.457 nA / 643.684 nA | 597.897 nA / 605.577 nA | 603.467 nA / 608.679 nA | 633.311 nA / 618.237 nA | 602.322 nA / 589.821 nA | 593.638 nA / 581.391 nA | reported |
| `supply_1v62` | reported | - | 2.331 µA / 2.325 µA | 2.231 µA / 2.224 µA | 2.256 µA / 2.246 µA | 2.305 µA / 2.335 µA | 2.192 µA / 2.212 µA | 2.217 µA / 2.229 µA | 2.356 µA / 2.313 µA | 2.265 µA / 2.230 µA | 2.253 µA / 2.218 µA | reported |
| `t0_high_1v80` | <= 80.000 m1 | gate | -34.784 m1 / -32.890 m1 | -1.525 m1 / 1.232 m1 | -14.073 m1 / -10.317 m1 | -6.249 m1 / -14.517 m1 | 32.455 m1 / 27.389 m1 | 19.081 m1 / 16.681 m1 | -61.394 m1 / -49.313 m1 | -32.430 m1 / -21.919 m1 | -28.703 m1 / -18.147 m1 | PASS |
| `t0_low_1v80` | <= 100.000 m1 | gate | 34.784 m1 / 32.890 m1 | 1.525 m1 / -1.232 m1 | 14.073 m1 / 10.317 m1 | 6.249 m1 / 14.517 m1 | -32.455 m1 / -27.389 m1 | -19.081 m1 / -16.681 m1 | 61.394 m1 / 49.313 m1 | 32.430 m1 / 21.919 m1 | 28.703 m1 / 18.147 m1 | PASS |
| `t0_1v80` | reported | - | 3.770 ns / 3.778 ns | 3.900 ns / 3.911 ns | 3.851 ns / 3.866 ns | 3.882 ns / 3.850 ns | 4.033 ns / 4.013 ns | 3.981 ns / 3.971 ns | 3.666 ns / 3.714 ns | 3.780 ns / 3.821 ns | 3.794 ns / 3.835 ns | reported |
| `vref_1v80` | reported | - | 826.730 mV / 826.425 mV | 812.326 mV / 811.802 mV | 808.839 mV / 808.001 mV | 849.999 mV / 851.132 mV | 835.997 mV / 836.747 mV | 833.588 mV / 833.933 mV | 803.628 mV / 801.882 mV | 788.687 mV / 786.884 mV | 781.134 mV / 779.019 mV | reported |
| `ichg_1v80` | reported | - | 1.903 µA / 1.899 µA | 1.808 µA / 1.802 µA | 1.823 µA / 1.814 µA | 1.901 µA / 1.919 µA | 1.799 µA / 1.810 µA | 1.818 µA / 1.823 µA | 1.903 µA / 1.874 µA | 1.811 µA / 1.788 µA | 1.787 µA / 1.763 µA | reported |
| `icmp1_1v80` | reported | - | 634.622 nA / 633.134 nA | 602.735 nA / 600.672 nA | 607.773 nA / 604.816 nA | 633.746 nA / 645.356 nA | 599.875 nA / 607.841 nA | 605.983 nA / 611.675 nA | 634.372 nA / 619.507 nA | 603.895 nA / 591.525 nA | 595.814 nA / 583.796 nA | reported |
| `icmp2_1v80` | reported | - | 634.619 nA / 633.134 nA | 602.731 nA / 600.672 nA | 607.768 nA / 604.816 nA | 633.743 nA / 645.356 nA | 599.871 nA / 607.841 nA | 605.978 nA / 611.675 nA | 634.369 nA / 619.507 nA | 603.891 nA / 591.525 nA | 595.809 nA / 583.796 nA | reported |
| `supply_1v80` | reported | - | 2.490 µA / 2.485 µA | 2.372 µA / 2.365 µA | 2.387 µA / 2.377 µA | 2.451 µA / 2.482 µA | 2.320 µA / 2.340 µA | 2.336 µA / 2.349 µA | 2.530 µA / 2.488 µA | 2.419 µA / 2.384 µA | 2.396 µA / 2.362 µA | reported |
| `t0_high_1v98` | <= 80.000 m1 | gate | -35.818 m1 / -33.969 m1 | -2.881 m1 / -232.236 µ1 | -15.724 m1 / -12.228 m1 | -7.378 m1 / -15.705 m1 | 30.917 m1 / 25.728 m1 | 17.198 m1 / 14.512 m1 | -62.358 m1 / -50.327 m1 | -33.631 m1 / -23.230 m1 | -30.343 m1 / -20.055 m1 | PASS |
| `t0_low_1v98` | <= 100.000 m1 | gate | 35.818 m1 / 33.969 m1 | 2.881 m1 / 232.236 µ1 | 15.724 m1 / 12.228 m1 | 7.378 m1 / 15.705 m1 | -30.917 m1 / -25.728 m1 | -17.198 m1 / -14.512 m1 | 62.358 m1 / 50.327 m1 | 33.631 m1 / 23.230 m1 | 30.343 m1 / 20.055 m1 | PASS |
| `t0_1v98` | reported | - | 3.766 ns / 3.774 ns | 3.895 ns / 3.905 ns | 3.845 ns / 3.858 ns | 3.877 ns / 3.845 ns | 4.027 ns / 4.007 ns | 3.973 ns / 3.963 ns | 3.663 ns / 3.710 ns | 3.775 ns / 3.816 ns | 3.788 ns / 3.828 ns | reported |
| `vref_1v98` | reported | - | 826.881 mV / 826.581 mV | 812.569 mV / 812.063 mV | 809.198 mV / 808.410 mV | 850.163 mV / 851.307 mV | 836.271 mV / 837.043 mV | 833.994 mV / 834.398 mV | 803.769 mV / 802.028 mV | 788.904 mV / 787.115 mV | 781.483 mV / 779.415 mV | reported |
| `ichg_1v98` | reported | - | 1.906 µA / 1.901 µA | 1.811 µA / 1.805 µA | 1.827 µA / 1.819 µA | 1.903 µA / 1.922 µA | 1.803 µA / 1.813 µA | 1.822 µA / 1.828 µA | 1.905 µA / 1.877 µA | 1.814 µA / 1.791 µA | 1.791 µA / 1.767 µA | reported |
| `icmp1_1v98` | reported | - | 635.388 nA / 633.931 nA | 603.728 nA / 601.738 nA | 609.063 nA / 606.295 nA | 634.556 nA / 646.232 nA | 600.961 nA / 609.032 nA | 607.402 nA / 613.325 nA | 635.111 nA / 620.257 nA | 604.804 nA / 592.488 nA | 597.088 nA / 585.233 nA | reported |
| `icmp2_1v98` | reported | - | 635.385 nA / 633.931 nA | 603.723 nA / 601.738 nA | 609.058 nA / 606.295 nA | 634.553 nA / 646.232 nA | 600.956 nA / 609.032 nA | 607.396 nA / 613.325 nA | 635.107 nA / 620.257 nA | 604.800 nA / 592.488 nA | 597.082 nA / 585.233 nA | reported |
| `supply_1v98` | reported | - | 2.688 µA / 2.683 µA | 2.540 µA / 2.533 µA | 2.538 µA / 2.529 µA | 2.637 µA / 2.668 µA | 2.473 µA / 2.494 µA | 2.474 µA / 2.488 µA | 2.747 µA / 2.704 µA | 2.602 µA / 2.567 µA | 2.562 µA / 2.527 µA | reported |
| `t0_mim_1v80` | reported | - | 3.777 ns / 3.784 ns | 3.907 ns / 3.918 ns | 3.858 ns / 3.872 ns | 3.888 ns / 3.856 ns | 4.040 ns / 4.020 ns | 3.987 ns / 3.978 ns | 3.673 ns / 3.720 ns | 3.786 ns / 3.827 ns | 3.800 ns / 3.842 ns | reported |
| `ratio_spread` | <= 10.000 m1 | gate | 200.956 µ1 / 206.960 µ1 | 26.994 µ1 / 20.996 µ1 | 20.995 µ1 / 38.992 µ1 | 215.953 µ1 / 8.746 m1 | 23.995 µ1 / 7.445 m1 | 38.991 µ1 / 6.590 m1 | 173.962 µ1 / 8.635 m1 | 35.992 µ1 / 7.547 m1 | 8.998 µ1 / 6.812 m1 | PASS |
| `active_current` | <= 2.500 µA at tt_-40, tt_27, tt_85 | gate | 2.490 µA / 2.485 µA | 2.372 µA / 2.365 µA | 2.387 µA / 2.377 µA | 2.451 µA / 2.482 µA | 2.320 µA / 2.340 µA | 2.336 µA / 2.349 µA | 2.530 µA / 2.488 µA | 2.419 µA / 2.384 µA | 2.396 µA / 2.362 µA | PASS |
| `idle_current` | <= 150.000 nA | gate | 27.024 pA / 19.476 pA | 28.867 pA / 20.815 pA | 55.216 pA / 28.115 pA | 26.717 pA / 19.242 pA | 28.319 pA / 20.367 pA | 50.316 pA / 24.884 pA | 27.316 pA / 19.695 pA | 29.787 pA / 21.633 pA | 69.356 pA / 40.606 pA | PASS |
| `settle_error` | <= 780.000 µ1 | unmet | 6.406 1 / 1.507 1 | 7.541 1 / 2.577 1 | 9.017 1 / 3.007 1 | 9.137 1 / 3.000 1 | 10.104 1 / 2.766 1 | 11.534 1 / 2.916 1 | 5.083 1 / 1.713 1 | 6.327 1 / 1.286 1 | 5.180 1 / 1.536 1 | FAIL |
| `t0_first_s` | reported | - | 3.564 1 / -434.913 m1 | 4.883 1 / 97.350 m1 | 4.911 1 / 329.200 m1 | 4.925 1 / 347.857 m1 | 6.126 1 / 293.131 m1 | 6.160 1 / 298.380 m1 | 3.712 1 / 656.681 m1 | 3.544 1 / 1.131 1 | 5.039 1 / 1.536 1 | reported |
| `t0_final` | reported | - | 4.149 ns / 4.188 ns | 4.297 ns / 4.344 ns | 4.269 ns / 4.321 ns | 4.258 ns / 4.263 ns | 4.429 ns / 4.449 ns | 4.401 ns / 4.433 ns | 4.042 ns / 4.118 ns | 4.177 ns / 4.249 ns | 4.197 ns / 4.271 ns | reported |
| `t0_sigma` | <= 24.000 m1 at tt_27 | unmet | - / - | 100.445 m1 / 75.643 m1 | - / - | - / - | - / - | - / - | - / - | - / - | - / - | FAIL |
| `vref_sigma` | reported at tt_27 | - | - / - | 20.652 m1 / 17.048 m1 | - / - | - / - | - / - | - / - | - / - | - / - | - / - | reported |
| `ichg_sigma` | reported at tt_27 | - | - / - | 107.589 m1 / 90.735 m1 | - / - | - / - | - / - | - / - | - / - | - / - | - / - | reported |
| `leg_sigma` | <= 20.000 m1 at tt_27 | gate | - / - | 14.113 m1 / 12.563 m1 | - / - | - / - | - / - | - / - | - / - | - / - | - / - | PASS |

Verdict: `CHECK reference NOT SIGNED OFF: 2 listed limit(s) not met: settle_error, t0_sigma`

<!-- end of the generated figures -->
