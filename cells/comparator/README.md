# comparator

The continuous-time comparator that becomes KS and KR of the converter: OUT
rises when the bus input INP ramps above the threshold INN (VREF, from the
reference cell `cells/reference`, whose figure table gives it as
`vref_1v80`). Its bias current comes in at IB from the same reference,
which also biases the bus sources, so that the comparator's delays and T0
come from one current. EN high enables it; EN low shunts IB and holds every
internal node at a rail, so between conversions it draws only leakage (and
the reference's IB is off then too). Devices: `sky130_fd_pr__nfet_01v8` and
`sky130_fd_pr__pfet_01v8` only.

Files: `comparator.spice` (schematic netlist), `layout.tcl` (Magic drawing
script), `bench/` (ngspice decks: `ramp`, `supply`, `overdrive`, `enable`,
`recovery`).

## Schematic

`.subckt comparator INP INN EN IB OUT VDD VSS`, 17 devices.

- Enable inverter MEP/MEN makes `enb`.
- Bias: the reference's current (IBK1 or IBK2, three of its mirror units;
  its figure table gives it as `icmp1_1v80` and `icmp2_1v80`) comes in at
  IB into the nfet diode XMD (1/1); XMOFF shunts IB to VSS when EN is low
  (the reference's leg then flows there and never stops, so nothing the
  reference feeds switches). Until this issue the bias was made inside the
  cell by a 16 µm long pfet XMR from VDD, which followed neither T0 nor the
  supply; XMR is gone. The cell's supply current (its VDD pin) no longer
  holds its bias branch, which the reference's supply carries.
- First stage: nfet pair XM1 (INN) / XM2 (INP) on the tail XMT (4.5/1, a
  mirror of XMD at 4.5 times its width), pfet mirror XM3/XM4; its output
  `o1` rests at VDD while the bus is below the threshold and falls when it
  crosses. XMPU holds `o1` at VDD when EN is low.
- Second stage: pfet XM5 (gate `o1`) against the nfet sink XM6 (mirror of
  IB); XMPD holds `o2` low when EN is low.
- Output: two inverters (XMI1/XMI2, XMI3/XMI4), rail to rail; OUT is low
  while EN is low.
- AD/AS/PD/PS carry the usual 0.29 µm pre-layout estimate; the extracted
  netlist has the drawn values.

## Limits and benches

The limits are in `spec/cells/comparator.tcl`, each with the row of the
specification it serves, why, and the key of the budget (`doc/budget.md`,
`make budget`) it is derived from; none is looser than that key or than its
row (`tests/test_budget.tcl`). Since the budget, the comparator is judged
against what the converter needs at a 3.9 ns LSB, and it does not meet it
yet: the limits it misses are marked `-status unmet` (judged and printed,
listed on the unmet list, the cell off the signed-off list) or `unmeasured`
(their bench is not built yet). Its redesign is a later issue.

| figure | bench | limit | row | status |
|---|---|---|---|---|
| `ramp_delay_k0`, `ramp_delay_k0_after_enable` | `ramp`, `enable` | < 0.5 T0 = 1.953 ns | DNL (the k = 0 overhead) | unmet |
| `ramp_delay_residual` | `ramp` | <= 133 ps: greatest over k of the delay's movement from tt 27 °C | DNL, INL | unmet |
| `ramp_delay_residual_supply` | (not built) | the same over 1.62 to 1.98 V | DNL, INL | unmeasured |
| `recovery_delay_k1`, `recovery_delay_k7` | `recovery` | < 0.25 T0 = 977 ps | DNL (next completion missed) | unmet |
| `out_fall_time` | `recovery` | < 0.25 T0 = 977 ps: the whole 90 %-to-10 % fall inside the recovery allowance (budget key `recovery`) | DNL (next completion missed) | unmet |
| `idle_current_inp_low`, `_high` | `supply` | <= 150 nA | Idle supply current | gate |
| `active_current_below` | `supply` | <= 5 µA at tt | Energy per full-scale conversion at tt | gate |
| `enable_settle` | `enable` | < 250 ns (the enable set-up time) | DNL | gate |
| `rise_before_reset_k1`, `_k7` | `recovery` | < 2 T0, < 4 T0 (the case is valid) | DNL | gate |
| `out_before_crossing_5mV` .. `100mV`, `out_before_crossing_k0_after_enable` | `overdrive`, `enable` | < vdd/2 = 0.9 V: the greatest OUT from t = 0 to the input's crossing | DNL (a false crossing is a wrong decision: a code error, missing codes) | gate |
| `out_while_below_after_enable` | `enable` | < vdd/2 = 0.9 V: the greatest OUT after EN, the input 50 mV below VREF throughout | DNL (as above) | gate |
| `offset_sigma` | (not built: make mc) | <= 1.75 mV | Monte Carlo samples with no missing code | unmeasured |
| `ramp_delay_k1` .. `k7`, `active_current_above`, `od_delay_5mV` .. `100mV` | | reported | | |

