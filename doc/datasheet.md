# ALNOR datasheet

ALNOR is a 13.56 MHz single-stage dual-output regulating voltage doubler on
IHP SG13G2, the wireless power receiver of a neural-recording implant. It
takes the receiver coil between its coil node AC and its lower rail VDC2 and
makes VDC1 = 3.0 V and VDC2 = 1.2 V, up to 2 mA from VDC1 and 2.5 mA from
VDC2 (9 mW), with no post-regulator. The tuning capacitor C_RX and both
output capacitors are on chip.

In the positive half-cycle the PMOS switch SP charges VDC1 through CL1 when
VDC1's window asks for it. In the negative half-cycle the NMOS switch SN
conducts as an active diode and then holds on after its current reverses,
which steers VDC2's surplus back through the coil. The hold's length is a
five-bit code that the phase controller integrates from VDC2's window. Every
decision is taken at an edge of the carrier recovered from AC. The block
diagram and the blocks are in the README and `doc/interfaces.md`.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| AC | coil | -0.3 V to VDC1 + 0.45 V in operation | coil node, hot end of the tank |
| VDC2 | supply | 1.08 to 1.32 V | lower rail, the coil's cold end, the controller's supply |
| VDC1 | supply | 3.0 V | upper rail |
| GND | supply | 0 V | ground and substrate |
| VDC1Q, VDC2Q | supply | as VDC1, VDC2 | quiet feeds of the comparators, bias and controller, joined to VDC1 and VDC2 at the output capacitors |
| VREF | input | 0.6 V | reference for the windows and detectors, also carrying the comparators' hysteresis current (below) |
| TM1, TM0 | input | 0 or VDC2, static | test mode |
| TEST | output | 0 to VDC2 | a window's comparator in freewheel, 0 otherwise |

VREF is not a gate load alone. It carries the comparators' hysteresis
current (about 0.3 uA), so its source resistance adds to the hysteresis
network and widens VDC2's window. Every figure here is with VREF driven
through 1 kohm. Through 100 kohm VDC2's thresholds read 1.2753 V and
1.1342 V (+5.5 % and -4.8 %, beyond the 3 % limit), on the schematic at tt,
nominal, in the tester procedure below (run of 2026-12-22).

## Modes

| TM1 TM0 | mode | what happens |
|---|---|---|
| 00 | normal | SP from VDC1's window at CLK's rising edge, SN's hold code from VDC2's window at its falling edge; the tank shunt (P4) only at the top code with both rails full |
| 01 | forced passive | both switches run as diodes, the tank shunt and the tank clamp are off; the hold code is frozen |
| 10 | freewheel, VDC1 | the tank shunt is on, TEST shows VDC1's comparator (high while VDC1 is above its threshold) |
| 11 | freewheel, VDC2 | as 10, TEST shows VDC2's comparator |

## Start-up

From discharged outputs the switches rectify as diodes (passive doubling)
while the start-up detector holds the controller in reset and forced
passive. The detector releases when VDC1 reaches 2.0 V (it resets again
below 1.7 V), with VDC2 above its brown-out level of 0.75 V (reset below
0.70 V). After release the controller enables SP from VDC1's window and
acquires the hold code in steps of four every period until VDC2's window
changes, then moves it one step every second period. The VDC2 clamp
(about 1.28 V) and the AC clamp (VDC1 above 3.25 V) work without the logic
and guard start-up, mode changes and forced passive.

## Electrical characteristics

Figures from the clean-clone sign-off run of 2026-12-21 (12:24, commit
cd2c5fe) on the schematic unless a row says model or routed layout.
Conditions: VIN is the coil node's amplitude under the full-load reference
(2.0 V at slow_cold: ss, -20 C; 2.2 V at tt: 27 C; 2.4 V at fast_hot: ff,
85 C), full load 2 mA from VDC1 and 2.5 mA from VDC2. "Range" spans the
three corners and their mismatch samples where the run gave a value.

