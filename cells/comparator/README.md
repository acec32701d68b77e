# comparator

The continuous-time comparator that becomes KS and KR of the converter: OUT
rises when the bus input INP ramps above the threshold INN (VREF, 0.9 V, a
design value of `spec/spec.tcl`). EN high biases it; EN low turns every bias
branch off, so between conversions it draws only leakage. Devices:
`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` only.

Files: `comparator.spice` (schematic netlist), `layout.tcl` (Magic drawing
script), `bench/` (ngspice decks: `ramp`, `supply`, `overdrive`, `enable`).

## Schematic

`.subckt comparator INP INN EN OUT VDD VSS`, 18 devices.

- Enable inverter MEP/MEN makes `enb`.
- Bias: a 16 µm long pfet XMR, switched on by `enb` low, feeds the nfet diode
  XMD (`nb`, about 0.7 µA at tt); XMOFF pulls `nb` to VSS when EN is low. The
  bias is made inside the cell: the cell has no bias pin, and its idle figure
  is the current of its only supply pin, VDD.
- First stage: nfet pair XM1 (INN) / XM2 (INP) on the tail XMT (4.5/1, about
  3.1 µA at tt), pfet mirror XM3/XM4; its output `o1` rests at VDD while the
  bus is below the threshold and falls when it crosses. XMPU holds `o1` at
  VDD when EN is low.
- Second stage: pfet XM5 (gate `o1`) against the nfet sink XM6 (mirror of
  `nb`); XMPD holds `o2` low when EN is low.
- Output: two inverters (XMI1/XMI2, XMI3/XMI4), rail to rail; OUT is low
  while EN is low.
- AD/AS/PD/PS carry the usual 0.29 µm pre-layout estimate; the extracted
  netlist has the drawn values.

## Limits and benches

The limits come from `spec/spec.tcl`, each with the row it serves and why:

| figure | bench | limit | row of the specification |
|---|---|---|---|
| `ramp_delay_k0` | `ramp` | < T0 = 3.906 ns | Done edge |
| `idle_current_inp_low`, `idle_current_inp_high` | `supply` | ≤ 1 µA | Idle supply current |
| `enable_settle` | `enable` | < 64 T0 = 250 ns | Done edge |
| `ramp_delay_k0_after_enable` | `enable` | < T0 = 3.906 ns | Done edge |
| `ramp_delay_k1` .. `k7` | `ramp` | reported | Done edge |
| `active_current_below`, `active_current_above` | `supply` | reported | Energy per full-scale conversion at tt |
| `od_delay_5mV` .. `100mV` | `overdrive` | reported | DNL |

- `ramp`: eight instances, input k ramping from 0 V through the threshold in
  2^k T0 (k = 0..7); delay from the threshold crossing to OUT at VDD/2. OUT
  drives two `sky130_fd_sc_hd__inv_1` inputs (on a supply of their own).
- `supply`: VDD current at four operating points: EN low with the bus at 0 V
  and at VDD (idle), EN high with the bus below and above the threshold.
- `overdrive`: steps from 50 mV below the threshold to 5, 10, 20, 50 and
  100 mV above it.
- `enable`: EN rises at 10 ns; the time for the supply current to come within
  90 % of its settled value, and the k = 0 delay of a ramp whose threshold
  crossing comes 64 T0 after EN, the earliest a comparator answers in a
  conversion (bus S charging C6 after a short TIn).

The judged figures are those of the extracted layout; the schematic's are
printed beside them. Every reported figure is compared with an independent
simulation in `tests/test_design.tcl` (other decks, the current read at
the VSS pin, DC sweep and transient instead of operating points).

## Figures

Made by `.ci/run` on a clean clone (test_design: `make sim CELL=comparator`,
then `make check CELL=comparator`, CI corners) at commit 7be5a3c, 1.8 V.
Extracted layout / schematic:

| figure | tt 27 °C | ss -40 °C | ss 85 °C | ff -40 °C | ff 85 °C | limit |
|---|---|---|---|---|---|---|
| ramp_delay_k0 | 2.365 / 1.275 ns | 2.357 / 1.219 ns | 2.698 / 1.457 ns | 2.059 / 1.079 ns | 2.143 / 1.142 ns | < 3.906 ns |
| ramp_delay_k0_after_enable | 2.365 / 1.275 ns | 2.357 / 1.219 ns | 2.698 / 1.457 ns | 2.059 / 1.079 ns | 2.143 / 1.142 ns | < 3.906 ns |
| enable_settle | 63.9 / 47.1 ns | 72.8 / 53.1 ns | 74.2 / 55.5 ns | 62.3 / 39.3 ns | 51.3 / 38.7 ns | < 250 ns |
| idle_current_inp_low | 0.720 / 0.720 nA | 0.016 / 0.016 nA | 2.332 / 2.331 nA | 0.101 / 0.101 nA | 94.15 / 94.15 nA | ≤ 1 µA |
| ramp_delay_k7 | 9.526 / 3.773 ns | 9.894 / 4.401 ns | 11.671 / 5.243 ns | 7.277 / 2.184 ns | 6.851 / 1.430 ns | reported |
| active_current_below | 3.856 µA | 4.559 µA | 3.249 µA | 4.630 µA | 3.875 µA | reported |
| active_current_above | 4.676 µA | 5.404 µA | 3.930 µA | 5.611 µA | 4.711 µA | reported |
| od_delay_20mV | 7.848 / 3.336 ns | 7.795 / 3.317 ns | 9.891 / 4.280 ns | 6.015 / 2.494 ns | 6.203 / 2.589 ns | reported |

The active currents are the same in both views (operating points). The
other delays (k1..k6, the other overdrives) are in the check's table.

