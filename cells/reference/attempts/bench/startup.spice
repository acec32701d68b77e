* startup: the reference from a VDD ramp to its operating point, EN low.
* Four copies of the cell in one run, each on a supply of its own: ramps of
* 1 us (fast) and 1 ms (slow) from 0 V to 1.62 and to 1.98 V (the supply's
* ends; 1.8 V is not run here, for the run's cost). Each copy's
* figure is T0 = VREF x Cu / the current of a copy of the stand-in whose
* gates follow that cell's PB and PBC through ideal voltage-controlled
* sources (always on, its output at VREF / 2: the charge current the tracked
* lines would give), against the same reading at the operating point of that
* supply (.op with the supplies at their final values, before the run).
* Figures, for R = fast, slow and S = 1v62, 1v98:
*   startup_R_S  the time from the end of the ramp to the last moment T0 is
*                more than 1 % from its operating-point value (0 if never
*                after the ramp's end).
* A copy that is not within 0.1 % of its operating point 20 ms after the
* start (a core resting in a wrong state, or one too slow for the datasheet)
* prints an ERROR line and no figure: the run fails. (Measured on the
* schematic, one copy a run: within 1 % 5.8 ms after a fast ramp to 1.62 V
* at ss -40 C, 8.2 ms to 1.8 V at tt 27 C, 9.1 ms to 1.98 V at ff 85 C;
* within 0.1 % by 9.9, 12.9 and 14.2 ms.) The core is slow at its 35 nA: it
* charges the held lines' 10 pF capacitors while EN is low.
.option method=gear
.option gmin=1e-15
.param tf=1u ts=1m
.include @CELLS@/reference_th/bench/standin.inc
.subckt suprobe EN VREF PB PBC VDD OUT
* one copy of the cell with its comparator-leg loads and the tracking copy
XREF EN VREF PB PBC ia ib VDD 0 reference_th
XDA ia ia 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XDB ib ib 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
EPB pbx 0 PB 0 1
EPC pbcx 0 PBC 0 1
BOX ox 0 V = v(VREF) / 2
XSX pbx pbcx 0 VDD VDD ox ox OUT VDD standin
.ends suprobe
* supplies: a DC part (altered to the final value for the operating point)
* in series with the ramp (0 V at the operating point)
VF1D f1 f1r 0
VF1R f1r 0 PWL(0 0 {tf} 1.62)
VF3D f3 f3r 0
VF3R f3r 0 PWL(0 0 {tf} 1.98)
VS1D s1 s1r 0
VS1R s1r 0 PWL(0 0 {ts} 1.62)
VS3D s3 s3r 0
VS3R s3r 0 PWL(0 0 {ts} 1.98)
* the tracking copies' currents, read between OUT and their supply
VIF1 f1 of1 0
VIF3 f3 of3 0
VIS1 s1 os1 0
VIS3 s3 os3 0
XF1 0 vf1 pf1 pcf1 f1 of1 suprobe
XF3 0 vf3 pf3 pcf3 f3 of3 suprobe
XS1 0 vs1 ps1 pcs1 s1 os1 suprobe
XS3 0 vs3 ps3 pcs3 s3 os3 suprobe
.control
alter VF1D dc=1.62
alter VF3D dc=1.98
alter VS1D dc=1.62
alter VS3D dc=1.98
op
let o1 = v(vf1) * @CU@ / i(VIF1)
set op1 = "$&o1"
let o3 = v(vf3) * @CU@ / i(VIF3)
set op3 = "$&o3"
let o4 = v(vs1) * @CU@ / i(VIS1)
set op4 = "$&o4"
let o6 = v(vs3) * @CU@ / i(VIS3)
set op6 = "$&o6"
alter VF1D dc=0
alter VF3D dc=0
alter VS1D dc=0
alter VS3D dc=0
tran 10n 20m 0 20u
let e1 = abs(v(vf1) * @CU@ / (abs(i(VIF1)) + 1e-15) / $op1 - 1)
let e3 = abs(v(vf3) * @CU@ / (abs(i(VIF3)) + 1e-15) / $op3 - 1)
let e4 = abs(v(vs1) * @CU@ / (abs(i(VIS1)) + 1e-15) / $op4 - 1)
let e6 = abs(v(vs3) * @CU@ / (abs(i(VIS3)) + 1e-15) / $op6 - 1)
* the fast ramp to 1.62 V, from its end (1u)
meas tran ee1 find e1 at=20m
if ee1 gt 1e-3
  echo "ERROR: the fast ramp to 1.62 V leaves T0 $&ee1 from its operating point at 20 ms"
else
  meas tran mx max e1 from=1u to=20m
  if mx gt 0.01
    meas tran tx when e1=0.01 cross=LAST from=1u to=20m
    let t = tx - 1e-6
  else
    let t = 0
  end
  echo "RESULT startup_fast_1v62 $&t"
end
* the fast ramp to 1.98 V, from its end (1u)
meas tran ee3 find e3 at=20m
if ee3 gt 1e-3
  echo "ERROR: the fast ramp to 1.98 V leaves T0 $&ee3 from its operating point at 20 ms"
else
  meas tran mx max e3 from=1u to=20m
  if mx gt 0.01
    meas tran tx when e3=0.01 cross=LAST from=1u to=20m
    let t = tx - 1e-6
  else
    let t = 0
  end
  echo "RESULT startup_fast_1v98 $&t"
end
* the slow ramp to 1.62 V, from its end (1m)
meas tran ee4 find e4 at=20m
if ee4 gt 1e-3
  echo "ERROR: the slow ramp to 1.62 V leaves T0 $&ee4 from its operating point at 20 ms"
else
  meas tran mx max e4 from=1m to=20m
  if mx gt 0.01
    meas tran tx when e4=0.01 cross=LAST from=1m to=20m
    let t = tx - 1e-3
  else
    let t = 0
  end
  echo "RESULT startup_slow_1v62 $&t"
end
* the slow ramp to 1.98 V, from its end (1m)
meas tran ee6 find e6 at=20m
if ee6 gt 1e-3
  echo "ERROR: the slow ramp to 1.98 V leaves T0 $&ee6 from its operating point at 20 ms"
else
  meas tran mx max e6 from=1m to=20m
  if mx gt 0.01
    meas tran tx when e6=0.01 cross=LAST from=1m to=20m
    let t = tx - 1e-3
  else
    let t = 0
  end
  echo "RESULT startup_slow_1v98 $&t"
end
.endc
.end
