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
  and IBK2 are three units each, the bus source stand-in nine (the figure
  table below gives their currents as `icmp1_*`, `icmp2_*` and `ichg_*`),
  and the interface the source cells must keep is that unit.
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

## How the design was reached (four recorded attempts)

The block has no resistor and no clock: VREF over the charge current is an
effective resistance made of MOS properties, and its temperature,
process and supply terms must cancel. Three topologies were sized by
parameter searches over the nine corners (their scripts and tables are not
kept in the repository, so no figure of theirs is given here):

1. A long nfet biased near its zero-temperature-coefficient gate voltage
   with VREF = a diode's Vgs plus a PTAT voltage (an ideal source in that
   search): T0 held over temperature at each process corner, but not over
   process. Not taken.
2. The loop above (the Oguey / beta-multiplier kind, triode nfet with its
   gate at VREF): its loop gain is close to one, which amplifies device
   offsets and slows its settling. Taken, with every device's area raised
   four times (W and L doubled; the two longest in series) against
   mismatch; the sigma of T0 and the settling still miss their limits
   (listed: the figure table below gives both).
3. A zero-temperature-coefficient nfet with VREF from a diode plus a
   weak-inversion ΔVgs, sized for a loop gain under 0.5: at this current
   budget the ΔVgs devices cannot be held in weak inversion at VREF near
   0.9 V; the search reached neither the T0 limits nor that loop gain. Not
   taken.

4. Track while idle, hold while converting (`attempts/`: the schematic,
   its layout and its benches, with what was measured and why it is not the
   cell yet, in `attempts/README.md`): the loop of attempt 2 kept on while
   EN is low at a 24th of its current (every length of the loop 24 times,
   in series pieces of at most 20 µm), the output units' gate lines PB and
   PBC following the core's through transmission gates while EN is low and
   held on 10 pF of MIM each while EN is high, the units' drains pulled to
   VDD while EN is low, a replica for the switch-on kick, 1.8 pF of MIM on
   VREF. Drawn (DRC and LVS clean) and simulated in one-off runs at commit
   510e102 and after. The fourth attempt's README, sections "What was
   measured" and "Why it is not the cell yet", gives the figures of those
   runs, each with the commit of its run (none is a figure of the present
   cell), and why the attempt is not the cell yet: its settling, the sigma
   of T0 with no margin, the time of the comparator's benches (which give
   each comparator a reference of its own) with it, and the comparators'
   bias with the legs alone on it.

Two limits are not met and stand on the unmet list with their figures:
the sigma of T0 over mismatch (`t0_sigma`, above) and the settling
(`settle_worst`): at the cell's supply current (`active_current`), with
the device areas that mismatch needs, the core settles slowly: T0 comes
within 0.078 % of its operating point only after the time the figure table
gives as `settle_tshare` (the enable bench), against the 250 ns enable
set-up time. A reference fast enough would need several times the current
or a bias kept alive through the idle time (attempt 4), both against the
energy and idle rows at this stage.

## The interface the next cells must keep