Every time figure (the ramp, overdrive, recovery and enable delays, the
settling time after EN, the rise before reset and OUT's fall time) is also
judged greater than zero at every corner its bench ran at (`-positive`,
spec/spec.tcl), whatever its kind and status: each is timed from its cause,
and a value of zero or less means OUT moved before it (a false crossing, or a
glitch measured as an edge); it fails the check even for a reported or a
listed figure. The residual (a magnitude, zero at tt 27 °C by construction)
is not marked.

- `ramp`: eight instances, input k ramping from 0 V through the threshold in
  2^k T0 (k = 0..7); delay from the threshold crossing to OUT at VDD/2. OUT
  drives two `sky130_fd_sc_hd__inv_1` inputs (on a supply of their own).
  `ramp_delay_residual` is computed by the checker from these delays: at
  each corner, the greatest |delay_k(corner) - delay_k(tt 27 °C)| over k.
- `supply`: VDD current at four operating points: EN low with the bus at 0 V
  and at VDD (idle), EN high with the bus below and above the threshold.
  Every figure at every temperature of the grid (-40 to 85 °C in 5 °C
  steps and 27 °C) at each process (`spec/spec.tcl`, `bench_sweep`): the
  active current is judged at tt over the whole range, the energy row's.
  The idle currents are leakage, read by `*@leakage` (spec/spec.tcl,
  `LEAKAGE`): at gmin 2e-15 S, with a second operating point at 2e-14 S
  from which the checker takes gmin's share of each reading and fails it
  past 5 %, at every point. At ngspice's default gmin (1e-12 S across
  every junction) they were mostly gmin's current below 85 °C. The idle
  instance has INN at 0 V and no source on IB (the reference holds VREF
  at VSS and its leg off while EN is low); the active one takes VREF and
  IB from an enabled reference.
- `overdrive`: steps from 50 mV below the threshold to 5, 10, 20, 50 and
  100 mV above it; and for each instance the greatest OUT from t = 0 (EN
  rises at 1 ns) to its input's crossing, while the input rests 50 mV below.
- `enable`: EN rises at 10 ns; the time for the supply current to come within
  90 % of its settled value, and the k = 0 delay of a ramp whose threshold
  crossing comes 64 T0 after EN, with that instance's greatest OUT before its
  crossing; a third instance, its input 50 mV below VREF for the whole run,
  gives the greatest OUT from EN to the end (490 ns). It shares the S
  instance's reference (IB from that reference's second comparator leg IBK2,
  INN on the same VREF node), as KS and KR share one in the converter; the S
  instance's input is static at 0 V, so it does not kick VREF. The third
  instance loads IBK2, which a dummy diode loaded before it was added.
- `recovery`: the bus ramps through the threshold (k = 1 and k = 7), is
  reset to 0 V after OUT has answered (2 T0 and 4 T0 after the crossing),
  and stays there: the time from the bus falling through the threshold to
  OUT falling through VDD/2, and OUT's fall time.

The judged figures are those of the extracted layout; the schematic's are
printed beside them. Every reported figure is compared with an independent
simulation in `tests/test_design.tcl` (other decks, the current read at
the VSS pin, DC sweeps and transients instead of operating points; the
supply figures over the same temperature grid as the bench, at every
point, the idle currents from two sweeps at gmin 1e-14 and 2e-15 S
extrapolated to gmin = 0, within 8 %, at least 10 fA; the others at
tt 27 °C and ff 85 °C).
`make check CELL=comparator` then runs `model/cell_loop.tcl`: the ramp delays
as the per-step overheads of both buses in the behavioural loop, the weights
compensated for the delays at tt 27 °C and T0 held at its nominal value; it
prints DNL, INL and the done edge per corner.

