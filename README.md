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

Both rails regulate at typical, with the logic acting. A real-number model
of the receiver (`model/alnor_model.sv`) tracks the transistors' PCE within
4 points at every corner, and the controller goes through the kit's
OpenROAD flow to a routed block. The corners, loop stability and the drawn
core are still open (see Results and `signoff/pending`).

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
repository, 2026-12-21 (12:24 to 12:54, commit cd2c5fe), on the
**schematic** (no layout is drawn yet), the model rows on the model. It
ended SIGNOFF OPEN: everything that failed stands in `signoff/pending`, and
both planted faults were caught. Worst value over the row's corners (tt,
slow_cold, fast_hot), 'at' cases and mismatch samples; "no value" counts the
runs that gave none, on the solver's 'timestep too small' (21 of the 85
coil-fed runs, doc/notes.md 6) or on the drift check of the steady decks.

| row | limit | figure (schematic) | state |
|---|---|---|---|
| function_tt | rail error <= 5 % | 0.73 % at tt (VDC1 2.978 V, VDC2 1.205 V) | met |
| function | <= 5 % | 0.73 % tt, 2.40 % fast_hot, 5.79 % slow_cold (VDC1 2.826 V) | pending |
| pce | >= 70 % | 73.4 to 73.9 % tt (one sample stopped), 76.3 to 76.9 % slow_cold, 55.9 to 57.1 % fast_hot | pending |
| pce_stretch | >= 80 % (stretch) | 73.9 % at tt | stretch, gates nothing |
| vdc1_accuracy | <= 5 % | up to 7.3 % (fast_hot, VIN 2.0, full load: VDC1 2.781 V); 19 of 48 runs no value (8 stopped, 11 not settled) | pending |
| vdc2_accuracy | <= 5 % | at most 2.9 %; 19 of 48 runs no value | pending |
| xreg_vdc1 | <= 50 mV | 21 to 33 mV in the three runs that finished (fast_hot); nine stopped | pending |
| xreg_vdc2 | <= 25 mV | 1.7 to 5.7 mV in the same three runs | pending |
| recovery | <= 6 us | 3.4 us tt, 3.9 us fast_hot; slow_cold still out at 6.6 us; two runs stopped | pending |
| thresholds | <= 3 % | 2.61 % (slow_cold, 30 runs with mismatch) | met |
| iq | <= 260 uA | 142.2 uA (tt, three samples from 138.0) | met |
| device_voltage | <= 3.6 V | 4.36 V tt, 4.43 V slow_cold (passive doubling: AC to -1.17 V); fast_hot stopped | pending |
| vdc2_max | <= 1.32 V | 1.38 V tt, 1.42 V slow_cold (stress walk); fast_hot stopped | pending |
| stability | >= 45 deg | -34.2 deg (VDC2 clamp at slow_cold; -29.9 tt, -11.4 fast_hot); acmp_p's reference 49.5 deg | pending |
| bias_startup | <= 2 us | 0 us (settled before the rail reached 90 %) | met |
| model_pce | <= 4 pts | 3.03 pts fast_hot, 0.45 tt, 0.14 slow_cold (model 54.1 / 74.3 / 76.8 %) | met (model) |
| model_startup | <= 20 us | 4.35 us tt, 3.61 us fast_hot; at slow_cold the model's VDC1 stays 5.1 % low | pending (model) |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknown outputs (Icarus, RTL and gates) | met |
| flow_setup, flow_hold, flow_route | >= 0 ns, >= 0 ns, 0 | 3.79 ns setup (slow), 0.12 ns hold (fast), 0 router violations (routed block) | met |
| vdc2_min (project) | >= 1.08 V | 1.130 V where measured; 19 of 48 runs no value | pending |
| fp_hold (project) | 0 resets | 0 at tt and slow_cold; the fast_hot run stopped | pending |
| div_thresholds (project) | <= 3 % | 0.86 % (tt, three samples) | met |
| vdc2_max_fp (project) | <= 1.32 V | 1.312 to 1.433 V over three samples | pending |
| fault div1_unit_slip | caught | caught by div_thresholds | met |
| fault test_mux_swap | caught | caught by logic_bench | met |

Every whole-receiver run also prints SN's charges per conduction, the hold
code's range, AC's minimum and VDC2's band. At tt, full load: SN carries
0.68 nC forward and 0.33 nC back per conduction, the hold code moves between
17 and 23, AC's minimum is -0.167 V and VDC2 stays between 1.173 and
1.251 V. `doc/function_tt.png` shows that run.

![whole receiver at tt](doc/function_tt.png)

The steering hold makes the split between the rails at typical (doc/notes.md
2 and 5). With EN_P low, SP now stays off and a clamp from AC to VDC2 limits
the free lobe, so VDC1 no longer climbs at light VDC1 load (doc/notes.md 7).
What is open is mostly at the corners, the VDC2 clamp's unstable loop
(doc/notes.md 10), and the solver's stops on 'timestep too small', which
took the figures of 21 of the 85 coil-fed runs. The stops come with the
controller's digital activity (doc/notes.md 6).