- The comparators on VREF. VREF is the gate of the long diode, held by its
  own capacitance against charge the comparators put on it (at commit
  db4a81b, in a one-off run not remade since and not the present figure:
  0.34 pF in the schematic, 0.42 pF extracted, tt 27 °C, the cell alone at
  its operating point, read by an AC current into VREF at 10 to 100 MHz,
  where the admittance is the capacitance's). T0 moves with VREF, and the
  reference's settling share is 0.078 % of T0: the net charge the two
  comparators leave on VREF over one conversion must stay under 0.078 % of
  VREF times that capacitance. The comparator's limit `vref_charge`
  (spec/cells/comparator.tcl, not yet measured: its kickback bench is the
  comparator's redesign issue's, "The comparator brought to the budget")
  holds each comparator to half of 0.27 fC, which that file derives from
  VREF (0.81 V) and the 0.42 pF of db4a81b. A charge that flows in at a
  crossing and out at the reset within an interval moves T0 only for that
  time; the loop restores the rest within microseconds, longer than a
  conversion. In the fourth attempt VREF carries its diode's gates and
  1.8 pF of MIM, and its core restores it only over milliseconds: the
  allowance there is larger in proportion to that capacitance (the fourth
  attempt's README gives it as extracted at commit 510e102).
- The bus sources on PB and PBC. While EN is low the reference pulls PB
  and PBC to VDD, which turns every unit off: a source needs no switch of
  its own for the idle time. While EN is high a source keeps the
  reference's unit (pfet W=2 L=8 on PB, its cascode W=2 L=2 on PBC, units
  alone mirror to ratio: the pfet threshold depends on width) and steers
  its current between the bus and a dummy, never switching its units off
  during a conversion, as the stand-in (bench/standin.inc) does: each
  switch of a unit's current moves PB, which the whole loop has to settle.
  In the fourth attempt the sources would also pull their units' drains to
  VDD and turn both steering switches off while EN is low (its
  `bench/standin.inc` has the pin EN for it), keep their bus branch's inner
  node up while steering to the dummy, and switch with as little charge as
  they can: there a source's steering edge moved the held PB (at commit
  510e102, in one-off runs not remade since: by 0.1 to 0.2 mV for about
  10 ns with 10 pF on it, by 1 to 2 mV with none), and the reference's
  replica is sized for two sources of nine units and the two legs
  switching on at EN.

## Limits and benches

The limits are in `spec/cells/reference.tcl`, each with the row it serves,
why, and the budget key it is derived from.

