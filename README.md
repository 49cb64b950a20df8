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

Both rails regulate at typical, with the logic acting. SP fires once a
positive half and takes its turn-off charge from VDC1, so it no longer
conducts back at fast_hot. A real-number model of the receiver
(`model/alnor_model.sv`) tracks the transistors' PCE within 1 point at every
corner, and the controller goes through the kit's OpenROAD flow to a routed
block. The corners, the solver's stops, loop stability and the drawn core
are still open (see Results and `signoff/pending`).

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
repository, 2026-12-21 (21:06 to 21:19, commit ae5a7d9), on the
**schematic** (no layout is drawn yet), the model rows on the model. It
ended SIGNOFF OPEN: everything that failed stands in `signoff/pending`, and
both planted faults were caught. Worst value over the row's corners (tt,
slow_cold, fast_hot), 'at' cases and mismatch samples. "No value" counts the
runs that gave none: 29 of the 85 coil-fed runs stopped on the solver's
'timestep too small' (doc/notes.md 6) and 19 more were refused by the drift
check of the steady decks.

| row | limit | figure (schematic) | state |
|---|---|---|---|
| function_tt | rail error <= 5 % | 0.88 % at tt (VDC1 2.974 V, VDC2 1.207 V) | met |
| function | <= 5 % | 0.88 % tt, 2.20 % fast_hot, 6.07 % slow_cold (VDC1 2.818 V) | pending |
| pce | >= 70 % | 72.3 to 73.1 % tt, 74.3 to 76.7 % slow_cold, 53.7 % fast_hot (one sample stopped, one not settled) | pending |
| pce_stretch | >= 80 % (stretch) | 73.1 % at tt | stretch, gates nothing |
| vdc1_accuracy, vdc2_accuracy, vdc2_min | <= 5 %, <= 5 %, >= 1.08 V | 28 of 48 runs no value (10 stopped, 18 not settled) | pending |
| xreg_vdc1, xreg_vdc2 | <= 50 mV, <= 25 mV | no value in 12 runs (10 stopped, 2 out of regulation before the step) | pending |
| recovery | <= 6 us | 4.20 us at tt; five runs stopped | pending |
| thresholds | <= 3 % | 2.55 % (fast_hot, 30 runs with mismatch) | met |
| iq | <= 260 uA | 148.6 uA (tt, three samples from 133.8) | met |
| device_voltage | <= 3.6 V | 4.43 V slow_cold (passive doubling); tt and fast_hot stopped | pending |
| vdc2_max | <= 1.32 V | 1.388 V slow_cold (stress walk); tt and fast_hot stopped | pending |
| stability | >= 45 deg | -34.2 deg (VDC2 clamp at slow_cold; -29.9 tt, -11.4 fast_hot) | pending |
| bias_startup | <= 2 us | 0 us (settled before the rail reached 90 %) | met |
| model_pce | <= 4 pts | 0.74 pts slow_cold, 0.51 fast_hot, 0.25 tt | met (model) |
| model_startup | <= 20 us | 4.35 us tt, 3.61 us fast_hot; at slow_cold the model's VDC1 stays below 5 % | pending (model) |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknown outputs (Icarus, RTL and gates) | met |
| flow_setup, flow_hold, flow_route | >= 0 ns, >= 0 ns, 0 | 3.79 ns setup (slow), 0.12 ns hold (fast), 0 router violations (routed block) | met |
| fp_hold (project) | 0 resets | 0 at slow_cold; tt and fast_hot stopped | pending |
| div_thresholds (project) | <= 3 % | 0.86 % (tt, three samples) | met |
| vdc2_max_fp (project) | <= 1.32 V | 1.323 and 1.337 V, one sample stopped | pending |
| fault div1_unit_slip | caught | caught by div_thresholds | met |
| fault test_mux_swap | caught | caught by logic_bench | met |

