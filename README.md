# ALNOR

ALNOR is the wireless power receiver of a neural-recording implant: a
13.56 MHz single-stage dual-output regulating voltage doubler on IHP SG13G2.
From the receiver coil it makes VDC1 = 3.0 V and VDC2 = 1.2 V, up to 9 mW in
all (2 mA from VDC1, 2.5 mA from VDC2), with no post-regulator. SP charges
VDC1 in the positive half-cycle when VDC1's window asks for it. SN conducts
as an active diode in every negative half-cycle and then holds on after its
current reverses, which steers VDC2's excess back through the coil to VDC1;
the hold's length is an integrator of VDC2's window. Every decision is
synchronised to the carrier recovered from the coil node. The whole receiver
is simulated at transistor level in ngspice, with its phase controller
running as a synthesised sg13g2 gate netlist in d_cosim.

Both rails regulate at typical, with the logic acting; the corners, the
drawn core and the model are still open (see Results and `signoff/pending`).

## Block diagram

```
          coil (bench): EMF + 270 nH + 0.767 ohm
   AC o-----------------------------------------------o VDC2 (cold end)
      |  C_RX 450 pF (AC-VDC2)                        |
      +--[SP pmos, n-well at VMAX]--o VDC1            CL1 2 nF (VDC1-VDC2)
      +--[SN nmos, hold]--o GND                       CL2 2 nF MIM + 8 nF MOS (VDC2-GND)
      +--[tank clamp, AC-VDC2, EN_P low] (sw_p)       VDC2 clamp 1.28 V (ovp)
      +--[tank shunt 15 ohm, AC-VDC2] (ovp)

VDC1-VDC2 -div1- regcmp -VFB1-+                 +-EN_P--------> acmp_p -> sw_p -> SP
VDC2 -----div2- regcmp -VFB2-+- ctrl (d_cosim)-+-hold[4:0]---> acmp_n -> sw_n -> SN
AC vs VDC2 - clkrec - CLK ---+  TM[1:0]        +-S_OVP-------> ovp tank shunt
VDC1, VDC2 - startup - FP_N, RSTN    fp_req <--+  TEST pin
vmax_sel: VMAX = max(AC, VDC1)   vmin_sel: VMIN = min(AC, GND)   bias: 5 uA mirrors
```