The extracted delays are about twice the schematic's: the wiring adds
3.8 fF to `o1` and 7.6 fF to `o2` (with 1.9 fF of it to `o3`, which swings the
other way). The k = 0 delay keeps 31 % margin at its worst corner (ss 85 °C).
`make corners CELL=comparator` (all nine corners, both views, commit 7823bb4,
before the benches' time steps were made coarser, which moved the delays at
the CI corners by at most 1.6 %, the schematic's k = 0 delay at ff 85 °C)
found the same worst corners: the k = 0 delay 2.695 ns at ss 85 °C (2.203 to
2.695 ns over the nine) and the idle current 94.15 nA at ff 85 °C (18.6 pA to
94.15 nA); both corners are in the CI set.

Not run yet: mismatch (Monte Carlo), supply corners (the rows hold at 1.8 V;
1.62 to 1.98 V is for the full-scale row), kickback on the ramp node, noise.
The other benches enable the cell 100 ns before their first ramp; the enable
bench covers a comparator just enabled.

## Faults

From the fault table of the test run (`tests/faults/list.tcl`):

- bias gate shorted on (XMR and XMOFF held in their enabled state): idle
  current 4.6 µA, caught by the idle gate;
- only XMR's gate held on (XMOFF still shunts `nb`): idle 0.86 µA at ff 85 °C,
  under the 1 µA row; not caught, kept as a listed miss;
- input pair at half width (schematic only): the cell's figure gates pass
  (the k = 0 delay is 1.35 ns at ss 85 °C, faster, from the smaller drain
  capacitance); LVS catches it as a property error; the request's verdict, on
  the done-edge row, needs the converter and stays on the unmet list;
- one W 1.1 % past the netgen tolerance, two ports swapped, a met2 short, an
  opened OUT track: LVS fails; diffusion spacing cut to 0.20 µm: DRC fails;
  guard ring not drawn: the guard-ring check (and Magic's LU.2) fails.

## Layout

Full-custom Magic layout (no generator, no kit cell), produced by `cells/comparator/layout.tcl`. The script
paints every shape itself through the procs of `flow/magic/draw.tcl`
(`draw_mos`, `guard_ring`, `tap_rail`, `via1`, `strap`, `track`, `pin`). Every
size comes from a named sky130 rule value in `flow/magic/rules.tcl`. No kit cell
and no Magic device generator is used. The script has its own device table
(name, type, total W, L, nf, D G S B), written out in the script. It does not read
`comparator.spice`: LVS is the check that the table and the schematic agree.
If the schematic is resized, update the table. A table W is the total width;
each finger gets W/nf.

Floorplan, from bottom to top (28.89 × 14.95 µm with the present table, after MT went to 4.5 µm):

- The bottom segment of the p+ guard ring, with the **VSS** met1 rail on it
  running the full cell width.
- The NMOS row, left to right: M1 M2 MT MD MOFF MEN M6 MPD MI2 MI4. The
  diffusions share one bottom edge, and the contacted gate pads sit above them.
- A routing channel with one horizontal met2 track per signal net. From the
  bottom: INN tail INP nb enb o2 o3 OUT EN a o1.
- An n-well holding a contacted n+ tap ring. Inside it is the PMOS row, left to
  right: M3 M4 MPU M5 MEP MI1 MI3 MR. The gate pads sit below the diffusions.
  The 16 µm long MR sets the cell width.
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

The placement therefore does not change with W. `layout.tcl` passed DRC with
every W at 0.42, every W at 7, W = 20, six random W mixes, L raised by up to
30 %, and nf = 2 and 4.

Pins:

| port | index | where |
|------|-------|-------|
| INP  | 1 | met2, left edge |
| INN  | 2 | met2, left edge |
| EN   | 3 | met2, left edge |
| OUT  | 4 | met2, right edge |
| VDD  | 5 | met1 rail |
| VSS  | 6 | met1 rail |

The indices are written out in `layout.tcl`. Internal nets have plain labels
on their tracks (a, o1, o2, o3, nb, enb, tail), so the extracted netlists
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

What each step checks:

- `drc` runs three checks and fails if any count is above 0 or cannot be read:
  - Magic `drc(full)`;
  - the kit's KLayout deck `sky130A_mr.drc`, with feol, beol and offgrid on;
  - the project's own guard-ring check `flow/guard_ring.drc`. Every transistor
    diffusion must lie inside a closed, contacted p+ ring. Every p-diffusion
    must lie inside a closed, contacted n+ ring that is inside an n-well.
- `lvs` extracts the layout with Magic and compares it with netgen using the
  kit setup. It also requires the extracted `.subckt` port order to equal the
  schematic's.
- `pex` extracts capacitance only (`ext2spice cthresh 0`). It then simulates
  the netlist in ngspice (tt): INP ramps through INN = 0.9 V, and OUT must
  switch. `tclsh flow/pex.tcl comparator rc` adds resistance as well, but with
  Magic 8.3.629 that pass counts each net's substrate capacitance again, so
  it is not the default.

What was run:

- With the present table, all four steps pass:
  - DRC: Magic 0, KLayout 0, guard ring 0.
  - LVS: "Circuits match uniquely", port order ok.
  - PEX: 18 devices and 70 capacitors. Total capacitance (with MT at
    4.5 µm) is INP 2.03 fF, o1 3.82 fF, o2 7.58 fF. OUT switches when
    INP = 0.8968 V (tt).
- While the layout was drawn, these damaged copies were tried once, outside the test suite, in
  throw-away copies (the fixed list that CI runs is `tests/faults/list.tcl`;
  its table is in the Faults section above); each failed the gate named:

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
