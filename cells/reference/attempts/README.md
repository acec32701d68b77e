# reference: the fourth attempt (track while idle, hold while converting)

A candidate for the cell, drawn and simulated but not signed off and not
the cell: `cells/reference/reference.spice` and `layout.tcl` are still the
EN-gated core. The sign-off does not read this folder.

Files:

- `track_hold.tcl` writes `track_hold.spice` (subckt `reference_th`, the
  pins of the cell: EN VREF PB PBC IBK1 IBK2 VDD VSS; 204 transistors, the
  series stacks as one instance a piece, and three MIM capacitors). The
  sizes and what each key sets are at its head.
- `track_hold_layout.tcl`: its drawing, with the row engine's series stacks
  and four sections and the three MIM capacitors in one row over their
  right end.
- `bench/`: `dc`, `enable`, `mc`, `startup` for it, and `standin.inc` (the
  bus source of nine units with the pin EN that pulls its units' drain to
  its supply while EN is low). Each deck's head says what it reads.

To run them, in a clone (never in the shared tree, the sign-off loops over
`cells/`): make a throw-away cell folder `cells/reference_th/` holding
`reference_th.spice` (a copy of `track_hold.spice`), `layout.tcl` (a copy of
`track_hold_layout.tcl`) and `bench/` (a copy of this `bench/`); then
`make gds drc lvs pex CELL=reference_th` (read `build/reference_th/drc.rpt`,
`lvs.rpt`, `pex.rpt`) and
`tclsh flow/sim.tcl reference_th sch tt_27 -only dc` (or `pex`, another
corner, another bench). No limits are written for `reference_th`, so
`flow/check.tcl` has nothing to judge: read the RESULT lines.

## What was measured (one-off runs of these files, tests/ does not run them)

At commit 510e102, which added this folder, on the schematic (sch) or the
extraction (pex) of a throw-away cell as above. The files of this folder
but this README have not changed since; the runs have not been remade, and
none of these is a figure of the present cell:

| figure | run | value |
|---|---|---|
| layout | `make gds drc lvs pex` | 592.5 x 70.9 µm; Magic, KLayout and guard-ring DRC 0; netgen "Circuits match uniquely.", port order ok; PEX ran |
| T0 high / low (dc, held, 1.35 µs after EN) | pex, tt_27 ss_-40 ss_85 ff_-40 ff_85, 1.62 to 1.98 V | -5.14 % (ff_-40, 1.62 V) to +3.24 % (ss_85, 1.98 V); limits +8 / -10 % |
| T0 held over T0 tracked (`hold_1v80`) | pex, the same corners | +0.02 to +1.97 % |
| idle current (EN low, gmin 1e-15) | pex, the same corners | 31.8 to 66.7 nA (ff_85); limit 150 nA |
| active current (legs included) | pex, the same corners | 1.22 to 1.29 µA; limit 2.5 µA at tt |
| leg-to-charge ratio | pex, the same corners | 0.33278 to 0.33358 (within 0.15 % of tt 27 °C's 0.33328 at 1.8 V; limit 1 %) |
| sigma of T0 (40 samples, seed 1, held, 120 ns after EN) | sch, tt_27 | 2.37 % (limit 2.4 %); VREF 0.48 %, charge current 2.81 %, legs 1.28 % |
| settle_worst (quiet points) | sch / pex, tt_27 | 0.197 % / 0.245 % (limit 0.078 %) |
| bus intervals after the first, against long after | sch / pex, tt_27 | S 0.125 % / 0.094 %, R 0.247 % / 0.199 % |
| first interval of each bus | sch, tt_27 | S +9.6 %, R +131 % (the stand-in's bus branch, off since EN, starts it late) |
| start-up, fast (1 µs) and slow (1 ms) ramps, to 1 % | sch, ss_-40 | 5.8 ms and 7.5 ms to 1.62 V, 7.6 ms and 5.3 ms to 1.98 V |
| C_VREF (AC, 10 to 100 MHz) | sch / pex, tt_27 | 5.6 pF / 6.4 pF (mostly the VREF diode's gates) |

Two changes tried on the schematic at tt 27 °C, 1.8 V (one-off runs at
commit 5b7bc52, the decks not kept, not remade since), which point at what
would bring the settling in:

- a stand-in that steers below its cascode (the nine units and their
  cascode always joined, two nfet switches W 1 L 0.15 from the cascode's
  drain to the bus or the dummy), so that no inner node of a branch sits
  off: the first intervals came to +0.4 % (S) and +0.13 % (R) of the later
  ones (against +9.6 % and +131 % with `bench/standin.inc`), T0 at points
  more than 15 ns from a bus edge within 0.006 to 0.098 % of its value
  after the conversion;
- that stand-in and 20 pF on PB (a 100 x 100 µm MIM in place of 70 x 70):
  T0 at those points within -0.002 to +0.057 %, inside the 0.078 % share;
  the intervals read on the buses within 0.03 % of each other but for a
  few within 1.2 % short, where the other comparator's switching falls
  near the crossing (the comparator's kickback on VREF).

## Why it is not the cell yet

- Settling: in the runs of 510e102 (the table above) `settle_worst` was
  about three times its share. In those runs the held PB moved with every
  edge of the sources (0.1 to 0.2 mV for about 10 ns with the stand-in's
  switches) and with the first interval of each bus (the stand-in's bus
  branch, off since EN, took charge back from the units' drains for some
  20 ns). Source cells that keep that branch's inner node up and switch
  with less charge, or more capacitance on PB, would bring it in.
- The sigma of T0 (2.37 %, schematic, in the run of 510e102) has no
  margin: in that run the switch-on kick was -12 % of T0 and its spread
  over mismatch added about 1.4 % to the tracked sigma (1.92 %); 20 pF on
  PB would halve that part.
- CI's hour: the comparator's benches instantiate one reference for each
  comparator (8 in `ramp`, 13 in the independent delay deck). With 204
  transistors and some 700 extracted capacitors (at 510e102) a reference,
  4.6 times the extracted devices of the reference cell at a361a2b, the
  ramp bench took 475 s against 124 s and the independent delay deck some
  2100 s against 461 s at commit a361a2b, near the 3000 s hung-simulator
  guard (a loaded machine; the comparator's benches then enabled the
  reference by their own EN edge). At 510e102 the mismatch bench (40
  copies, a transient) took 18 minutes, the start-up bench (four copies,
  20 ms) some 20 minutes of CPU a corner, on a loaded machine. None of
  these times is remade by a command. The comparator's benches have to
  share references (the comparator's redesign issue plans one for two
  comparators) before this cell can replace the present one.
- At commit a361a2b, in the comparator's benches, whose references drive
  the two legs and nothing on PB and PBC, the comparators' active current
  came out 4.7 to 11 % lower than with the cell of that commit and their
  delays 3 to 9 % longer, past the ratchet of the listed ones; in the dc
  bench, with the two sources on PB, the legs read 0.602 µA at tt 27 °C
  (the cell of that commit 0.594 µA). These are one-off runs, not remade
  since, and not the present figures. The likely cause, not checked: the
  replica is sized for two sources and the two legs switching on at EN,
  and without the sources it gives back more charge than was taken, so the
  held PB stands high. A bench that takes its bias from this cell must then
  carry the design load on PB (or the replica must follow the load).
