# comparator

## Layout

Hand-drawn Magic layout, produced by `cells/comparator/layout.tcl`. The script
paints every shape itself through the procs of `flow/magic/draw.tcl`
(`draw_mos`, `guard_ring`, `tap_rail`, `via1`, `strap`, `track`, `pin`). Every
size comes from a named sky130 rule value in `flow/magic/rules.tcl`. No kit cell
and no Magic device generator is used. The script has its own device table
(name, type, total W, L, nf, D G S B), typed in by hand. It does not read
`comparator.spice`: LVS is the check that the table and the schematic agree.
If the schematic is resized, update the table. A table W is the total width;
each finger gets W/nf.

Floorplan, from bottom to top (28.89 × 13.45 µm with the present table):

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
  - PEX: 18 devices and 70 capacitors. Total capacitance is INP 1.67 fF and
    o1 3.50 fF. OUT switches when INP = 0.8975 V.
- Fault checks were run on throw-away copies of the repo, and each one failed
  the gate named:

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