## Threshold and bias from the reference

Since the reference cell exists, every bench takes VREF and IB from its
extracted netlist (`build/reference/reference_pex.spice`; `make uses
CELL=comparator` extracts it first), one reference for each two
comparators, enabled from the start of the run so that the comparator is
timed against a settled reference (the reference's own start-up is judged
with the reference). The ramps are fractions of that VREF, so each crosses
the threshold at the end of its interval whatever VREF is, as the bus does.
Before the reference existed, the benches used an ideal 0.9 V threshold and
the bias made in the cell. The table below gives the figures of the run it
names.

## Figures

<!-- figures: generated by make readme from the run named below; do not edit -->

Made by `tclsh flow/check.tcl comparator ci` (`make check CELL=comparator`) at commit ffeb8df, 1.8 V, corners tt_27, ss_-40, ss_85, ff_-40, ff_85; extracted layout / schematic. The limits are those of spec/cells/comparator.tcl (the budget, doc/budget.md); "listed" marks a limit the cell is known not to meet yet, printed on the unmet list. Each test run holds this table's extracted figures, its verdict line and the extracted lines of the loop table to what it measured itself (flow/readme_check.tcl, tests/test_design.tcl); the schematic's figures are those of the run named here, which the test run does not simulate.

The operating-point bench (supply) ran over the temperature grid (-40 to 85 °C in 5 °C steps and 27 °C) at each process of those corners (spec/spec.tcl, bench_sweep): its figures are judged at every point of the grid, and the worst column names the point. The other benches ran at the corners alone.

