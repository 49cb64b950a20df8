# ALNOR

ALNOR is the wireless power receiver of a neural-recording implant: a
13.56 MHz single-stage dual-output regulating voltage doubler on IHP SG13G2.
From the receiver coil it makes VDC1 = 3.0 V and VDC2 = 1.2 V, up to 9 mW in
all (2 mA from VDC1, 2.5 mA from VDC2), with no post-regulator. Two
hysteresis windows, one per rail, enable the two power switches period by
period (parallel pulse-frequency modulation), every phase change synchronised
to the carrier recovered from the coil node. The whole receiver is simulated
at transistor level in ngspice, with its phase controller running as a
synthesised sg13g2 gate netlist in d_cosim.

This is a first cut: every block exists as transistors and the receiver runs
end to end, but most of the specification's rows are not met yet (see
Results and `signoff/pending`).

## Block diagram

```
          coil (bench): EMF + 270 nH + 0.767 ohm
   AC o-----------------------------------------------o VDC2 (cold end)
      |  C_RX 510 pF (AC-VDC2)                        |
      +--[SP pmos, n-well at VMAX]--o VDC1            CL1 2 nF (VDC1-VDC2)
      +--[SN nmos]--o GND                             CL2 2 nF (VDC2-GND)
      +--[tank shunt 15 ohm, AC-VDC2] (ovp)    VDC2 regulator 1.23 V (ovp)

VDC1 -div1- regcmp -VFB1-+                 +-EN_P-> acmp_p -> sw_p -> SP
VDC2 -div2- regcmp -VFB2-+- ctrl (d_cosim)-+-EN_N-> acmp_n -> sw_n -> SN
AC vs VDC2 - clkrec - CLK+  TM[1:0]        +-S_OVP-> ovp tank shunt
VDC1,VDC2 - startup - FP_N, RSTN   fp_req <-+  TEST pin
vmax_sel: VMAX = max(AC, VDC1)   vmin_sel: VMIN = min(AC, GND)   bias: 5 uA mirrors
```

One block a file in `ip/` (ports and levels in `docs/interfaces.md`):
sw_p, sw_n, acmp_p, acmp_n (the core, `ip/core.spice`), vmax_sel, vmin_sel,
regcmp, div1, div2, clkrec, startup, ovp, bias, ctrl_io (the controller's
d_cosim interface with sg13g2 buffers on VDC2), and the top `ip/alnor.spice`.
The controller is `rtl/ctrl.sv`.

## Results

RESULTS_TABLE

## Tools

- **signoff** (`signoff help`) is the project's sign-off command. It is
  needed to judge the design; this project does not provide it. Its last
  line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN
  means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 models (OSDI PSP) and its XSPICE d_cosim
  with Icarus Verilog; Yosys (synthesis onto sg13g2_stdcell); Python 3 with
  NumPy (the benches' measurements, `bench/rxmeas.py`) and pytest.
- The kit in `$PDK_ROOT/ihp-sg13g2` (`/opt/pdk` by default).

## Commands

Build and run the main bench (the whole receiver at typical, full load):

    make build && make sim BENCH=function CORNER=tt

Run the tests (the measurements' known-answer tests and the controller's
benches in Icarus):

    make test

Sign off every configuration, as CI does (`.ci/run` also installs what it
needs and prints `signoff/pending`):

    make signoff

`model/study/sweep.sh` runs the idealised trade study of `docs/notes.md`.

## CI time table

CI_TIMES

## Documents

- `docs/notes.md`: link and loss budget, the VDC2 band, the trade study of the
  disabled half-cycle and P4, and every design failure met with its cause
  and fix.
- `docs/review.md`: the design review's findings R1 to R14 and what covers
  each. `doc/design_review.rst`: the cases of the second review.
- `docs/interfaces.md`: the blocks' ports, levels and modes.
