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
      +--[tank shunt 15 ohm, AC-VDC2] (ovp)           VDC2 clamp 1.28 V (ovp)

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

Every figure below comes from one run: `.ci/run` on a clean clone, 2026-12-20
(sign-off from 19:27 to 20:39), on the **schematic** (no layout is drawn
yet). The verdict of that run was **SIGNOFF OPEN**: 8 of 24 rows met, every
other row listed in `signoff/pending` with its reason. Worst value over the
row's corners (tt, slow_cold, fast_hot), 'at' cases and mismatch samples.

| row | limit | figure (schematic) | state |
|---|---|---|---|
| function_tt | rail error <= 5 % | 9.66 % at tt (VDC1 2.71 V, VDC2 1.21 V) | unmet |
| function | <= 5 % | 9.66 % (tt); 9.32 % slow_cold; 4.35 % fast_hot | unmet |
| pce | >= 70 % | 63.6 % (tt), 48.1 % (fast_hot), 78.4 % (slow_cold, one sample; two held in reset) | unmet |
| pce_stretch | >= 80 % (stretch) | 64.5 % at tt | stretch, gates nothing |
| vdc1_accuracy | <= 5 % | 12.6 % (slow_cold, VIN 2.0, 2 mA / 0.5 mA); two runs without value | unmet |
| vdc2_accuracy | <= 5 % | 8.2 % (slow_cold, VIN 2.0, 0.5 mA / 2.5 mA); two runs without value | unmet |
| xreg_vdc1 | <= 50 mV | 83 mV at slow_cold; 7 to 21 mV at tt and fast_hot | unmet |
| xreg_vdc2 | <= 25 mV | 10.3 mV (fast_hot) | met |
| recovery | <= 6 us | VDC1 never within 5 % in five of six runs; 1.5 us in one fast_hot sample | unmet |
| thresholds | <= 3 % | 2.13 % (fast_hot, 30 runs with mismatch) | met |
| iq | <= 260 uA | 176.6 uA (tt, three samples from 166.2) | met |
| device_voltage | <= 3.6 V | 4.25 V (fast_hot, stress walk, forced passive) | unmet |
| vdc2_max | <= 1.32 V | 1.64 V (slow_cold, stress walk) | unmet |
| bias_startup | <= 2 us | 0 us (current settled before the rail reached 90 %) | met |
| model_pce, model_startup | <= 4 pts, <= 20 us | the model is not built | unmet |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknown outputs (Icarus) | met |
| flow_setup, flow_hold, flow_route | | the flow is not built | unmet |
| vdc2_min (project) | >= 1.08 V | 0.94 V (fast_hot, VIN 2.0) | unmet |
| fp_hold (project) | 0 resets | 0 at every corner | met |
| div_thresholds (project) | <= 3 % | 1.05 % (tt, three samples) | met |
| vdc2_max_fp (project) | <= 1.32 V | 1.43 V (tt, one of three samples) | unmet |
| fault div1_unit_slip | caught | caught by div_thresholds | met |

The main open problem is the split between the rails: the coil holds the
tank's voltage at zero mean, so VDC1 settles near 2.2 times VDC2 where the
targets need 2.5, and the windows cannot shift that ratio (docs/notes.md,
sections 3 and 4). `docs/function_tt.png` shows the whole receiver at tt
(bench function of the same CI run, schematic; the grey band is the
measured window).

![whole receiver at tt](docs/function_tt.png)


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
sign-off took 4,285 s of the run's 4,310 s, on 8 cores with eight
simulations at a time. That is far over the 30 minutes CI aims at; a
whole-receiver simulation costs 1.5 to 2 CPU-minutes per simulated
microsecond (R13), and xreg's 23 us and the 48 rails cases dominate. On a
2-core machine the same run would not fit CI's 120 minutes.

| bench (rows) | runs | sum of run times (min) | longest run (min) | first start to last end (min) |
|---|---|---|---|---|
| function (function_tt, function) | 3 | 11.2 | 4.1 | 4.1 |
| pce (pce, pce_stretch) | 10 | 37.5 | 4.5 | 8.0 |
| rails (vdc1_accuracy, vdc2_accuracy, vdc2_min) | 48 | 159.5 | 4.3 | 23.3 |
| recovery | 6 | 58.9 | 11.9 | 30.0 |
| xreg (xreg_vdc1, xreg_vdc2) | 6 | 213.4 | 37.4 | 37.6 |
| thresholds | 30 | 15.9 | 0.9 | 6.1 |
| iq | 3 | 0.4 | 0.1 | 0.2 |
| stress (device_voltage, vdc2_max, fp_hold) | 3 | 26.5 | 9.4 | 9.5 |
| bias (bias_startup) | 3 | 0.1 | 0.0 | 0.1 |
| divthr (div_thresholds) | 3 | 0.3 | 0.1 | 0.1 |
| fpclamp (vdc2_max_fp) | 3 | 9.6 | 3.6 | 3.6 |
| logic (logic_bench, logic_reset; Icarus, not in the tool's table) | 1 | under 0.2 | | |
| fault div1_unit_slip (div_thresholds again) | | | | 5 s in all |

Build and tests before the sign-off took 18 s.

## Documents

- `doc/notes.md`: the link budget, the steering-hold study and its table,
  the VDC2 band, the first cut's trade study, the function_tt attempts, the
  simulation cost, and every design failure met with its cause and fix.
- `doc/design_review.rst`: the review table, one row for each finding and
  case, with the test or run that covers it.
- `doc/interfaces.md`: the blocks' ports, levels and modes.
- `model/study/`: the idealised steering-hold study (`make study`).