| figure | limit | status | tt_27 | ss_-40 | ss_85 | ff_-40 | ff_85 | worst (pex) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| `ramp_delay_k0` | > 0 and < 1.953 ns | unmet | 2.467 ns / 1.384 ns | 2.263 ns / 1.227 ns | 2.587 ns / 1.452 ns | 2.227 ns / 1.211 ns | 2.422 ns / 1.335 ns | 2.587 ns (ss_85) | FAIL |
| `ramp_delay_k1` | > 0 | - | 3.103 ns / 1.761 ns | 2.794 ns / 1.567 ns | 3.248 ns / 1.869 ns | 2.776 ns / 1.528 ns | 3.045 ns / 1.693 ns | 3.248 ns (ss_85) | reported |
| `ramp_delay_k2` | > 0 | - | 3.885 ns / 2.210 ns | 3.483 ns / 1.974 ns | 4.083 ns / 2.335 ns | 3.466 ns / 1.911 ns | 3.806 ns / 2.111 ns | 4.083 ns (ss_85) | reported |
| `ramp_delay_k3` | > 0 | - | 4.887 ns / 2.738 ns | 4.398 ns / 2.509 ns | 5.140 ns / 2.926 ns | 4.351 ns / 2.395 ns | 4.743 ns / 2.554 ns | 5.140 ns (ss_85) | reported |
| `ramp_delay_k4` | > 0 | - | 6.164 ns / 3.395 ns | 5.606 ns / 3.120 ns | 6.479 ns / 3.620 ns | 5.466 ns / 2.896 ns | 5.851 ns / 2.999 ns | 6.479 ns (ss_85) | reported |
| `ramp_delay_k5` | > 0 | - | 7.719 ns / 4.067 ns | 7.116 ns / 3.854 ns | 8.122 ns / 4.375 ns | 6.803 ns / 3.401 ns | 7.098 ns / 3.344 ns | 8.122 ns (ss_85) | reported |
| `ramp_delay_k6` | > 0 | - | 9.476 ns / 4.596 ns | 8.874 ns / 4.501 ns | 10.013 ns / 5.032 ns | 8.229 ns / 3.668 ns | 8.310 ns / 3.314 ns | 10.013 ns (ss_85) | reported |
| `ramp_delay_k7` | > 0 | - | 11.167 ns / 4.593 ns | 10.671 ns / 4.790 ns | 11.935 ns / 5.258 ns | 9.384 ns / 3.246 ns | 9.055 ns / 2.367 ns | 11.935 ns (ss_85) | reported |
| `ramp_delay_residual` | <= 133.000 ps | unmet | 0.000 fs / 0.000 fs | 603.440 ps / 274.360 ps | 767.800 ps / 664.260 ps | 1.783 ns / 1.347 ns | 2.112 ns / 2.227 ns | 2.112 ns (ff_85) | FAIL |
| `ramp_delay_residual_supply` | <= 133.000 ps | unmeasured | - / - | - / - | - / - | - / - | - / - | - | NOT MEASURED |
| `recovery_delay_k1` | > 0 and < 976.562 ps | unmet | 22.690 ns / 6.175 ns | 21.836 ns / 5.922 ns | 22.339 ns / 6.327 ns | 21.461 ns / 5.566 ns | 23.748 ns / 6.546 ns | 23.748 ns (ff_85) | FAIL |
| `recovery_delay_k7` | > 0 and < 976.562 ps | unmet | 21.454 ns / 6.576 ns | 21.806 ns / 6.255 ns | 20.804 ns / 6.667 ns | 21.133 ns / 6.018 ns | 21.746 ns / 6.867 ns | 21.806 ns (ss_-40) | FAIL |
| `out_fall_time` | > 0 and < 976.562 ps | unmet | 1.132 ns / 204.165 ps | 1.269 ns / 212.805 ps | 1.172 ns / 215.410 ps | 1.097 ns / 191.804 ps | 1.395 ns / 230.163 ps | 1.395 ns (ff_85) | FAIL |
| `idle_current_inp_low` | <= 150.000 nA | gate | 705.497 pA / 705.496 pA | 1.951 pA / 1.951 pA | 2.311 nA / 2.311 nA | 87.043 pA / 87.043 pA | 94.132 nA / 94.132 nA | 94.132 nA (ff_85) | PASS |
| `idle_current_inp_high` | <= 150.000 nA | gate | 705.667 pA / 705.666 pA | 1.959 pA / 1.960 pA | 2.317 nA / 2.317 nA | 87.052 pA / 87.052 pA | 94.141 nA / 94.140 nA | 94.141 nA (ff_85) | PASS |
| `active_current_below` | <= 5.000 µA at tt_* | gate | 2.627 µA / 2.627 µA | 3.530 µA / 3.530 µA | 2.719 µA / 2.719 µA | 2.782 µA / 2.782 µA | 2.279 µA / 2.279 µA | 3.141 µA (tt_-40) | PASS |
| `active_current_above` | reported | - | 3.388 µA / 3.388 µA | 4.476 µA / 4.476 µA | 3.461 µA / 3.461 µA | 3.640 µA / 3.640 µA | 2.927 µA / 2.927 µA | 4.476 µA (ss_-40) | reported |
| `enable_settle` | > 0 and < 250.000 ns | gate | 60.721 ns / 45.867 ns | 60.827 ns / 46.116 ns | 61.074 ns / 46.153 ns | 57.659 ns / 43.771 ns | 58.293 ns / 44.142 ns | 61.074 ns (ss_85) | PASS |
| `ramp_delay_k0_after_enable` | > 0 and < 1.953 ns | unmet | 2.460 ns / 1.368 ns | 2.259 ns / 1.224 ns | 2.579 ns / 1.453 ns | 2.218 ns / 1.206 ns | 2.411 ns / 1.346 ns | 2.579 ns (ss_85) | FAIL |
| `out_before_crossing_k0_after_enable` | < 900.000 mV | gate | 5.402 mV / 100.291 µV | 5.044 mV / 93.954 µV | 7.273 mV / 144.508 µV | 3.716 mV / 108.645 µV | 5.478 mV / 184.581 µV | 7.273 mV (ss_85) | PASS |
| `out_while_below_after_enable` | < 900.000 mV | gate | 4.167 mV / 100.554 µV | 3.914 mV / 94.134 µV | 6.239 mV / 144.969 µV | 2.640 mV / 108.935 µV | 4.116 mV / 185.132 µV | 6.239 mV (ss_85) | PASS |
| `offset_sigma` | <= 1.750 mV | unmeasured | - / - | - / - | - / - | - / - | - / - | - | NOT MEASURED |
| `vref_charge` | <= 0.135 fC | unmeasured | - / - | - / - | - / - | - / - | - / - | - | NOT MEASURED |
| `od_delay_5mV` | > 0 | - | 17.295 ns / 6.938 ns | 16.806 ns / 6.812 ns | 18.741 ns / 7.673 ns | 14.227 ns / 5.543 ns | 13.560 ns / 5.305 ns | 18.741 ns (ss_85) | reported |
| `od_delay_10mV` | > 0 | - | 13.026 ns / 5.341 ns | 12.255 ns / 5.050 ns | 14.104 ns / 5.903 ns | 10.793 ns / 4.296 ns | 10.770 ns / 4.326 ns | 14.104 ns (ss_85) | reported |
| `od_delay_20mV` | > 0 | - | 9.068 ns / 3.818 ns | 8.263 ns / 3.475 ns | 9.840 ns / 4.229 ns | 7.549 ns / 3.081 ns | 7.927 ns / 3.285 ns | 9.840 ns (ss_85) | reported |
| `od_delay_50mV` | > 0 | - | 5.284 ns / 2.295 ns | 4.639 ns / 2.002 ns | 5.751 ns / 2.549 ns | 4.419 ns / 1.862 ns | 4.921 ns / 2.105 ns | 5.751 ns (ss_85) | reported |
| `od_delay_100mV` | > 0 | - | 3.633 ns / 1.571 ns | 3.151 ns / 1.358 ns | 3.918 ns / 1.728 ns | 3.079 ns / 1.293 ns | 3.445 ns / 1.459 ns | 3.918 ns (ss_85) | reported |
| `out_before_crossing_5mV` | < 900.000 mV | gate | 4.989 mV / 87.295 µV | 4.697 mV / 95.793 µV | 6.924 mV / 126.572 µV | 3.846 mV / 226.994 µV | 5.073 mV / 235.940 µV | 6.924 mV (ss_85) | PASS |
| `out_before_crossing_10mV` | < 900.000 mV | gate | 4.989 mV / 87.295 µV | 4.697 mV / 95.793 µV | 6.924 mV / 126.572 µV | 3.846 mV / 226.994 µV | 5.073 mV / 235.940 µV | 6.924 mV (ss_85) | PASS |
| `out_before_crossing_20mV` | < 900.000 mV | gate | 4.989 mV / 87.295 µV | 4.697 mV / 95.793 µV | 6.924 mV / 126.572 µV | 3.846 mV / 226.994 µV | 5.073 mV / 235.940 µV | 6.924 mV (ss_85) | PASS |
| `out_before_crossing_50mV` | < 900.000 mV | gate | 4.989 mV / 87.295 µV | 4.697 mV / 95.793 µV | 6.924 mV / 126.572 µV | 3.846 mV / 226.994 µV | 5.073 mV / 235.940 µV | 6.924 mV (ss_85) | PASS |
| `out_before_crossing_100mV` | < 900.000 mV | gate | 4.989 mV / 87.295 µV | 4.697 mV / 95.793 µV | 6.924 mV / 126.572 µV | 3.846 mV / 226.994 µV | 5.073 mV / 235.940 µV | 6.924 mV (ss_85) | PASS |
| `rise_before_reset_k1` | > 0 and < 7.812 ns | gate | 3.098 ns / 1.752 ns | 2.788 ns / 1.562 ns | 3.248 ns / 1.866 ns | 2.775 ns / 1.523 ns | 3.049 ns / 1.710 ns | 3.248 ns (ss_85) | PASS |
| `rise_before_reset_k7` | > 0 and < 15.625 ns | gate | 11.171 ns / 4.597 ns | 10.673 ns / 4.789 ns | 11.932 ns / 5.259 ns | 9.388 ns / 3.237 ns | 9.055 ns / 2.370 ns | 11.932 ns (ss_85) | PASS |