One block a file in `ip/` (ports and levels in `doc/interfaces.md`):
sw_p, sw_n, acmp_p, acmp_n (the core, `ip/core.spice`), vmax_sel, vmin_sel,
regcmp, div1, div2, clkrec, startup, ovp, cl2, bias, ctrl_io (the
controller's d_cosim interface with sg13g2 buffers on VDC2), and the top
`ip/alnor.spice`. The controller is `rtl/ctrl.sv`.

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of this
repository, 2026-12-21 (02:13 to 03:19), on the **schematic** (no layout is
drawn yet). Its sign-off verdict was SIGNOFF FAIL for one reason: the
stress deck at tt stopped on 'timestep too small', so the row fp_hold had
no tt figure and was not yet in `signoff/pending`. That row now stands there
with the reason, and the list matches the run's failing items one for one;
nothing in the circuits, benches or measurements changed after the run.
Worst value over the row's corners (tt, slow_cold, fast_hot), 'at' cases
and mismatch samples; "no value" counts the runs that gave none.

| row | limit | figure (schematic) | state |
|---|---|---|---|
| function_tt | rail error <= 5 % | 0.66 % at tt (VDC1 2.991 V, VDC2 1.208 V) | met |
| function | <= 5 % | 0.66 % tt, 5.48 % slow_cold (VDC1 2.836 V); fast_hot not settled | pending |
| pce | >= 70 % | 73.6 % tt (73.6 to 73.9 % over samples), 76.7 to 78.4 % slow_cold, 56.9 % fast_hot | pending |
| pce_stretch | >= 80 % (stretch) | 73.6 % at tt | stretch, gates nothing |
| vdc1_accuracy | <= 5 % | up to 7.8 % (fast_hot, VIN 2.4, 0.5 / 2.5 mA); 32 of 48 runs no value | pending |
| vdc2_accuracy | <= 5 % | at most 1.6 %; 32 of 48 runs no value | pending |
| xreg_vdc1 | <= 50 mV | 12 to 92 mV in three runs; nine refused or stopped | pending |
| xreg_vdc2 | <= 25 mV | 3 to 23 mV in three runs; nine refused or stopped | pending |
| recovery | <= 6 us | 4.0 to 6.4 us at tt and fast_hot; slow_cold still out at 6.6 us | pending |
| thresholds | <= 3 % | 1.91 % (slow_cold, 30 runs with mismatch) | met |
| iq | <= 260 uA | 142.2 uA (tt, three samples from 137.3) | met |
| device_voltage | <= 3.6 V | 4.22 to 4.54 V (passive doubling: AC to -1.2 V) | pending |
| vdc2_max | <= 1.32 V | 1.34 to 1.41 V (stress walk) | pending |
| stability | >= 45 deg | the bench is not built | pending |
| bias_startup | <= 2 us | 0 us (settled before the rail reached 90 %) | met |
| model_pce, model_startup | <= 4 pts, <= 20 us | the model is not built | pending |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknown outputs (Icarus, RTL and gates) | met |
| flow_setup, flow_hold, flow_route | | the flow is not built | pending |
| vdc2_min (project) | >= 1.08 V | 1.133 V where measured; 32 of 48 runs no value | pending |
| fp_hold (project) | 0 resets | 0 at slow_cold and fast_hot; the tt run stopped | pending |
| div_thresholds (project) | <= 3 % | 0.86 % (tt, three samples) | met |
| vdc2_max_fp (project) | <= 1.32 V | 1.427 V (one of three samples ran) | pending |
| fault div1_unit_slip | caught | caught by div_thresholds (5.5 to 7.1 % with the slip) | met |

Every whole-receiver run also prints SN's charges per conduction, the hold
code's range, AC's minimum and VDC2's band. At tt, full load: SN carries
0.68 nC forward and 0.31 nC back per conduction, the hold code moves between
17 and 22, AC's minimum is -0.167 V and VDC2 stays between 1.179 and
1.252 V. `doc/function_tt.png` shows that run.

![whole receiver at tt](doc/function_tt.png)

The steering hold makes the split between the rails at typical (doc/notes.md
2 and 5). What is open is mostly at the corners and at light VDC1 load with
strong input, where SP's clamp mode feeds VDC1 in skipped periods and VDC1
relaxes against the AC clamp; the solver stops in that relaxation too
(doc/notes.md 6 and 7).

## Tools

- **signoff** (`signoff help`) is the project's sign-off command. It is
  needed to judge the design; this project does not provide it. Its last
  line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN
  means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 models (OSDI PSP) and its XSPICE d_cosim
  with Icarus Verilog; Yosys (synthesis onto sg13g2_stdcell); Python 3 with
  NumPy (the benches' measurements, `bench/rxmeas.py`); pytest, which
  `make test` installs into a venv under `build/`; tclsh for the study.
- The kit in `$PDK_ROOT/ihp-sg13g2` (`/opt/pdk` by default).

## Commands

Build and run the main bench (the whole receiver at typical, full load):

    make build && make sim BENCH=function CORNER=tt

Run the tests (the measurements' known-answer tests, the link's reference
case in ngspice, and the controller's benches in Icarus):

    make test

Sign off every configuration, as CI does (`.ci/run` also installs what it
needs and prints `signoff/pending`):

    make signoff

`make study` runs the idealised steering-hold study of `doc/notes.md`
(twelve cases, six at a time); `model/study/sweep.sh` runs the first cut's
trade study.

## CI time table

From the same clean-clone run (`tools/ci_times.py` on its run folders): the
whole `.ci/run` took 3,940 s on 8 cores, 477 CPU-minutes in all (the shell's
`time`), build and tests 22 s. Each simulation is one ngspice thread, so the
sum of run times stands for CPU time. The whole receiver costs 1.7 to 1.9
CPU-minutes per simulated microsecond, where the aim is 0.45: CI is over its
30-minute aim, and on a 2-core machine it would not fit in 120 minutes
(doc/notes.md 6). Runs that stopped are left out of the sums.

| bench (rows) | runs | simulated (us) | sum of run times (min) | per simulated us (min) | longest run (min) | first start to last end (min) |
|---|---|---|---|---|---|---|
| function (function_tt, function) | 3 | 4.4 | 8.1 | 1.85 | 2.8 | 2.8 |
| pce (pce, pce_stretch) | 10 | 14.6 | 26.5 | 1.82 | 2.9 | 5.5 |
| rails (vdc1_accuracy, vdc2_accuracy, vdc2_min) | 44 of 48 | 64.2 | 118.7 | 1.85 | 3.8 | 17.8 |
| xreg (xreg_vdc1, xreg_vdc2) | 9 of 12 | 112.7 | 195.1 | 1.73 | 23.7 | 44.1 |
| recovery | 6 | 39.6 | 74.9 | 1.89 | 13.4 | 15.6 |
| stress (device_voltage, vdc2_max, fp_hold) | 2 of 3 | 13.2 | 14.4 | 1.09 | 7.4 | 7.4 |
| fpclamp (vdc2_max_fp) | 1 of 3 | 2.5 | 3.2 | 1.30 | 3.2 | 3.2 |
| thresholds | 30 | 300.0 | 11.9 | 0.04 | 0.6 | 3.7 |
| iq | 3 | 9.0 | 0.6 | 0.07 | 0.2 | 0.3 |
| bias (bias_startup) | 3 | 30.0 | 0.2 | 0.01 | 0.1 | 0.1 |
| divthr (div_thresholds) | 3 | 240.0 | 0.4 | 0.00 | 0.1 | 0.2 |
| logic (logic_bench, logic_reset; Icarus) | 1 | | under 0.2 | | | |

## Documents

- `doc/notes.md`: the link budget, the steering-hold study and its table,
  the VDC2 band, the first cut's trade study, the function_tt attempts, the
  simulation cost, and every design failure met with its cause and fix.
- `doc/design_review.rst`: the review table, one row for each finding and
  case, with the test or run that covers it.
- `doc/interfaces.md`: the blocks' ports, levels and modes.
- `model/study/`: the idealised steering-hold study (`make study`).