- `dc`: at the operating point (`.op`) with EN held high, one for each
  supply, at 1.62, 1.8 and 1.98 V, and at every temperature of the grid
  (-40 to 85 °C in 5 °C steps and 27 °C) at each process, in one run a
  process (`spec/spec.tcl`, `bench_sweep`: T0 is curvature compensated,
  and its extremes lie inside the range, not at its ends): VREF, the stand-in's current
  with its output at half the threshold, the two leg currents into the
  comparator's bias diode (nfet W/L 1/1), T0 = VREF x Cu / the charge
  current (Cu = 8.68 fF, the budget's unit capacitor), its excess and
  shortfall against 1 µs / 256, the leg-to-charge ratio, the supply current
  (legs included); the idle current at the operating point with EN low,
  read as leakage (`*@leakage`, spec/spec.tcl `LEAKAGE`: at gmin 2e-15 S,
  with a second operating point at 2e-14 S from which the checker takes
  gmin's share of the reading and fails it past 5 %; the default 1e-12 S
  adds about 1.8 pA for each reverse-biased junction, more than the cell's
  own leakage);
  `t0_mim_1v80` with the real MIM unit's capacitance from a 30 ns
  transient of its own. The loop has a second solution, the zero-current
  state, which an operating point can land on (it did, once the start-up
  devices were disconnected in a one-off run): after each operating point
  the bench requires the charge current above 20 nA (1 % of the budget's
  2 µA; a reference that runs, however low, is for the T0 limits to judge),
  or it prints an ERROR line and no figures for that supply, which fails
  the check. In a one-off run recorded at commit dd7dfe6 (not kept, not
  remade since, not the present figure) the operating points agreed with a
  transient read 60 µs and 80 µs after EN within 0.002 % (T0, VREF and the
  currents, at the CI corners and the three supplies, in both views).
  Before commit eba612a this bench read every figure 20 µs after an EN edge
  in a transient, before the core had settled. The extraction adds only
  capacitance, which an operating point does not see: the extracted and
  schematic dc figures differ only where the devices are written
  differently (the extraction gives each finger as a device of its own);
  the figure table gives both.
  Judged: `t0_high_S` <= 8 % and `t0_low_S` <= 10 % at every corner and
  supply (the budget's 10.43 % for the done edge: 8 % to corners and
  supply, 2.4 % to mismatch at one sigma), `ratio_spread` <= 1 % (the
  comparators' delays in T0 of their corner), `active_current` <= 2.5 µA at
  tt, `idle_current` <= 150 nA.
- `enable`: first the operating point with EN held high (`.op`), then a
  transient from the operating point with EN low: EN rises at 10 ns; the
  reference, both comparators (schematic netlist) and both stand-ins switch
  on together; from the leading edge of TIn (250 ns after EN) to the end of
  a full-scale conversion (1.1 µs later) bus S (16 Cu) and bus R (8 Cu)
  charge to VREF and reset, again and again, with the comparators
  answering; then both stay reset until a second pass of the same pattern
  88 µs after EN. T0(t) = VREF x Cu over the charge current, read on a copy
  of the stand-in whose gates follow PB and PBC through ideal
  voltage-controlled sources (it loads neither node), against T0 at the
  operating point: `settle_worst` (listed), the greatest error from the
  leading edge to the end of the conversion at every time step more than
  3 ns from a bus edge (within 3 ns the copy's reading holds its own
  gate-capacitance current and the sources' switching glitch on PB, which
  the bus readings take in); `settle_t1pc`, `settle_t01pc`, `settle_tshare`,
  the time from EN after which T0 stays within 1 %, 0.1 % and 0.078 % (an
  ERROR line if it is still outside 88 µs after EN); the intervals' T0 read
  on the buses against each bus's reading long after (`bus_error_s`,
  `bus_error_r`, `t0_first_s`, `t0_final`). Gear integration (the
  trapezoidal rule rings after an enable edge), maximum step 2 ns (at
  commit db4a81b, in one-off runs not remade since, the settling times
  agreed within 0.01 % between 0.5, 1, 2 and 5 ns and the bus readings
  moved by up to 0.13 %). At commit db4a81b this bench replaced one that
  read `settle_error`, whichever bus crossing fell in its window against a
  T0 "final" 15 µs after EN that had not settled itself, and that swung
  under changes that left the circuit alone.
- `mc`: 40 copies of the cell in one run, the kit's mismatch section,
  `.option seed=1`, at tt 27 °C (bench_corners), read at the operating
  point with EN high: `t0_sigma` <= 2.4 % (listed), `leg_sigma` <= 2 %,
  the sigmas of VREF and of the charge current printed. Each copy's
  stand-in draws each of its nine units as an instance of its own, so T0
  holds the units' mismatch beside the reference's, as a bus source of
  those units would see it. (Until the issue on the reference that is
  awake when the conversion starts, the stand-in was one instance of 64 in
  parallel with `m=`, which the kit gives one draw of one unit's size: the
  units' own mismatch was then not a small part, as that bench said, but
  one unit's draw on all 576.) Each copy is held to the same guard against
  the zero-current state as in `dc` (an ERROR line and no figures for that
  sample).

The judged figures are those of the extracted layout; the schematic's are
printed beside them. Every figure is compared with an independent
simulation (`tests/cases/independent/reference`, `tests/test_design.tcl`):
`indep_dc` reaches the operating points by another route, one DC sweep of
the supply from 0 V up (EN tied to it), reads the currents at other pins
and the MIM unit by an AC analysis, and must agree with `dc` within 0.1 %
(the idle current within 8 %, at least 10 fA: two sweeps, at gmin 1e-14
and 2e-15 S, extrapolated to gmin = 0); it runs over the same temperature
grid as `dc`, each supply sweep (1.62 to 1.98 V) solved from the point
before, and every figure is compared at every point of the grid;
`indep_mc` draws 40 other
samples (seed 2), one stand-in a copy, and times T0 on a ramp of 8 Cu
from the operating point; its sigmas must lie within a factor 1.5 of the
bench's.

The bus-read T0 (`t0_final`) is longer than VREF x Cu / I (`t0_1v80`; the
figure table gives both): the bus carries the comparator's input, the reset
switch and the source's output besides its capacitors, and the source's
current falls as the bus rises. That is for the capacitor bank and the source cells to take into
the weights; it does not move the limits here, which are read on the
formula the budget uses.

The kit's own MIM capacitor corners lie outside the specification's corner
set and are not judged: `make capcorners` prints T0 at 1.8 V with a real
cap_mim_m3_1 unit (W = L = 1.935 µm) in place of the budget's 8.68 fF, at tt
and at the capacitor sections hh and ll (FETs at tt); it writes them into
no document. As recorded at commit f725203 it printed the capacitor alone
moving T0 by about +22 % (hh) and -19 % (ll), more than the whole budget
for the done edge (not remade since, not the present figure): for the
capacitor bank's issue to weigh.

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
ring.

`make readme` writes the layout figures (the DRC counts, the LVS result
and port order, the extracted ports, devices and capacitors, the verdict of
the capacitance held with each net's estimate from the layout (README.md,
Per-cell flow), each net's
total capacitance, the verdict of the extraction and its check
simulation) from the reports of `make drc`, `make lvs` and `make pex` into
the block below; the test run compares them with its own reports
(`flow/readme_check.tcl`).

<!-- layout: generated by make readme from the reports named below; do not edit -->

Written by `make readme` at commit ffeb8df from the reports of `make drc`, `make lvs` and `make pex CELL=reference` then in `build/reference/` (drc.rpt, lvs.rpt, pex.rpt):

| check | figure |
|---|---|
| DRC verdict | PASS |
| Magic drc(full) errors | 0 |
| KLayout sky130A_mr.drc errors | 0 |
| guard-ring check errors | 0 |
| LVS verdict | PASS |
| netgen result | match |
| port order | ok |
| PEX verdict (the extraction and its check simulation) | PASS |
| extracted ports, in order | EN VREF PB PBC IBK1 IBK2 VDD VSS |
| extracted devices | 46 |
| extracted capacitors | 152 |
| capacitance held (kept as found, and against the layout's estimate) | PASS |
| extracted over estimated, least (net, ratio) | x1 0.852 |
| extracted over estimated, greatest (net, ratio) | x2 1.180 |
| each net's total capacitance, fF | d2c 15.268, dd0 6.805, dd1 7.494, dd2 8.188, EN 7.137, enb 24.027, IBK1 8.774, IBK2 3.881, n1 35.318, PB 72.212, PBC 47.873, r01 7.098, s 16.771, st 14.084, su1 7.214, su2 7.144, VDD 134.752, VREF 64.974, VSS 190.127, x1 1.373, x2 3.448, x3 1.215, y1 4.900, y2 6.539 |
| each net's estimate from the layout, fF (extracted over estimated) | d2c 13.696 (1.115), dd0 6.407 (1.062), dd1 7.386 (1.015), dd2 7.766 (1.054), EN 6.929 (1.030), enb 25.431 (0.945), IBK1 7.963 (1.102), IBK2 3.398 (1.142), n1 30.010 (1.177), PB 66.150 (1.092), PBC 43.517 (1.100), r01 6.379 (1.113), s 15.873 (1.057), st 14.318 (0.984), su1 7.936 (0.909), su2 6.627 (1.078), VREF 62.175 (1.045), x1 1.610 (0.852), x2 2.921 (1.180), x3 1.418 (0.857), y1 4.269 (1.148), y2 5.652 (1.157) |

<!-- end of the generated layout figures -->

Faults from the fixed list (`tests/faults/list.tcl`): the EN gate held on
(the idle gate must fail); the device that sets VREF, the long diode, at
twice its width in the schematic and the drawing script (the T0 limits
must fail).

## Figures

<!-- figures: generated by make readme from the run named below; do not edit -->

Made by `tclsh flow/check.tcl reference ci` (`make check CELL=reference`) at commit ffeb8df, 1.8 V, corners tt_27, ss_-40, ss_85, ff_-40, ff_85; extracted layout / schematic. The limits are those of spec/cells/reference.tcl (the budget, doc/budget.md); "listed" marks a limit the cell is known not to meet yet, printed on the unmet list. Each test run holds this table's extracted figures, its verdict line and the extracted lines of the loop table to what it measured itself (flow/readme_check.tcl, tests/test_design.tcl); the schematic's figures are those of the run named here, which the test run does not simulate.

The operating-point bench (dc) ran over the temperature grid (-40 to 85 °C in 5 °C steps and 27 °C) at each process of those corners (spec/spec.tcl, bench_sweep): its figures are judged at every point of the grid, and the worst column names the point. The other benches ran at the corners alone.

| figure | limit | status | tt_27 | ss_-40 | ss_85 | ff_-40 | ff_85 | worst (pex) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| `t0_high_1v62` | <= 8 % | gate | 1.109 % / 1.109 % | 0.2409 % / -0.8147 % | 3.217 % / 2.581 % | -5.185 % / -4.122 % | -1.221 % / -0.4919 % | 4.488 % (ss_25) | PASS |
| `t0_low_1v62` | <= 10 % | gate | -1.109 % / -1.109 % | -0.2409 % / 0.8147 % | -3.217 % / -2.581 % | 5.185 % / 4.122 % | 1.221 % / 0.4919 % | 5.185 % (ff_-40) | PASS |
| `t0_1v62` | reported | - | 3.950 ns / 3.950 ns | 3.916 ns / 3.874 ns | 4.032 ns / 4.007 ns | 3.704 ns / 3.745 ns | 3.859 ns / 3.887 ns | 4.082 ns (ss_25) | reported |
| `vref_1v62` | reported | - | 810.034 mV / 810.034 mV | 848.662 mV / 850.144 mV | 830.770 mV / 831.974 mV | 802.171 mV / 800.686 mV | 777.648 mV / 776.294 mV | 848.662 mV (ss_-40) | reported |
| `ichg_1v62` | reported | - | 1.780 µA / 1.780 µA | 1.881 µA / 1.905 µA | 1.789 µA / 1.802 µA | 1.880 µA / 1.856 µA | 1.749 µA / 1.734 µA | 1.882 µA (tt_-40) | reported |
| `icmp1_1v62` | reported | - | 593.501 nA / 593.500 nA | 627.259 nA / 640.468 nA | 596.210 nA / 604.777 nA | 626.947 nA / 613.451 nA | 583.208 nA / 573.976 nA | 627.696 nA (tt_-40) | reported |
| `icmp2_1v62` | reported | - | 593.501 nA / 593.500 nA | 627.259 nA / 640.468 nA | 596.210 nA / 604.777 nA | 626.947 nA / 613.451 nA | 583.208 nA / 573.976 nA | 627.696 nA (tt_-40) | reported |
| `supply_1v62` | reported | - | 2.206 µA / 2.206 µA | 2.288 µA / 2.324 µA | 2.193 µA / 2.216 µA | 2.334 µA / 2.297 µA | 2.218 µA / 2.193 µA | 2.334 µA (ff_-40) | reported |
| `t0_high_1v80` | <= 8 % | gate | 1.082 % / 1.082 % | 0.1931 % / -0.8616 % | 3.199 % / 2.563 % | -5.23 % / -4.168 % | -1.241 % / -0.5121 % | 4.461 % (ss_25) | PASS |
| `t0_low_1v80` | <= 10 % | gate | -1.082 % / -1.082 % | -0.1931 % / 0.8616 % | -3.199 % / -2.563 % | 5.23 % / 4.168 % | 1.241 % / 0.5121 % | 5.23 % (ff_-40) | PASS |
| `t0_1v80` | reported | - | 3.949 ns / 3.949 ns | 3.914 ns / 3.873 ns | 4.031 ns / 4.006 ns | 3.702 ns / 3.743 ns | 3.858 ns / 3.886 ns | 4.081 ns (ss_25) | reported |
| `vref_1v80` | reported | - | 810.070 mV / 810.070 mV | 848.713 mV / 850.194 mV | 830.800 mV / 832.004 mV | 802.222 mV / 800.736 mV | 777.681 mV / 776.328 mV | 848.713 mV (ss_-40) | reported |
| `ichg_1v80` | reported | - | 1.781 µA / 1.781 µA | 1.882 µA / 1.906 µA | 1.789 µA / 1.803 µA | 1.881 µA / 1.857 µA | 1.750 µA / 1.734 µA | 1.883 µA (tt_-40) | reported |
| `icmp1_1v80` | reported | - | 593.656 nA / 593.656 nA | 627.519 nA / 640.732 nA | 596.321 nA / 604.890 nA | 627.219 nA / 613.720 nA | 583.336 nA / 574.103 nA | 627.961 nA (tt_-40) | reported |
| `icmp2_1v80` | reported | - | 593.656 nA / 593.656 nA | 627.519 nA / 640.732 nA | 596.321 nA / 604.890 nA | 627.219 nA / 613.720 nA | 583.336 nA / 574.103 nA | 627.961 nA (tt_-40) | reported |
| `supply_1v80` | reported | - | 2.341 µA / 2.341 µA | 2.430 µA / 2.466 µA | 2.304 µA / 2.327 µA | 2.507 µA / 2.469 µA | 2.355 µA / 2.329 µA | 2.507 µA (ff_-40) | reported |
| `t0_high_1v98` | <= 8 % | gate | 1.062 % / 1.062 % | 0.1612 % / -0.8929 % | 3.184 % / 2.549 % | -5.264 % / -4.202 % | -1.257 % / -0.5288 % | 4.441 % (ss_25) | PASS |
| `t0_low_1v98` | <= 10 % | gate | -1.062 % / -1.062 % | -0.1612 % / 0.8929 % | -3.184 % / -2.549 % | 5.264 % / 4.202 % | 1.257 % / 0.5288 % | 5.264 % (ff_-40) | PASS |
| `t0_1v98` | reported | - | 3.948 ns / 3.948 ns | 3.913 ns / 3.871 ns | 4.031 ns / 4.006 ns | 3.701 ns / 3.742 ns | 3.857 ns / 3.886 ns | 4.080 ns (ss_25) | reported |
| `vref_1v98` | reported | - | 810.099 mV / 810.099 mV | 848.750 mV / 850.231 mV | 830.825 mV / 832.028 mV | 802.262 mV / 800.777 mV | 777.709 mV / 776.356 mV | 848.750 mV (ss_-40) | reported |
| `ichg_1v98` | reported | - | 1.781 µA / 1.781 µA | 1.883 µA / 1.906 µA | 1.789 µA / 1.803 µA | 1.882 µA / 1.857 µA | 1.750 µA / 1.734 µA | 1.884 µA (tt_-40) | reported |
| `icmp1_1v98` | reported | - | 593.784 nA / 593.784 nA | 627.714 nA / 640.929 nA | 596.413 nA / 604.982 nA | 627.439 nA / 613.937 nA | 583.446 nA / 574.212 nA | 628.169 nA (tt_-40) | reported |
| `icmp2_1v98` | reported | - | 593.784 nA / 593.784 nA | 627.714 nA / 640.929 nA | 596.413 nA / 604.982 nA | 627.439 nA / 613.937 nA | 583.446 nA / 574.212 nA | 628.169 nA (tt_-40) | reported |
| `supply_1v98` | reported | - | 2.506 µA / 2.506 µA | 2.614 µA / 2.651 µA | 2.437 µA / 2.460 µA | 2.721 µA / 2.683 µA | 2.516 µA / 2.490 µA | 2.721 µA (ff_-40) | reported |
| `t0_mim_1v80` | reported | - | 3.955 ns / 3.955 ns | 3.920 ns / 3.879 ns | 4.038 ns / 4.013 ns | 3.708 ns / 3.750 ns | 3.864 ns / 3.893 ns | 4.087 ns (ss_25) | reported |
| `ratio_spread` | <= 1 % | gate | 0.004499 % / 0.004499 % | 0.0159 % / 0.8705 % | 0.008099 % / 0.6617 % | 0.0354 % / 0.8528 % | 0.0039 % / 0.6836 % | 0.0354 % (ff_-40) | PASS |
| `active_current` | <= 2.500 µA at tt_* | gate | 2.341 µA / 2.341 µA | 2.430 µA / 2.466 µA | 2.304 µA / 2.327 µA | 2.507 µA / 2.469 µA | 2.355 µA / 2.329 µA | 2.467 µA (tt_-40) | PASS |
| `idle_current` | <= 150.000 nA | gate | 3.258 pA / 3.318 pA | 1.942 pA / 2.024 pA | 24.459 pA / 7.023 pA | 2.339 pA / 2.424 pA | 43.096 pA / 22.536 pA | 43.096 pA (ff_85) | PASS |
| `settle_worst` | <= 0.078 % | unmet | 847.6 % / 139.5 % | 1459 % / 225.1 % | 1011 % / 136.4 % | 759.4 % / 106.6 % | 315.7 % / 109.9 % | 1459 % (ss_-40) | FAIL |
| `settle_t1pc` | reported | - | 27.721 µs / 26.498 µs | 25.347 µs / 24.052 µs | 28.179 µs / 26.545 µs | 25.943 µs / 25.175 µs | 29.936 µs / 28.763 µs | 29.936 µs (ff_85) | reported |
| `settle_t01pc` | reported | - | 42.477 µs / 40.812 µs | 38.380 µs / 36.623 µs | 43.671 µs / 41.482 µs | 39.321 µs / 38.285 µs | 46.347 µs / 44.782 µs | 46.347 µs (ff_85) | reported |
| `settle_tshare` | reported | - | 44.069 µs / 42.357 µs | 39.787 µs / 37.979 µs | 45.343 µs / 43.094 µs | 40.766 µs / 39.702 µs | 48.119 µs / 46.513 µs | 48.119 µs (ff_85) | reported |
| `bus_error_s` | reported | - | 437.7 % / 91.02 % | 440.8 % / 91.72 % | 559.7 % / 153.4 % | 328.4 % / 91.51 % | 447.8 % / 131.7 % | 559.7 % (ss_85) | reported |
| `bus_error_r` | reported | - | 679 % / 228.4 % | 692.3 % / 267.9 % | 926 % / 98.05 % | 452.1 % / 147.2 % | 458.3 % / 89.11 % | 926 % (ss_85) | reported |
| `t0_first_s` | reported | - | 437.7 % / 2.04 % | 440.8 % / 24.64 % | 559.7 % / 21.48 % | 328.4 % / 51.16 % | 447.8 % / 131.7 % | 559.7 % (ss_85) | reported |
| `t0_final` | reported | - | 4.704 ns / 4.694 ns | 4.666 ns / 4.609 ns | 4.777 ns / 4.736 ns | 4.448 ns / 4.493 ns | 4.628 ns / 4.652 ns | 4.777 ns (ss_85) | reported |
| `t0_sigma` | <= 2.4 % | unmet | 7.723 % / 8.3 % | - / - | - / - | - / - | - / - | 7.723 % (tt_27) | FAIL |
| `vref_sigma` | reported | - | 1.742 % / 1.836 % | - / - | - / - | - / - | - / - | 1.742 % (tt_27) | reported |
| `ichg_sigma` | reported | - | 9.247 % / 10.07 % | - / - | - / - | - / - | - / - | 9.247 % (tt_27) | reported |
| `leg_sigma` | <= 2 % | gate | 1.476 % / 1.105 % | - / - | - / - | - / - | - / - | 1.476 % (tt_27) | PASS |

Verdict: `CHECK reference NOT SIGNED OFF: 2 listed limit(s) not met: settle_worst, t0_sigma`

<!-- end of the generated figures -->