Verdict: `CHECK comparator NOT SIGNED OFF: 9 listed limit(s) not met: ramp_delay_k0, ramp_delay_residual, ramp_delay_residual_supply, recovery_delay_k1, recovery_delay_k7, out_fall_time, ramp_delay_k0_after_enable, offset_sigma, vref_charge`

The per-step delays through the behavioural loop (model/cell_loop.tcl, on the figures above):

```
== comparator: per-step delays through the behavioural loop (model/cell_loop.tcl)
   weights compensated for the delays at tt_27; T0 held at its nominal value (3.9062 ns) at every corner; the comparator's ramp delays k = 0..7 alone are the per-step overheads (no control or switch delay); from build/comparator/figures.tcl
view  corner      DNL min    DNL max    INL min    INL max  missing  done edge/T
sch   tt_27        +0.000     +0.000     +0.000     +0.000        0      -0.0020
sch   ss_-40       -0.037     +0.313     -0.385     +0.385        0      -0.0026
sch   ss_85        -0.153     +0.014     -0.183     +0.183        0      -0.0009
sch   ff_-40       -0.038     +0.337     -0.402     +0.402        0      -0.0042
sch   ff_85        -0.007     +0.067     -0.067     +0.067        0      -0.0045
pex   tt_27        +0.000     +0.000     +0.000     +0.000        0      -0.0020
pex   ss_-40       -0.046     +0.512     -0.612     +0.612        0      -0.0038
pex   ss_85        -0.233     +0.027     -0.281     +0.281        0      -0.0006
pex   ff_-40       -0.053     +0.496     -0.594     +0.594        0      -0.0050
pex   ff_85        -0.007     +0.029     -0.034     +0.034        0      -0.0042
```