## Tools

- **signoff** (`signoff help`) is the project's sign-off command. It is
  needed to judge the design; this project does not provide it. Its last
  line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN
  means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 models (OSDI PSP) and its XSPICE d_cosim
  with Icarus Verilog; Yosys (synthesis onto sg13g2_stdcell); Python 3 with
  NumPy (the benches' measurements, `bench/rxmeas.py`); pytest, which
  `make test` installs into a venv under `build/`; tclsh for the study.
- OpenROAD-flow-scripts in `$FLOW_HOME` (`/opt/orfs/flow`) with OpenROAD,
  for the controller's routed block (`make flow`, about 3 to 4 minutes on
  two threads, output in `build/flow`).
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

After a change to the core, `signoff sim signoff/alnor.toml function pce
rails -j 8` followed by `tools/preset_cal.py build/signoff/alnor.sim.function+pce+rails >
bench/op_preset.inc` regenerates the steady-state decks' starting points,
and `tools/preset_cal.py --nodesets build/signoff/alnor.sim.function+pce+rails >
bench/op_nodeset.inc` their operating-point guesses (doc/notes.md 6).

`make flow` runs the controller through the stock ORFS flow and prints its
routed timing and router violations. `signoff sim signoff/alnor.toml model
--corner tt` characterises the blocks at that corner, runs the model and the
transistor-level PCE deck, and prints the model's PCE error and start-up
time.

`make study` runs the idealised steering-hold study of `doc/notes.md`
(twelve cases, six at a time); `model/study/sweep.sh` runs the first cut's
trade study.

## CI time table

From the same clean-clone run (`tools/ci_times.py` on its run folders, the
command benches from their logs): the whole `.ci/run` took 1,784 s on 8
cores, 223 CPU-minutes in all (the shell's `time`), build and tests 37 s.
Each simulation is one ngspice thread, so the sum of run times stands for
CPU time; the flow runs on up to two threads. The coil-fed receiver costs
0.9 to 1.1 CPU-minutes per simulated microsecond (the aim is 0.45). Runs
that stopped are left out of the sums: had every run finished, about 310
CPU-minutes would be needed, which is over the 200 budget and would not fit
120 minutes on a 2-core machine (doc/notes.md 6).

| bench (rows) | runs | simulated (us) | sum of run times (min) | per simulated us (min) | longest run (min) | first start to last end (min) |
|---|---|---|---|---|---|---|
| function (function_tt, function) | 3 | 3.7 | 4.0 | 1.08 | 1.5 | 1.5 |
| pce (pce, pce_stretch) | 9 of 10 | 11.1 | 12.7 | 1.14 | 1.6 | 2.9 |
| rails (vdc1_accuracy, vdc2_accuracy, vdc2_min) | 40 of 48 | 49.5 | 52.7 | 1.06 | 1.6 | 8.4 |
| xreg (xreg_vdc1, xreg_vdc2) | 3 of 12 | 37.6 | 34.6 | 0.92 | 11.8 | 12.3 |
| recovery | 4 of 6 | 26.4 | 24.7 | 0.94 | 6.6 | 10.6 |
| stress (device_voltage, vdc2_max, fp_hold) | 2 of 3 | 13.2 | 8.1 | 0.62 | 4.3 | 4.3 |
| fpclamp (vdc2_max_fp; trtol 1) | 3 | 7.5 | 8.2 | 1.09 | 2.8 | 2.8 |
| stability (AC analyses) | 3 | | 7.6 | | 3.0 | 3.1 |
| model (model_pce, model_startup; block decks, Icarus, one pce run) | 3 | | 7.6 | | 2.6 | 2.6 |
| flow (flow_setup, flow_hold, flow_route; ORFS, two threads) | 1 | | 3.3 wall | | 3.3 | 3.3 |
| thresholds | 30 | 300.0 | 13.7 | 0.05 | 0.9 | 5.0 |
| iq | 3 | 9.0 | 0.5 | 0.06 | 0.2 | 0.3 |
| bias (bias_startup) | 3 | 30.0 | 0.1 | 0.00 | 0.0 | 0.1 |
| divthr (div_thresholds) | 3 | 240.0 | 0.3 | 0.00 | 0.1 | 0.3 |
| logic (logic_bench, logic_reset; Icarus) | 1 | | under 0.1 | | | |

## Documents

- `doc/notes.md`: the link budget, the steering-hold study and its table,
  the VDC2 band, the first cut's trade study, the function_tt attempts, the
  simulation cost, and every design failure met with its cause and fix.
- `doc/design_review.rst`: the review table, one row for each finding and
  case, with the test or run that covers it.
- `doc/interfaces.md`: the blocks' ports, levels and modes.
- `model/alnor_model.sv`, `model/bench.py`: the real-number model and the
  bench that characterises its parameters (doc/notes.md 9).
- `flow/`: the controller's ORFS configuration, constraints and script
  (doc/notes.md 8).
- `model/study/`: the idealised steering-hold study (`make study`).