| parameter | condition | typical (tt) | range | limit | source |
|---|---|---|---|---|---|
| VDC1 mean | full load, VIN 2.0 to 2.4 V | 2.978 V | 2.781 to 3.051 V | 2.85 to 3.15 V | schematic |
| VDC2 mean | full load, VIN 2.0 to 2.4 V | 1.205 V | 1.179 to 1.216 V | 1.14 to 1.26 V | schematic |
| VDC2 band while the logic runs | all cases measured | 1.173 to 1.251 V | down to 1.130 V | 1.08 V minimum | schematic |
| power conversion efficiency | full load | 73.9 % | 55.9 to 76.9 % | 70 % minimum | schematic |
| input power | full load | 12.1 mW | 10.5 to 15.5 mW | | schematic |
| recovery from VDC1 1.8 V, VDC2 0.9 V | full load | 4.20 us (clean-clone sign-off run of 2026-12-21, 21:06, commit ae5a7d9) | 3.9 us at fast_hot; slow_cold not within 5 % at 6.6 us | 6 us | schematic |
| start-up from discharged outputs | full load | 4.35 us | 3.61 us at fast_hot; slow_cold not within 5 % | 20 us | model |
| VDC1 move across VDC2's load step | 0.5 to 2.5 mA | | 21 to 33 mV (fast_hot only) | 50 mV | schematic |
| VDC2 move across VDC1's load step | 0.5 to 2 mA | | 1.7 to 5.7 mV (fast_hot only) | 25 mV | schematic |
| freewheel thresholds against design | TM = 10, 11 | | within 2.61 % | 3 % | schematic |
| controller quiescent current | both rails, no loads | 142 uA | 138 to 142 uA | 260 uA | schematic |
| largest device voltage | VIN 2.4, every phase and mode | 4.36 V | 4.43 V | 3.6 V | schematic |
| highest VDC2 | VIN 2.4, every phase and mode | 1.38 V | 1.42 V | 1.32 V | schematic |
| controller setup / hold slack | slow / fast Liberty, 5 % derate | | 3.79 / 0.12 ns | 0 ns minimum | routed layout |

The rows whose figures miss their limits, or that some corners could not
measure, are open, and their reasons are kept in `signoff/pending`: VDC1 is
short of input power at slow_cold, PCE falls at fast_hot, passive doubling
takes AC too far below ground, and the VDC2 clamp overshoots (its loop is
unstable near idle).

## Curves

The main curves (PCE against load and input level, start-up from zero at
each corner, VDC2's band) come from the real-number model's sweeps, which
are not built yet. `doc/function_tt.png` shows the whole receiver at
typical, full load (schematic).

## Tester procedure: freewheel thresholds

The four regulation thresholds are read with the rails on DC supplies and
no carrier, so that nothing but the comparators moves TEST.

1. Connect VDC1 and VDC2 to DC supplies (each through at most 1 ohm) at
   3.0 V and 1.2 V, VREF to 0.600 V through at most 1 kohm, and leave AC
   connected to the coil with no field (or open).
2. Set TM1 TM0 = 10. The tank shunt turns on and TEST follows VDC1's
   comparator.
3. Ramp VDC1 from 2.90 V to 3.20 V and back to 2.90 V at 0.15 V/us or
   slower, with VDC2 held at 1.2 V. Record VDC1 where TEST rises (the
   rising threshold) and where it falls (the falling threshold).
4. Set TM1 TM0 = 11 and return VDC1 to 3.0 V. TEST now follows VDC2's
   comparator.
5. Ramp VDC2 from 1.10 V to 1.30 V and back to 1.10 V at 0.1 V/us or
   slower, with VDC1 held at 3.0 V, and record VDC2 where TEST rises and
   falls.
6. Each threshold must lie within 3 % of its design value:

| threshold | design value | limits (3 %) |
|---|---|---|
| VDC1 rising | 3.0755 V | 2.983 to 3.168 V |
| VDC1 falling | 3.0296 V | 2.939 to 3.121 V |
| VDC2 rising | 1.2092 V | 1.173 to 1.245 V |
| VDC2 falling | 1.1910 V | 1.155 to 1.227 V |

The design values follow from the dividers' nominal ratios, VREF = 0.6 V and
the comparators' hysteresis networks (`ip/div1.spice`, `ip/div2.spice`,
`ip/regcmp.spice`). VDC1's window compares VDC1 - VDC2, so VDC2 must sit at
1.200 V during step 3.

The readings depend on the ramp rate and on the load on TEST. On the
schematic at tt, nominal (this sequence with changed ramps and loads, run of
2026-12-22), ramps ten times slower than those above read every threshold
within 0.15 % of its design value. At the stated rates VDC1's readings are
5.1 mV (rising) and 10.1 mV (falling) higher than that, and VDC2's window is
24.0 mV wide against 20.6 mV (design 18.2 mV), each threshold about 1.7 mV
further out. 10 pF on TEST moves each threshold by a further 2 to 4 mV. The
`thresholds` bench runs exactly this sequence on the transistors, at the
stated rates and with TEST loaded by 100 kohm alone.