<!-- end of the generated figures -->

Not run yet: mismatch (Monte Carlo: `offset_sigma`), supply corners
(`ramp_delay_residual_supply`), kickback on the ramp node, noise; the delays
measured as the converter sees them (the bus restarting at once after a
reset) are reported by nothing yet.

## Faults

From the fault table of the test run (`tests/faults/list.tcl`):

- the bias gate shorted on: the bias now comes from the reference, whose EN
  gate held on is the reference's fault (its idle gate catches it); the two
  faults on XMR left the list with XMR;
- bias diode XMD at half width in the schematic and the drawing script (LVS
  agrees): the tail current roughly doubles; the active-current limit (the
  energy share, 5 µA at tt) caught it while the cell made its own bias, but
  with the bias branch now in the reference the patched cell's supply
  current stays under that limit: a listed miss (the fault table gives the
  patched and unpatched `active_current_below`);
- output nfet XMI4 at half width in both: OUT falls more slowly; the recovery
  limit is named for it, but the unpatched design already misses that limit
  by far, so the gate cannot tell the fault apart: a listed miss;
- input pair at half width (schematic only): recorded; the request's verdict,
  on the done-edge row, needs the converter and stays on the unmet list;
- about 20 fF (a MIM capacitor) on the first stage's mirror node `a` (the
  gate of XM3/XM4, drain of XM1), schematic only: when EN rises the node
  falls slowly, XM4 stays nearly off and OUT rises although the bus waits
  50 mV below VREF (a false crossing). Caught (must) by the figures of OUT
  before the crossing (`out_before_crossing_*mV`,
  `out_while_below_after_enable`), and by the overdrive delays, now judged
  positive, which read negative; the fault table gives the patched and
  unpatched figures at the fault's corner;
- the second stage's sink XM6 at half width in the schematic and the drawing
  script (LVS and DRC pass on the patched copy): the recovery delays and
  OUT's fall time grow (the fault table gives the patched and unpatched
  figures), but their limits are listed unmet and the unpatched design
  already misses them, so a listed figure's own verdict cannot tell the
  fault apart; it is listed `must` for the hold of listed figures at their
  best recorded value (spec/best/comparator.tcl);