Every whole-receiver run also prints SN's and SP's charges per period, the
hold code's range, AC's minimum, the lowest VMAX - VDC1, the highest
selected hold plate and VDC2's band; pce adds its loss breakdown. At tt,
full load: SN carries 0.68 nC forward and 0.31 nC back, SP 0.174 nC forward
and 0.0002 nC back, VMAX stays within 53 mV of VDC1, and of the 12.2 mW
taken in SP loses 0.47 mW, SN 1.57 mW, the quiet supplies 0.17 mW and the
rest 1.08 mW. At fast_hot (function) SN carries 0.81 / 0.44 nC, SP 0.187 /
0.0001 nC, VMAX stays within 62 mV of VDC1, AC's minimum is -0.205 V and VDC2
spans 1.167 to 1.264 V; at slow_cold the same figures are 0.59 / 0.24 nC,
0.161 / 0.0002 nC, 44 mV, -0.144 V and 1.177 to 1.246 V. The highest
selected hold plate still reaches 1.7 to 2.0 V (acmp_n's rework that held it
below 0.4 V is not in, doc/notes.md 12). `doc/function_tt.png` shows an
earlier run of the same deck.

![whole receiver at tt](doc/function_tt.png)

The steering hold makes the split between the rails at typical (doc/notes.md
2 and 5). What is open is mostly at the corners (the C_RX bank is not
built, and with SP repaired fast_hot has power to spare), the VDC2 clamp's
unstable loop (doc/notes.md 10), the hold loop's cycling at light loads,
and the solver's stops, which are NaNs kept once an iterate has flung a
node to kilovolts (doc/notes.md 6).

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

From the same clean-clone run (`tools/ci_times.py` on its run folders): the
whole `.ci/run` took 738 s on 8 cores and 89 CPU-minutes (the shell's
`time`), build and tests 15 s. Each simulation is one ngspice thread, so
the sum of run times stands for CPU time. Runs that stopped are left out of
the sums, and they are why the run was this short: xreg lost ten of its
twelve 12.5 us runs. The finished coil-fed runs cost 0.32 to 0.47
CPU-minutes per simulated microsecond, against 0.9 to 1.1 for the same
decks in the runs of the morning; the machine's speed varies that much
between runs, so this is not yet a result of the circuit (signoff/pending,
ci_budget).

| bench (rows) | runs | stopped | simulated (us) | sum of run times (min) | per simulated us (min) | longest run (min) | first start to last end (min) |
|---|---|---|---|---|---|---|---|
| xreg (xreg_vdc1, xreg_vdc2) | 2 of 12 | 10 | 25.0 | 9.4 | 0.38 | 4.9 | 5.9 |
| recovery | 1 of 6 | 5 | 6.6 | 2.8 | 0.42 | 2.8 | 2.8 |
| stress (device_voltage, vdc2_max, fp_hold) | 1 of 3 | 2 | 6.6 | 2.1 | 0.32 | 2.1 | 2.1 |
| rails (vdc1_accuracy, vdc2_accuracy, vdc2_min) | 38 of 48 | 10 | 47.0 | 18.9 | 0.40 | 0.6 | 3.4 |
| pce (pce, pce_stretch) | 9 of 10 | 1 | 11.1 | 5.2 | 0.47 | 0.7 | 1.2 |
| function (function_tt, function) | 3 | 0 | 3.7 | 1.7 | 0.45 | 0.6 | 0.6 |
| fpclamp (vdc2_max_fp; trtol 1) | 2 of 3 | 1 | 5.0 | 3.0 | 0.60 | 1.5 | 1.7 |
| stability (AC analyses) | 3 | 0 | | 4.0 | | 1.7 | 1.7 |
| thresholds | 30 | 0 | 300.0 | 7.7 | 0.03 | 0.5 | 1.6 |
| iq | 3 | 0 | 9.0 | 0.2 | 0.03 | 0.1 | 0.1 |
| bias (bias_startup) | 3 | 0 | 30.0 | 0.1 | 0.00 | 0.0 | 0.1 |
| divthr (div_thresholds) | 3 | 0 | 240.0 | 0.1 | 0.00 | 0.0 | 0.1 |
| model, flow, logic (command benches) | 3, 1, 1 | | | not in the table | | | |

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