- one W 1.1 % past the netgen tolerance, two ports swapped, a met2 short, an
  opened OUT track, the largest poly shape cut out of the GDS alone (the
  `.mag` as drawn): LVS fails; diffusion spacing cut to 0.20 µm: DRC fails;
  guard ring not drawn: the guard-ring check (and Magic's LU.2) fails.

A figure gate counts a fault as caught only when a named figure fails on
the patched copy and passes on an unpatched copy run the same way.

## Layout

Full-custom Magic layout (no generator, no kit cell), produced by
`cells/comparator/layout.tcl`. The script holds the comparator's tables only
and hands them to `row_cell`, the two-row engine of `flow/magic/rows.tcl`
(shared with the cells to come):

    row_cell comparator -devices $devices -prow $prow -nrow $nrow -tracks $tracks \
        -ports $ports -left $left_pins -right $right_pins

The engine paints every shape through the procs of `flow/magic/draw.tcl`
(`draw_mos`, `guard_ring`, `tap_rail`, `via1`, `strap`, `wire`, `pin`). Every
size comes from a named sky130 rule value in `flow/magic/rules.tcl`. No kit cell
and no Magic device generator is used. The script has its own device table
(name, type, total W, L, nf, D G S B), written out in the script, with the
port indices, the two row orders, the track order and the pin sides. It does
not read `comparator.spice`: LVS is the check that the table and the
schematic agree. If the schematic is resized, update the table. A table W is
the total width; each finger gets W/nf. The engine can also draw MIM
capacitors over the rows (`-caps`); the comparator has none. Moving the
engine out of `layout.tcl` left the drawing unchanged: the GDS before and
after differ by nothing (KLayout XOR on every layer, labels compared too).

Floorplan, from bottom to top:

- The bottom segment of the p+ guard ring, with the **VSS** met1 rail on it
  running the full cell width.
- The NMOS row, left to right: M1 M2 MT MD MOFF MEN M6 MPD MI2 MI4. The
  diffusions share one bottom edge, and the contacted gate pads sit above them.
- A routing channel with one horizontal met2 track per signal net. From the
  bottom: INN tail INP IB enb o2 o3 OUT EN a o1.
- An n-well holding a contacted n+ tap ring. Inside it is the PMOS row, left to
  right: M3 M4 MPU M5 MEP MI1 MI3. The gate pads sit below the diffusions.
- The top segment of the n+ ring, with the **VDD** met1 rail on it, run out to
  the full width.
- The top segment of the p+ guard ring.

Each terminal has its own vertical met1 strap at its own x position:

- a signal terminal's strap goes to its net's track, with a via1 where they cross;
- an nfet's VSS terminal goes down to the VSS rail;
- a pfet's VDD terminal goes up to the VDD rail.

The PMOS row is placed first, at the diffusion spacing. Each NMOS device is then
moved right, in 0.05 µm steps, until none of its channel straps would meet a
pfet channel strap. Two such straps only meet when they are closer than a met1
strap pitch in x and their y ranges overlap. The y range depends only on the
track order, not on any W.

The placement therefore does not change with W. Before the engine moved to
`flow/magic/rows.tcl`, `layout.tcl` passed DRC with every W at 0.42, every W
at 7, W = 20, six random W mixes, L raised by up to 30 %, and nf = 2 and 4.
The engine now refuses an nfet finger whose top lies farther than LU.2
(15 µm) from the contacts of the p+ ring below it (W/nf above 14.61 µm): a
20 µm finger in the middle of a long row broke Magic's LU.2, and the
KLayout deck does not check it.

Pins:

| port | index | where |
|------|-------|-------|
| INP  | 1 | met2, left edge |
| INN  | 2 | met2, left edge |
| EN   | 3 | met2, left edge |
| IB   | 4 | met2, left edge |
| OUT  | 5 | met2, right edge |
| VDD  | 6 | met1 rail |
| VSS  | 7 | met1 rail |

The indices are written out in `layout.tcl`. Internal nets have plain labels
on their tracks (a, o1, o2, o3, enb, tail), so the extracted netlists
name them.

Rings:

- **p+ ring (VSS):** a closed, contacted p+ tap ring around the whole cell. It is
  licon.1 + 2·licon.7 wide, with li all round. The licon strips stop
  licon.7 + licon.1 + licon.2 short of each outer corner. An mcon strip ties
  the bottom segment to the VSS rail.
- **n+ ring (VDD):** a closed, contacted n+ tap ring inside the n-well, around
  the PMOS row. The n-well encloses it by diff/tap.10 and keeps diff/tap.11 from
  the p+ ring. An mcon strip ties the top segment to the VDD rail.

To regenerate (from the repo root, with `PDK_ROOT` set):

    make gds CELL=comparator   # build/comparator/comparator.{gds,mag}
    make drc CELL=comparator   # build/comparator/drc.rpt
    make lvs CELL=comparator   # build/comparator/lvs.rpt, lvs.out
    make pex CELL=comparator   # build/comparator/comparator_pex.spice, pex.rpt

What each step checks (`drc`, `lvs` and `pex` read
`build/comparator/comparator.gds` into a fresh Magic; none reads the `.mag`):

- `drc` runs three checks and fails if any count is above 0 or cannot be read:
  - Magic `drc(full)`;
  - the kit's KLayout deck `sky130A_mr.drc`, with feol, beol and offgrid on;
  - the project's own guard-ring check `flow/guard_ring.drc`. Every transistor
    diffusion must lie inside a closed, contacted p+ ring. Every p-diffusion
    must lie inside a closed, contacted n+ ring that is inside an n-well.
- `lvs` extracts the GDS with Magic and compares it with netgen using the
  kit setup. It also requires the extracted `.subckt` port order to equal the
  schematic's. The ports are the GDS's pin texts, in the order of the port
  index each pin text carries as a GDS property (written by `make gds`, kept
  by KLayout; see `flow/magic/gds_ports.tcl`), not the order of the elements
  in the file.
- `pex` extracts capacitance only (`ext2spice cthresh 0`). It holds that
  capacitance net by net (README.md, Per-cell flow). The netlist must keep
  what the extraction found, within 0.1 %. Each signal net's total must lie
  within 25 % of KLayout's estimate from the same GDS. The layout figures
  below give that estimate with the ratio. It then simulates the netlist in
  ngspice (tt): INP ramps through INN = 0.9 V, and OUT must switch.
  `tclsh flow/pex.tcl comparator rc` adds resistance as well. With Magic
  8.3.629 that pass counts each net's substrate capacitance again, so it is
  not the default, and it fails the first of those checks.

What was run:

`make readme` writes the layout figures (the DRC counts, the LVS result
and port order, the extracted ports, devices and capacitors, the verdict of
the capacitance held with each net's estimate from the layout, each net's
total capacitance, the verdict of the extraction and its check
simulation) from the reports of `make drc`, `make lvs` and `make pex` into
the block below; the test run compares them with its own reports
(`flow/readme_check.tcl`).

<!-- layout: generated by make readme from the reports named below; do not edit -->

Written by `make readme` at commit ffeb8df from the reports of `make drc`, `make lvs` and `make pex CELL=comparator` then in `build/comparator/` (drc.rpt, lvs.rpt, pex.rpt):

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
| extracted ports, in order | INP INN EN IB OUT VDD VSS |
| extracted devices | 17 |
| extracted capacitors | 70 |
| capacitance held (kept as found, and against the layout's estimate) | PASS |
| extracted over estimated, least (net, ratio) | o3 0.934 |
| extracted over estimated, greatest (net, ratio) | INN 1.145 |
| each net's total capacitance, fF | a 3.520, EN 4.717, enb 6.702, IB 7.075, INN 1.588, INP 2.331, o1 3.872, o2 7.304, o3 5.715, OUT 3.876, tail 4.490, VDD 14.085, VSS 21.092 |
| each net's estimate from the layout, fF (extracted over estimated) | a 3.535 (0.996), EN 4.126 (1.143), enb 6.661 (1.006), IB 6.353 (1.114), INN 1.387 (1.145), INP 2.221 (1.049), o1 3.822 (1.013), o2 7.435 (0.982), o3 6.120 (0.934), OUT 3.404 (1.138), tail 3.933 (1.142) |

<!-- end of the generated layout figures -->

While the layout was drawn, these damaged copies were tried once, outside
the test suite, in throw-away copies (the fixed list that CI runs is
`tests/faults/list.tcl`; its table is in the Faults section above); each
failed the gate named:

| fault | failed gate |
|-------|-------------|
| met1 short between two nets | LVS |
| a via1 removed (net opened) | LVS |
| difftap_3 lowered to 0.20 in rules.tcl | DRC |
| p+ ring not drawn | guard-ring check and DRC |
| p+ ring with a gap | guard-ring check and DRC |
| p+ ring without contacts | guard-ring check and DRC |
| schematic W ×1.011 | LVS, property error |
| schematic W ×1.009 | none: LVS passes |
| INP/INN swapped on the schematic's .subckt line | LVS, port order |
