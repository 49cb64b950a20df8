# ALNOR design notes

Each figure names the run that made it: **hand** (a computation from the
specification's figures), **study** (an idealised study deck in
`model/study`: ideal switches and behavioural timing, not the product),
**block** (a block bench on the schematic, `bench/blk_*.spice` or
`bench/core_diode.spice`, hand run) or **receiver** (a whole-receiver deck
on the schematic through `signoff sim signoff/alnor.toml BENCH --corner
CORNER`, or the sign-off run named). Nothing here is from an extracted
layout: no layout exists yet. Sections 3 and 4 describe the first cut,
whose clamp mode and VDC2 shunt regulator the steering hold replaced.

## 1. Link and loss budget at VIN = 2.0 V (design review R1)

Hand, from the specification's coil (270 nH, 0.767 ohm, C_RX 510.8 pF,
13.56 MHz) and its EMF definition (bench/link.spice): seen from the coil
node the link is a source of Voc behind Zth = 688 - 46j ohm.

| VIN | EMF | Voc | P at a 1.70 V fundamental | 1.80 V | 1.91 V |
|---|---|---|---|---|---|
| 2.0 V | 0.395 V | 11.8 V | 12.5 mW | 13.1 mW | 13.8 mW |
| 2.2 V | 0.435 V | 13.0 V | 14.0 mW | 14.7 mW | 15.4 mW |
| 2.4 V | 0.475 V | 14.2 V | 15.5 mW | 16.2 mW | 17.1 mW |

(P = V1 (Voc - V1) / (2 Re Zth), the fundamental in phase with Voc.) At VIN
2.0 V and full load (9 mW out) the loss budget is 3.5 to 4.1 mW (PCE 69 to
72 %); at VIN 2.4 V, 4.5 to 6 mW of surplus must be shed. First receiver run
(receiver, function tt, VIN 2.2): input power 12.9 mW at a tank fundamental
of 1.66 V, 9.3 mW out.

## 2. The split between the rails: the steering hold

The coil's DC path holds the mean of v(AC, VDC2) at zero. With both switches
acting as plain diodes the tank's arcs average (VDC1 - 2 VDC2)/2, so the
first cut settled at VDC1 = 2.2 x VDC2 (section 5) where the targets need
2.5. SN now steers: it conducts as an active diode in every period and then
stays on for a hold after its current reverses. Current flows back from VDC2
through the coil into ground, the bottom dwell grows, and the charge taken
from VDC2 returns to the tank, which hands it to VDC1 through SP in the next
positive half. A longer hold also draws less power from the link, so at full
load the hold sheds the surplus that P4 used to burn.

The hold is code x step. The code (0 to 31) integrates VDC2's comparator,
sampled at CLK's falling edge and stepped every second period, plus a kick of
two steps from the latest sample. VDC1's window compares VDC1 - VDC2 with
about 1.85 V, because a skipped positive half raises VDC2 and a window on
VDC1 alone would then skip more. P4 acts only with VDC1 full, the code at 31
and VDC2 still full.

### The study

`model/study/steer_study.spice` with `steer_ctrl.v` (run by
`model/study/run.tcl`, `make study`) is an idealised receiver: ideal 2.5 and
3.6 ohm switches, the specification's coil and EMF, and the control law above
in a behavioural Verilog module inside d_cosim. The module also carries the
core's timing: SN turns on a set delay after AC falls through its turn-on
level, turns off a set delay plus code x step after AC rises back through
ground, and SP turns on and off a set delay after its own levels. Each case
runs 10 us from the rails' targets; figures are means over 81 periods from
4 us. Gate before the transistors: both means within 5 % in all twelve
cases, VDC2 under 1.30 V, full-load PCE of 80 % or more at every VIN.

Settings tried (study, all twelve cases each; the delays of the first five
rows were estimates, SN on 3 ns after 0.3 V, off 1.5 ns plus the hold, SP
2.5 and 2 ns):

| th2 (V) | CL2 (nF) | C_RX (pF) | means within 5 % | VDC2 max (V) | full-load PCE at VIN 2.0 / 2.2 / 2.4 |
|---|---|---|---|---|---|
| 1.20 | 8 | 495 | 12 of 12 (VIN 2.0 full load: VDC1 -4.9 %) | 1.308 | 85.5 / 83.4 / 81.6 % |
| 1.21 | 8 | 495 | 12 of 12 | 1.309 | 85.7 / 83.6 / 81.6 % |
| 1.20 | 8 | 485 | 12 of 12 | 1.314 | 84.7 / 82.5 / 80.4 % |
| 1.20 | 10 | 495 | 11 of 12 (VIN 2.0 full load: VDC1 -5.2 %) | 1.285 | 85.4 / 83.1 / 81.4 % |
| 1.21 | 10 | 485 | 12 of 12 | 1.304 | 84.7 / 82.6 / 80.6 % |
| 1.205 | 10 | 485 | 12 of 12 | 1.295 | 84.5 / 82.4 / 80.5 % |

VDC2's peak is set by SN's forward step, Qf / (CL2 + C_RX), on top of the
sampled minimum: 8 nF leaves the light-VDC1 cases at VIN 2.4 a few
millivolts over 1.30 V whatever th2 is, and 10 nF (2 nF MIM and 8 nF of
thick-oxide MOS under the MIM arrays) brings every case under it. The
tightest mean is VIN 2.0 at full load, where VDC1 is short of power: a
higher th2 and a lower C_RX both buy input power there.

The chosen setting (th2 1.205 V, CL2 10 nF, C_RX 485 pF) rerun with the
delays of the transistor core (block, blk_hold and core_diode at tt: SN's
turn-on trip at +0.20 V, AC's minimum -0.155 V, code 0 ending 2.9 ns after
the reversal decision, step 0.512 ns) meets the gate (study, `make study`
with von=0.2 dn_on=2500 dn_off=2900 step=512):

| VIN | loads (mA) | VDC1 | VDC2 | VDC2 min / max | AC min / max | PCE | hold code | SN Qf / Qr (nC) | reverse peak |
|---|---|---|---|---|---|---|---|---|---|
| 2.0 | 2 / 2.5 | 2.896 | 1.221 | 1.193 / 1.258 | -0.22 / 3.19 | 84.5 % | 9..15 | 0.56 / 0.23 | 57 mA |
| 2.0 | 0.5 / 2.5 | 3.069 | 1.217 | 1.175 / 1.276 | -0.30 / 3.38 | 71.7 % | 14..22 | 0.62 / 0.39 | 75 mA |
| 2.0 | 2 / 0.5 | 2.956 | 1.221 | 1.197 / 1.263 | -0.22 / 3.25 | 77.7 % | 14..19 | 0.55 / 0.36 | 68 mA |
| 2.0 | 0.5 / 0.5 | 3.078 | 1.221 | 1.191 / 1.286 | -0.29 / 3.40 | 52.0 % | 16..24 | 0.57 / 0.49 | 80 mA |
| 2.2 | 2 / 2.5 | 2.963 | 1.222 | 1.192 / 1.267 | -0.25 / 3.26 | 82.3 % | 10..17 | 0.62 / 0.29 | 64 mA |
| 2.2 | 0.5 / 2.5 | 3.085 | 1.222 | 1.181 / 1.283 | -0.32 / 3.46 | 68.5 % | 15..22 | 0.66 / 0.44 | 78 mA |
| 2.2 | 2 / 0.5 | 3.013 | 1.225 | 1.200 / 1.269 | -0.24 / 3.31 | 75.7 % | 14..19 | 0.60 / 0.41 | 70 mA |
| 2.2 | 0.5 / 0.5 | 3.078 | 1.217 | 1.172 / 1.288 | -0.33 / 3.50 | 49.3 % | 17..25 | 0.61 / 0.53 | 84 mA |
| 2.4 | 2 / 2.5 | 3.022 | 1.224 | 1.189 / 1.272 | -0.27 / 3.33 | 80.4 % | 12..19 | 0.68 / 0.34 | 71 mA |
| 2.4 | 0.5 / 2.5 | 3.094 | 1.227 | 1.186 / 1.291 | -0.34 / 3.46 | 66.0 % | 15..23 | 0.71 / 0.48 | 82 mA |
| 2.4 | 2 / 0.5 | 3.051 | 1.222 | 1.190 / 1.276 | -0.27 / 3.37 | 73.7 % | 15..22 | 0.64 / 0.45 | 80 mA |
| 2.4 | 0.5 / 0.5 | 3.093 | 1.216 | 1.188 / 1.277 | -0.30 / 3.37 | 46.8 % | 20..25 | 0.65 / 0.57 | 86 mA |

The hold code column is the range of the hold itself (code plus kick). SN
carries 0.55 to 0.71 nC forward and 0.23 to 0.57 nC back per conduction,
with reverse peaks of 57 to 86 mA: SN (600 um, 2.3 to 2.9 ohm) and its
driver are sized for that. P4 never acted. AC's minimum reaches -0.34 V at
light VDC1 loads, where the forward peak is highest; the transistor core's
own turn-on threshold keeps it at -0.14 to -0.18 V in its block bench.

Not in the study: the gate drive, the controller's and comparators' current,
the MOS capacitor's non-linearity, corners, load steps. The receiver needed
more input power than the study (section 5), and C_RX went down to 450 pF.

## 3. The VDC2 band

Hand: at full load the stack takes (I_L1 + I_L2)/C2 from VDC2, and each SN
conduction returns Qf / (CL2 + C_RX) to it. With the first cut's 2 nF that
step was 0.17 to 0.24 V and VDC2 swung 1.21 to 1.41 V within a period at tt
(receiver, first cut); a period without SN charge added 0.17 V of droop. The
band is now held by three things: SN conducts in every period (no skipped
half-cycles), CL2 is 10 nF (2 nF MIM and 8 nF of thick-oxide MOS under the
MIM arrays, `ip/cl2.spice`: 7.7 to 8.0 nF for 6 nF of MOS at 0.9 to 1.3 V
in `bench/blk_cl2.spice`, scaled to 8 nF), and the VDC2 clamp at 1.28 V from
VREF catches abnormal peaks only (block, blk_ovp: 0.16 uA at 1.26 V). The
study's worst peak is 1.291 V (section 2); the receiver's function deck at
tt swings 1.180 to 1.253 V (attempt 9 of section 5). The project row
`vdc2_min` holds the lower edge, the locked `vdc2_max` the upper.

## 4. First cut: the disabled half-cycle and the freewheel phase

Options for the half-cycle whose switch is disabled:
(a) clamp mode, the disabled active diode conducting 0.3 V beyond its rail;
(b) the tank shunt during that half, past the same levels.
And for P4 (both rails full): the tank shunt from a CLK edge, its resistance
against the clock swing it leaves.

Study figures (VIN 2.2, full load, th1 3.05 V, th2 1.16 V, 15 ohm, unless
named; means over 54 periods):

| case | VDC1 mean | VDC2 mean | VDC2 min / max | P4 share | PCE (study) |
|---|---|---|---|---|---|
| base: clamp mode 0.3 V, P4 shunt 15 ohm | 2.88 | 1.23 | 0.97 / 1.39 | 12 % | 72 % |
| no P4 (clamp mode only) | 3.49 | 1.63 | 1.53 / 1.71 | 0 | 81 % |
| clamp mode 0.04 V | 2.86 | 1.30 | 1.04 / 1.51 | 11 % | 77 % |
| P4 shunt 1 ohm, VIN 2.0 / 2.4 | 2.65 / 2.65 | 1.12 / 1.10 | 0.69 / 1.36 | 16 / 30 % | 83 / 82 % |
| P4 shunt 5 ohm, VIN 2.0 / 2.4 | 2.80 / 2.80 | 1.19 / 1.19 | 0.83 / 1.36 | 11 / 21 % | 79 / 74 % |
| P4 shunt 15 ohm, VIN 2.0 / 2.4 | 2.87 / 2.89 | 1.22 / 1.23 | 0.94 / 1.36 | 7 / 14 % | 78 / 68 % |
| P4 shunt 40 ohm, VIN 2.0 / 2.4 | 2.88 / 2.93 | 1.23 / 1.26 | 1.05 / 1.36 | 7 / 18 % | 75 / 62 % |
| P4 shunt 80 ohm, VIN 2.0 / 2.4 | 2.94 / 2.97 | 1.25 / 1.30 | 1.07 / 1.36 | 9 / 24 % | 72 / 60 % |
| VDC1 threshold 2.93 / 3.15 V | 2.76 / 2.96 | 1.19 / 1.25 | 0.95 / 1.43 | 12 / 11 % | 70 / 73 % |
| light loads (0.5 mA each) | 3.02 | 1.41 | 1.30 / 1.55 | 39 % | 26 % |
| VDC2 light (0.5 mA) | 2.96 | 1.33 | 1.20 / 1.46 | 20 % | 57 % |

Findings:
- **Clamp mode alone cannot shed power.** With P4 off both rails run away
  (3.49 / 1.63 V): moving a clamp 0.3 V outward raises the tank's fundamental,
  and the link then delivers more, not less. Only a short across the tank
  lowers the power drawn from the link. P4 is needed at every input level.
- **P4 costs the tank.** A full-period short at a CLK edge leaves the coil's
  80 to 90 mA circulating through R_RX + R_shunt: with 1 ohm the current
  does not reverse within the period (it decays with L/R = 150 ns), CLK edges
  stop, P4 lasts two periods and the tank rebuilds over three to four more
  (study traces: VDC1 2.98 -> 2.28 V, VDC2 1.32 -> 0.83 V in one such
  event). A softer shunt keeps part of the energy and keeps CLK alive:
  15 ohm leaves 0.24 to 0.3 V of swing at 16 to 20 mA (design review R3:
  clkrec resolves 20 mV, offset + hysteresis about 19 mV; block, blk_clkrec),
  at the price of the energy burnt in the shunt. Energy per entry (hand):
  the coil's 0.5 L I^2 = 0.86 nJ at 80 mA, of which a 15 ohm shunt burns most
  within the period. Chosen: **15 ohm** (MTK 200u, block blk_ovp: 15.6 / 13.9
  ohm), as the best compromise of rail means, VDC2 minimum and CLK swing.
- **(b) the shunt during the disabled half is worse.** Entered where the lobe
  passes -0.3 V (or VDC1 + 0.3 V) the shunt dumps C_RX's charge: 0.5 C V^2 =
  0.57 nJ at 1.5 V, 7.7 mW if every period (hand). Entered at the zero
  crossing instead, the coil's current does not reverse within the half
  period (v = 0 across L), so the half cannot end cleanly, and releasing
  after half a period puts the tank 180 degrees out of phase with the EMF.
  Only whole-period shorts (P4) keep the phase.
- **(a) clamp mode is chosen**, but it is a weak lever. The study's 0.3 V
  diode offset moves VDC2's mean by 70 mV against 0.04 V (1.23 against
  1.30 V). In the transistor core it is weaker still: the charge SN delivers
  is set by where its conduction ends, not by where it starts (block,
  core_diode with the charge per period: 0.491 nC enabled against 0.477 nC in
  clamp mode; the turn-on overshoot reaches -0.3 V in both modes and the
  charge it saves flows back while AC recovers). A true clamp mode needs SN's
  gate driven linearly to hold AC at -0.3 V, or an early turn-off that may
  re-trigger; neither is in this cut.
- **The split between the rails is set by the tank.** Without P4 the study's
  rails sit at a ratio of 0.47 (3.49 / 1.63 V) where the targets need 0.40:
  at full load the negative half-cycle brings VDC2 more charge than its
  loads take, and neither window can stop it. The receiver therefore carries
  a VDC2 shunt regulator (ovp, set at 1.23 V) that burns the difference: in
  the study an ideal one at 1.29 V holds both means within 5 % at every load
  (VDC1 2.95 to 3.03 V, VDC2 1.19 to 1.25 V) but drops PCE from 72 to 64 % at
  full load. This is the main open design problem of the receiver; the
  rows it bears on (pce, vdc2_accuracy at light VDC2 load, vdc2_max) stand in
  signoff/pending.

## 5. function_tt: recorded attempts

The row function_tt (whole receiver at tt, VIN 2.2, full load, the worse
rail's mean error <= 5 %) was missed by the first cut and is met with the
steering hold. Attempts, each a receiver run on the schematic
(`signoff sim signoff/alnor.toml function --corner tt`, attempts 1 to 4
with the first cut's deck, 5 on with the present one):

| # | change | VDC1 mean | VDC2 mean | rail_err_pct |
|---|---|---|---|---|
| 1 | first cut (VDC1 threshold 2.93 V, 6 ohm shunt, VDC2 clamp 1.29 V with a 1.5 uA OTA) | 2.73 V | 1.27 V | 8.87 |
| 2 | VDC1 threshold centred at 3.05 V, 15 ohm shunt | 2.90 V | 1.33 V | 11.20 |
| 3 | VDC2 regulator at 1.23 V with a 6 uA OTA (adopted); the sign-off run's function deck, taken over 12 periods from 1.3 us, once the regulator has settled | 2.71 V | 1.21 V | 9.65 |
| 4 | VDC2 regulator at 1.25 V (trial, not adopted) | 2.80 V | 1.26 V | 6.55 |
| 5 | steering hold, C_RX 485 pF as the study chose, tank started from rest | 2.59 to 2.75 V, still moving | 0.92 to 1.23 V | no value: not settled |
| 6 | the same with the tank started swinging (bench/link.spice) | 2.858 V | 1.202 V | no value: VDC1 drifted 0.51 % over the window, 4.74 % when read |
| 7 | C_RX 460 pF (hand run of the same deck, trapezoidal solver) | 2.959 V | 1.207 V | 1.5 |
| 8 | C_RX 440 pF (hand run) | 3.053 V | 1.215 V | 1.8, VDC2 still drifting 1.4 % |
| 9 | C_RX 450 pF (adopted), rails and code preset per case (trapezoidal solver, section 6) | 2.992 V | 1.210 V | 0.81 |
| 10 | the same in the clean-clone sign-off run of 2026-12-21 (gear with the settings of section 6) | 2.991 V | 1.208 V | 0.66 |

Two reworks of the active-diode comparators were tried at block level and
not adopted (block, core_diode at tt): a separate turn-on threshold with a
set/reset latch for acmp_n (AC min -0.14 V instead of -0.31 V, but SN reverse
charge 4.1 %, 135 uA, clamp mode to -0.38 V) and for acmp_p (overshoot 0.07 V
instead of 0.22 V above VDC1, but SP turned off after the current reversed:
reverse charge 37 % or more).

In attempt 6 the transistor receiver drew 11.1 mW at a tank fundamental
of 1.66 V, about what the study drew, but lost 2.6 mW where the study lost
1.9: VDC1 is short of power at full load, and a lower C_RX buys input power
(11.7 mW at 460 pF, 12.5 mW at 440 pF). At 450 pF the function deck reads
PCE 73.6 % at tt (sign-off run, attempt 10); the stretch of 80 % is not
reached.

The first cut's analysis follows. Over attempts 3 and 4 VDC1 follows VDC2 at a ratio of 2.2 (2.71 /
1.212 and 2.80 / 1.261), and at fast_hot at 2.35; the targets need 2.5. The
coil holds v(AC, VDC2) at zero mean, so the positive clamp level
(VDC1 - VDC2 plus SP's overshoot) is tied to the negative one (VDC2 plus
SN's drop) and to the two conduction times; the windows only move the clamp
levels by the comparators' overshoot, and P4 stops both rails at once.

The study (model/study/sweep.sh, the clamp cases; VIN 2.2, full load) shows
what sets the ratio once VDC2 is held by a clamp:

| VDC2 held by | SN clamp mode | SP overshoot | VDC1 | VDC2 | AC min | PCE (study) |
|---|---|---|---|---|---|---|
| mean-like clamp at 1.23 V | 0.04 V | 0 | 2.65 | 1.18 | -0.11 | 64 % |
| mean-like clamp at 1.23 V | 0.3 V | 0 | 2.65 | 1.18 | -0.14 | 63 % |
| peak clamp at 1.29 V | 0.04 V | 0 | 2.79 | 1.23 | -0.18 | 66 % |
| peak clamp at 1.29 V | 0.3 V | 0 | 3.03 | 1.23 | -0.44 | 64 % |
| peak clamp at 1.29 V | 0.3 V | 0.2 V | 2.85 | 1.23 | -0.44 | 59 % |
| peak clamp at 1.29 V | 0.04 V | 0.2 V | 2.76 | 1.23 | -0.18 | 65 % |

So both rails come within 5 % only with all three of: a fast clamp that
holds VDC2's peaks at about 1.29 V (the receiver's regulator holds its mean
at 1.23 V instead, too slow for the peaks: block blk_ovp), a clamp mode in
which SN really conducts 0.3 V below ground for its whole conduction (in the
study the diode's resistance takes AC to -0.44 V, past the -0.3 V limit), and
SP with little turn-on overshoot. Even then the study's PCE is 59 to 66 %:
the clamp burns the charge the negative half-cycle brings in excess. That
is what the steering hold does instead: it hands the charge back through
the coil (section 2).

## 6. Simulation cost

Each whole-receiver run is one ngspice thread. The first cut's function deck
at tt took 266 CPU-s for 2.3 us with 7,160 time points per simulated
microsecond (receiver, this session's rerun of the first cut's deck), about
1.9 CPU-minutes per microsecond with the kit's library parse. The present
receiver has 23 more devices in acmp_n and the MOS capacitance of CL2.
Hand runs of the same 0.4 us at tt (one run folder each, four at a time):

| solver settings | time points | CPU-s | end rails |
|---|---|---|---|
| gear, reltol 1e-3, default floors (the first cut's) | 3,370 | 78 | 2.9443 / 1.2106 V |
| the same, reltol 2e-3 | 2,651 | 68 | 2.9441 / 1.2108 V |
| trapezoidal | 2,429 | 61 | 2.9449 / 1.2108 V |
| gear, 0.1 mV, 1 nA and 0.1 pC floors (adopted) | 1,998 | 49 | 2.9439 / 1.2112 V |
| trapezoidal with those floors | 1,551 | 33 | 2.9447 / 1.2109 V |
| gear, 1 mV, 10 nA and 1 pC floors | 1,342 | 32 | 2.9433 / 1.2107 V |

The parse and operating point take about 4 s. Trapezoidal integration
stopped the stress deck on 'timestep too small' at 0.25 us, and the 10 nA
floor stopped a rails run (tt, VIN 2.4, 0.5 / 2.5 mA) the same way at
1.22 us, which the 1 nA floor ran through. A recovery run at tt still
stopped at 1.44 us with the 1 nA floor; 100 Newton iterations a time point
(itl4, default 10) ran through it, as did reltol 5e-4 or a 0.2 ns step
limit at more cost (hand runs of that case to 1.6 us). The sign-off run
with those settings then stopped the function deck at tt at 0.259 us, at
SN's turn-on. The cause was the hold's unselected ramp capacitors in
acmp_n, whose bottom plates float on an off switch: a 1 Gohm resistor from
each plate to ground, or rshunt of 10 or 1 Gohm on every node instead of
1 Tohm, ran through it (hand runs of that case to 0.3 us), as did the
default floors, reltol 5e-4, a 0.2 ns step limit or gmin 1e-13. The
adopted settings are gear, the 1 nA floors, itl4 100 and rshunt 10 Gohm
(0.1 nA per volt on every node, below any bias current of the receiver);
they cost about 1.8 CPU-minutes per simulated microsecond, against the
0.45 aim. Even so, the clean-clone sign-off run stopped 10 of its 85
coil-fed receiver runs (nine on 'timestep too small', one at the operating
point): seven at light VDC1 load in the relaxation of section 7, three in
forced passive at VIN 2.4 (stress at tt, fpclamp). The default floors or
reltol 5e-4 ran through the one case tried (fast_hot, VIN 2.4, 0.5 / 0.5
mA) at 1.3 to 1.5 times the cost; the cure belongs in the circuit (section
7), not in looser checks. The
README's CI time table gives the sign-off run's figures per bench. The
remaining lever is the device count: about 240 high-voltage PSP devices at
about 22 ms a time point.

### Time step control

A profile of the function deck at tt (perf over 0.15 us, hand run of
2026-12-21, schematic) put about 55 % of the time in the PSP model's
evaluation and 10 % in the matrix factorisation; the per-iteration cost
follows the device count (about 280 PSP instances, 3.7 ms an iteration).
The count of iterations follows the time points, and with the
controller's XSPICE devices in the circuit ngspice lowers trtol from 7 to
1 for the whole circuit, so every switching edge is taken in 10 to 50 ps
steps. Hand runs of the function deck at tt on the schematic (2026-12-21,
1.46 us, one run folder each, four to eight runs at a time, so the CPU
times carry about 15 % of load noise):

| settings | CPU-s | time points | iterations | VDC1 / VDC2 / PCE |
|---|---|---|---|---|
| adopted before (gear, trtol 1) | 130 | 7,161 | 35,334 | 2.991 / 1.208 V / 73.6 % |
| gear, trtol 7, hold plates floating | stopped at 1.15 us | | | |
| gear, trtol 7, 1 Mohm on each hold plate | 91 | 4,180 | 21,320 | 2.987 / 1.206 V / 74.0 % |
| gear, trtol 7, hold plates reset (adopted) | 83 to 102 | 4,206 | 21,753 | 2.987 / 1.208 V / 73.5 % |
| the same, trtol 10 | 96 | 3,800 | 19,184 | 2.983 / 1.208 V / 73.5 % |
| the same, trtol 15 | 86 | 3,470 | 17,000 | 2.981 / 1.206 V / 73.4 % |
| trapezoidal, trtol 1, plates floating | 108 | 5,571 | 28,544 | 2.990 / 1.208 V / 73.6 % |
| trapezoidal, trtol 7, plates reset | stopped at 1.25 us | | | |
| the same, vntol 1e-5 | 79 | 3,408 | 16,248 | 2.985 / 1.207 V / 73.2 % |
| the same, xmu 0.4 (damped) | 75 | 3,307 | 15,119 | 2.956 / 1.206 V / 72.7 % |
| gear, trtol 7, step limit 1 or 2 ns | stopped at 0.24 us | | | |

The hold plates that floated on their off switches were what stopped the
run at trtol 7, and acmp_n now resets every plate to ground while SN is
off (blk_hold at three corners: step 0.503 to 0.509 ns, weights within
0.27 step of binary). The other variants were tried on the hardest decks
as well. With trtol 15 the stress deck at tt stopped at 2.77 us and the
xreg deck at tt at 2.08 us, where trtol 7 ran the stress deck through (fp_hold's
count 0). Trapezoidal integration stopped the stress deck at 0.555 us: a
dump of every node showed the internal node of acmp_n's arm latch stack
(l1, between two off PMOS) driven to -3.9 V in one 0.5 ns step across the
latch's edge, a node that only leakage defines and that trapezoidal
integration does not damp. Damping it (xmu 0.4) moved VDC1 by 1 %, which we read as the
integration taking energy out of the tank, so it was not adopted. A longer step
limit stopped every deck at an SP edge, also without the controller's
XSPICE devices ('trouble with node ac'). With SP removed such a run
passed 0.1 us; with either selector, the clock recovery or the two shunts
of ovp removed instead it still stopped, at another SP edge. The number of Newton iterations a point (4.3) did
not change with itl4 between 10 and 100, so no point reaches the limit.

The adopted settings are therefore gear, trtol 7 and the floors above, with
10-period windows in the steady-state decks (the drift check scaled to the
same rate, 0.75 % between the window's halves). The function deck at tt
took 83 s for 1.238 us (`signoff sim`, 2026-12-21, with a first cut of
the tank clamp of section 7 in the tree), about 1.05 CPU-minutes
per simulated microsecond, against 1.5 to 1.9 before and the 0.45 aim.
The decks without the coil (thresholds, iq) and fpclamp keep trtol 1:
with 7, ngspice's transient fallback for the operating point failed in two
threshold samples at slow_cold (a first clean-clone run of 2026-12-21,
07:58), which trtol 1 ran through (hand run of one of them: 0.72 %).

The price is robustness. The clean-clone run of 2026-12-21, 08:43 (trtol 7
in the coil-fed decks) stopped 26 of its 85 coil-fed runs on 'timestep too
small' (function 1, pce 2, rails 11, xreg 9, recovery 2, stress 1), against
10 with trtol 1 in the run before, so only three of the twelve 12.5 us xreg
runs finished. Its finished coil-fed runs cost 0.92 to 1.13 CPU-minutes per
simulated microsecond; had all 85 finished, the run would have needed
about 320 CPU-minutes rather than the 233 it took. A stop also makes the
run cheaper, so part of the time saved is figures lost. Tighter charge
floors trade the other way: chgtol 1e-14 ran the xreg deck at tt through
where 1e-13 stopped at 0.85 us, and the light-load rails case at tt as
well, but cost 45 % more on the function deck (124 against 86 s), about
what trtol 1 costs; 3e-14 stopped the function deck at tt at 1.12 us. The
stops come at switching edges (an SP edge, SN's turn-on coinciding with
the falling CLK edge that updates the hold code, acmp_n's arm latch), and
which edge stops a run depends on the step sequence, so no setting tried
removes them; the cure has to come from the circuit's numerically hard
spots (floating stack nodes, edges that coincide with the controller's
events), which is left open.

### Stops, the operating point and the cost floor

The stops were measured again on one bench at one corner: the rails deck at
tt, its 16 runs (8 cases, 2 mismatch samples), eight at a time under
`signoff sim`, one set of files a setting (2026-12-21, schematic). A run
is counted as collapsed when its operating point failed gmin and source
stepping and ngspice's transient fallback settled in another state, one in
passive doubling (the rails 12 to 17 % low); "not settled" is the drift check.

| settings | stopped | collapsed or failed op | not settled | values | CPU-min of finished runs |
|---|---|---|---|---|---|
| adopted before (trtol 7, 1 nA floor, chgtol 1e-13) | 7 | 4 | 0 | 5 | 10.9 (9 runs) |
| trtol 1 | 1 | 4 | 6 | 5 | 26.9 (14) |
| chgtol 1e-14 | 1 | 4 | 6 | 5 | 26.4 (15) |
| vntol 1e-6 | 4 | 4 | 0 | 8 | 17.4 (12) |
| abstol 1e-12 | 2 | 3 | 2 | 9 | 20.2 (14) |
| no rshunt | 2 | 0 | 6 | 8 | 22.1 (14) |
| step limit 0.25 ns | 0 | 4 | 6 | 6 | 29.6 (16) |
| abstol 1e-12, node guesses (adopted) | 3 | 0 | 4 | 9 | 22.5 (13) |
| the same, chgtol 1e-14 | 2 | 0 | 8 | 6 | 32.7 (14) |

Which run stops is chaotic: the first case above stops at 0.113 us with
the old settings and runs through with any one of the settings above
changed. The failing point needs 14 step cuts of 101 iterations each
(1,000 iterations a point fail the same way), never converges even at
5e-21 s and names no node, and the IHP PSP and resistor models contain no
limiting that could keep a device from converging. The same 16 rails
cases with the controller's XSPICE devices replaced by fixed sources (the
preset code, EN_P high; hand runs with the old settings) stopped 2 times
instead of 7, and those two name the node AC. So most stops of the
closed-loop receiver come with the controller's event-driven devices (the
bridges or the co-simulation, which ngspice does not name), and the rest
are the analog circuit's own at AC. With the co-simulation replaced by
a stand-in of ngspice's own digital primitives (EN_P from VFB1 through a
d_dff on CLK's rising edge, hold0 toggled by a d_dff on every falling edge,
the other bits fixed at the preset; the same bridges and buffers), the 16
cases ran through without a stop, twice. Giving the co-simulation a 0.6 ns
output delay, longer than any step, so that it never truncates a step, did
not help (5 stops in 16 with the adopted settings). The whole gate netlist
translated cell by cell into ngspice digital primitives (a scratch
translation, started from reset since it had no preset) still stopped 3 of
the 16 cases, also with the cause unrecorded. So the stops do not follow
Icarus alone: they come with the controller's full activity, most likely
the hold code's bits switching together through the bridges and the
buffers into acmp_n, which the stand-in did not do. Finding the device
that keeps reporting non-convergence there is the next step; ngspice 45
does not name it. The 1 pA current floor
(abstol 1e-12) costs the same as the 1 nA one (function deck at tt: 84
against 89 CPU-s, 3,574 against 3,608 time points) and stops about a third
as often, so it is adopted; thresholds at slow_cold (10 of 10 samples,
worst 2.61 %), iq and fpclamp at tt give the same figures with it.

Four runs in sixteen collapsed because the operating point with only VDC1,
VDC2 and the start-up detector given failed its gmin and source stepping.
bench/op_nodeset.inc now gives every node of the receiver a starting
guess, the node voltages 20 ps into the function run of the same corner
(`tools/preset_cal.py --nodesets` on the `signoff sim` run of function at
the three corners of 2026-12-21). With it the operating point of the
mismatch samples converges directly and no run collapsed. The bench's own
nodes (coil, loads) are left out: with guesses on the coil's nodes as well,
the xreg deck's operating point at tt failed in both samples of
xreg_step 1 and the runs started in passive doubling (`signoff sim` of
xreg at tt), where guesses on the receiver alone converge directly.

The remaining "not settled" runs are the receiver's own. At VIN 2.4 with
light loads the hold code and its kick swing by five steps in a cycle of
four to five periods and VDC2's period means by 1.7 %, and at VIN 2.0 with
full VDC1 load VDC1 was still rising 0.3 % a period after 0.5 us (rails at
tt, sample 2 of each case). A least-squares slope over the window instead
of the two halves changed no verdict (same runs), so the check stays.

Other settings tried on the function deck at tt (hand runs, 1.238 us):
a 0.7 ns step limit takes 12 % fewer points but 11 % more iterations; a 1 or
2 ns limit stops within 0.25 us even with chgtol 1e-14 or trtol 1; chgtol
1e-15 runs through with a 1 ns limit but takes 7,510 points and twice the
time; reltol 2e-3 saves 18 % but leaves VDC1 drifting 1.75 % over the
window, so it changes the answer; KLU saves 7 %, and the kit warns that it
fails on some circuits, so it is not used. Of the points, 59 % sit at the
0.5 ns step limit and the rest cover SP's gate and driver, acmp_n's ramp
detector and SN's gate, about 90 a period. A profile (perf, the same deck)
gives 47 % to PSP's evaluation, 12 % to the maths library under it, 31 % to
ngspice's matrix work and 2 % to the resistor model. No setting of the
simulator brings a coil-fed run below about 1 CPU-minute per simulated
microsecond.

That sets a floor under CI. The locked rows ask for 85 coil-fed runs and
293 us of receiver time (xreg alone, 12 runs of 12.52 us, is 150 us), so at
1.0 to 1.1 CPU-minutes per microsecond the sign-off run needs 300 to 320
CPU-minutes once no run stops, about 40 minutes on 8 cores and over 2.5
hours on 2. Meeting 200 CPU-minutes would need 0.6 per microsecond, half
the devices or half the iterations of today's receiver. This is the third
recorded attempt at the budget (the first cut's 413 to 477 CPU-minutes,
233 with stops after the second), and the budget stays open until the plan
changes what CI simulates or how.

The clean-clone run with these settings (2026-12-21, 12:24, commit
cd2c5fe, the README's figures) took 29.7 minutes on 8 cores and 223
CPU-minutes, and 21 of its 85 coil-fed runs stopped (rails 8, xreg 9,
recovery 2, stress 1, pce 1), against 26 in the run of 08:43; no run
collapsed at its operating point. The xreg runs that stopped did so
between 0.7 and 9.1 us, and the three that finished (fast_hot) took about
12 minutes each.

### The stops are NaNs from wild Newton iterates

With `set ngdebug` ngspice says why a point fails where the log only says
'cause unrecorded': the solution is NaN (it names the first node of the
list, AC). Hand reruns of 2026-12-21 on the schematic (copies of the run
folders of `signoff sim` of rails and function at tt):

- Rails at tt, VIN 2.0, 0.5 / 2.5 mA, second sample, stopped at 295.6 ns
  as before. Every node saved up to the stop shows acmp_n's arm latch
  clearing in the last steps: `a` falls from 2.97 to 0.96 V as AC rises
  through the turn-on threshold, `arm` falls from 3.06 V, and the stack
  nodes `l1` and `l3` sit at 3.06 and 3.31 V, above VDC1 (2.97 V), where
  only coupling and leakage put them. The other rails stops at tt fall at
  the same phase of the period or at SN's turn-on.
- Function at tt with a 2 ns step limit: NaNs appear within the first
  periods and are cured by cutting the step, until the run stops at 88 ns
  at acmp_p's turn-off decision (o2 rising). With the 0.5 ns limit the same
  deck runs through with no NaN at all.
- A lone sg13_hv_pmos (10 um / 0.45 um) in a DC operating point returns NaN
  with 10 kV on its drain, and none at 3 kV; the NMOS and rhigh returned
  none up to 10 kV.

So a Newton iterate that flings a node to kilovolts gives a NaN, and the
step is cut. A node held by a transistor's drive comes back at the next
iterate, but a node that only leakage and the 10 Gohm floor define (the
latch's stack nodes, a floating plate) can be flung again at any step, and
the run stops when even the smallest step gives a NaN. The cure is the one
the review asked for: no node defined by leakage alone.

The clean-clone run of 2026-12-21, 21:06 (commit ae5a7d9, SP's repair in,
acmp_n as before) stopped 29 of its 85 coil-fed runs (xreg 10, rails 10,
recovery 5, stress 2, pce 1, fpclamp 1) and refused 19 more as not settled,
against 21 and 11 in the run of 12:24. It took 738 s and 89 CPU-minutes,
short because so many runs stopped early. The finished coil-fed runs cost
0.32 to 0.47 CPU-minutes per simulated microsecond, against 0.9 to 1.1 for
the same decks in the morning's runs, so the machine's speed moves the cost
as much as any change here did.

The rails deck at every corner with a second mismatch draw (`signoff sim
signoff/alnor.toml rails --seed 7`, 2026-12-21 21:38, the same commit)
stopped 13 of 48 runs (tt 5, slow_cold 4, fast_hot 4) and refused 21 as not
settled (tt 7, slow_cold 5, fast_hot 9), so the second draw fares no better.

### Settling of the steady decks

Settling, attempt 1: the integrator stepped only when the last two samples
agree, so that alternating samples (the kick alone holding VDC2 at its
threshold) could not wind the code up. In a toy loop (VDC2 moving 1 to
4 mV a period per code step, one or two periods of delay) it cut the median
drift between the window's halves two to four times. In the receiver (rails
at tt, 16 runs, 2026-12-21, schematic, same presets) 4 runs were refused as
not settled against 3 before, so it was not adopted. The unsettled runs
relax over 10 to 20 periods from the preset, with the code overshooting by
four to five steps while VDC2 at light load moves 5 to 10 mV a period.

Settling, attempt 2: VDC1's window hysteresis cut to a third (regcmp 1's
feedback resistors 5102 um instead of 1692 um, 15 mV at the rail instead of
46 mV), because a long run of the unsettled case (tt, VIN 2.0, 0.5 / 2.5 mA,
3.5 us, hand run) showed a limit cycle of about 14 periods with VDC1's
period means swinging 2.98 to 3.07 V, twice the old hysteresis, and VDC2's
1.156 to 1.204 V; no 10-period window of that run passed the drift check for
long. Rails at tt (16 runs, 2026-12-21, schematic) then refused 6 runs as
unsettled and stopped 2, against 3 and 4, so it was not adopted either.

### Operating-point presets

Each steady-state deck starts from the regulated operating point of its
case: VDC1 by .ic and the hold code through the controller's bench image
(bench/op_preset.inc). The table is generated by tools/preset_cal.py from
the end states (mean VDC1 and median code over the last six periods) of a
`signoff sim` run of function, pce and rails, averaged over the samples; a
corner's VIN 2.2 cases at light load, which no such run has, take the mean
of its 2.0 and 2.4 cases. Runs that ended out of normal running are left
out. The plate reset and the tank clamp moved the settled codes by up to
seven steps and VDC1 at light VDC1 load by up to 0.35 V. The table now in
use came from two `signoff sim` runs of 2026-12-21 on the schematic: a
first one that started from the old table, and a second one that started
from the first one's table, which gives each case where it has a run in
normal running (cases differ by at most three steps and 0.08 V between
the two); tt at VIN 2.0 with both loads light had none in the second.

## 7. Design failures met (cause, fix)

- **The subcircuit port named `gnd` is ngspice's ground.** A 0 V ammeter on
  a block's gnd pin read nothing. Fix: currents are measured at other pins;
  every block ties its gnd port to the top's node 0 anyway.
- **SP never conducted with the rails held by 3 ohm sources** (block,
  core_diode): SN clamped the tank first. Fix: 20 ohm rail holders in that
  bench; the regulated receiver exercises SP properly.
- **The first active-diode comparator turned SN off late** (AC -0.33 V, SP
  reverse charge 9.5 %): a 3x mirror into a high-swing node. Fix: moderate
  inversion inputs, a x6 current-mode output node and a skewed first
  inverter: SP reverse 2.3 %.
- **acmp_n's polarity flipped** after an inverter was added: SN stayed on and
  shorted the tank. Fix: four inverters.
- **Clamp mode at a 0.22 V step let AC reach -0.44 V** through the turn-on
  delay. Fix: step cut to 0.04 V (AC -0.33 V); the weakness is above (3).
- **regcmp took 37 ns to decide**: stage 1 saturated, stage 2 had no
  headroom on VDC2. Fix: a resistor across the mirror, a second stage on
  VDC2 from both first-stage outputs: 7.8 ns (block, blk_regcmp).
- **regcmp's threshold moved 5.5 mV for a 20 % mirror change** (stage-1 gain
  about 4). Fix: self-balancing second stage. Its offset is still about
  12 mV at 3 sigma against the 8 mV budget (block, 12 seeds).
- **startup let fp_n rise to 0.86 V during power-up**: weak pull-ups lag the
  ramping rail. Fix: 73 fF from VDC1 to each detector output.
- **The bias current spread 4x over corners** with rhigh (its tempco adds to
  the PTAT slope). Fix: rppd in the beta multiplier: 3.9 to 6.5 uA.
- **The VDC2 clamp sat at 1.376 V at 11 mA**: its amplifier's output topped
  out near 1.2 V. Fix: a symmetrical OTA whose output reaches VDC1.
- **The VDC2 clamp was too slow for SN's steps** (block, blk_ovp with a pulse
  train: 1.378 V peak) and a faster one tried (sense PMOS into an inverter
  chain) tripped 4 ns late and released slowly, pulling VDC2 to 0.97 V: not
  adopted. Open (vdc2_max).
- **adc_bridge with a 0.4 / 0.8 V band broke the logic**: between the levels
  it outputs x, and an x on CLK drove the kit's flop models wrong (the reset
  synchroniser passed in one edge). Fix: one 0.6 V threshold (ip/ctrl_io.spice).
- **d_cosim ran the logic 1000 times off in time** with a 1 ns / 1 ps
  timescale. Fix: the netlist is compiled under 1 ps / 1 ps.
- **read_slang moved the port `test`**, which d_cosim binds by position.
  Fix: synthesis reads the RTL with read_verilog -sv, and rtl/build.sh checks
  the port order.
- **A deck starting with the reset line high never reset the flops**
  (their state is x at t = 0). Fix: the whole-receiver decks start with
  `.ic v(xdut.rstn)=0`, as after a real power-up.
- **A background run died with its shell** (a run started with `&` inside a
  tool call was ended with it). Fix: long runs start with setsid.
- **The steady-state window opened before the VDC2 regulator had settled**
  (0.75 us from the .ic start; the regulator takes about 1.3 us at tt), so
  the rail means carried part of the settling (function tt: 7.89 % over the
  early window against 9.65 % once settled). Fix: the window opens at
  1.3 us and holds 13 periods (first cut; the present decks start at the
  operating point instead).
- **First receiver run: VDC1 2.73 V, VDC2 1.27 V** (receiver, function tt):
  VDC1's threshold (2.93 V) sat too low for a rail sampled at the bottom of
  its sawtooth, and VDC2 overcharged (3 above). Fix: VDC1's threshold centred
  at 3.05 V (receiver, function tt: VDC1 2.90 V) and the VDC2 regulator.
- **A steady-state deck started with the tank at rest.** The operating point
  holds the coil as a short, so the tank built up over several periods while
  the loads drained the rails (receiver, function tt: VDC2 0.92 V in the
  second period). Fix: `bench/link.spice` holds the coil current of a
  steady-state period in the coil at the operating point and releases it at
  t = 0, with the EMF's phase of that moment (from the study's waveforms).
- **The kit's HV MOS model puts a fixed gate resistance in every instance**
  (35 ohm NMOS, 15 ohm PMOS). One 1410-finger MOS capacitor read 0.20
  fF/um2 at 13.56 MHz against 4.2 at 1 kHz (block, blk_cl2). Fix: CL2's MOS
  in m= units, each with its own gate resistance, as the drawn array has a
  gate contact on every unit.
- **An operating point fell back to passive doubling** (signoff sim of
  2026-12-21, rails at tt, VIN 2.0, 2 / 0.5 mA, second sample): dynamic
  gmin, true gmin and source stepping all failed, and ngspice's transient
  operating point then started every node from zero, so the .ic values of
  the preset were lost and the rails were still rising at the end. Open;
  the preset generator leaves such runs out.
- **The start-up detector's operating point fell into reset** in some
  steady-state runs (sign-off run, rails at tt, VIN 2.0, 2 / 0.5 mA: rails
  collapsed to 1.71 / 0.71 V in passive doubling): its hysteresis makes the
  DC solution bistable. Fix: the steady decks set its state nodes released
  (`bench/op_preset.inc`).
- **A wrong hold preset stopped Icarus but not ngspice**, which exits 0.
  Fix: the preset wrapper leaves fp_req high on an error, and the steady
  decks refuse a window in which fp_n falls.
- **The hold code read 31 for a moment between 15 and 16** while its five
  buffered bits changed. Fix: the code range counts only codes that stand for
  1 ns or more (`rxmeas.steady_codes`).
- **The solver stopped on 'timestep too small'** with trapezoidal
  integration (stress at 0.25 us), with a 10 nA current floor (rails), and
  at SN's turn-on (function at tt) because acmp_n's unselected hold
  capacitors leave floating plates. Fix: gear with 1 nA floors, 100 Newton
  iterations and a 10 Gohm leak on every node (section 6). On silicon the
  plates are defined by junction leakage; a keeper for them belongs to the
  drawn core.
- **SN stayed on for 55 ns** in an open-loop block run at slow_cold, code
  31: the forward current never reached the reversal trip, so the turn-off
  was never armed. Fix: the arm latch also sets about 3 ns after turn-on
  (block, blk_hold).
- **VDC1 runs high at light VDC1 load and strong input** (sign-off run, rails
  at tt, VIN 2.4, 0.5 / 2.5 mA: 3.227 V): SP's clamp mode still conducts
  above VDC1 + 0.34 V in the periods its window skips, so the free lobe
  keeps charging VDC1. The study, with an AC clamp to ground instead, held
  3.094 V. A trial with the clamp step raised from 0.22 to 0.30 V (receiver,
  the same case, not adopted) did not help: VDC1 still reached 3.29 V, the
  AC clamp (VDC1 above 3.25 V) then shorted the tank for five periods at a
  time, and AC peaked at 3.64 V. The same relaxation is where the remaining
  'timestep too small' stops happen (sign-off run, rails at fast_hot with
  light VDC1 load, four runs): VDC1 passes 3.25 V, the AC clamp switches the
  tank shunt on without regard to SN, and while SN is holding (AC near
  ground) the shunt and SN short VDC2 to ground (hand run of one case to
  0.2 us: VDC1 3.37 V, SN carrying 17 mA back, when the solver stopped; the
  default floors or reltol 5e-4 ran through it). Fix: with EN_P low SP now
  stays off, and acmp_p's clamp trip (VDC1 + 0.43 V at tt, 0.36 to 0.47 V
  over corners with the bias block) switches a 400 um clamp NMOS in sw_p
  from AC to VDC2, the tank's own terminals, so the coil current
  circulates through it and no rail is charged. Its gate follows AC below
  ground, so it stays off in passive doubling. In the open-loop core bench
  at VIN 2.4 (block, core_diode, hand runs of 2026-12-21) SP's charge in
  a skipped period fell from 0.119 to 0.0001 nC at tt; a lobe that stays under the trip keeps its
  energy in the tank. In the receiver (tt, VIN 2.4, 0.5 / 2.5 mA) VDC1
  averaged 3.093 V in the clean-clone run of 2026-12-21, 08:43 (second
  sample; the first stopped), against 3.227 V before. Its AC peaks reach
  3.65 V at fast_hot with both loads light (same run), past the 3.6 V
  device limit: the trip sits on VDC1 (3.07 V in that run), and the
  comparator and driver add about 1.7 ns (block figure). Open
  (device_voltage).

## 8. The controller's layout flow

`make flow` runs `rtl/ctrl.sv` through the stock ORFS flow for ihp-sg13g2
(flow/config.mk, flow/ctrl.sdc, flow/flow.tcl), timed at the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty with a 5 % derate. Both CLK
edges are timed as the circuit uses them. VFB1 and VFB2 are taken as settled
5 ns before either edge, and the outputs must settle within a quarter
period, which is what the switch drivers allow. In the run of 2026-12-21
(routed layout with the flow's own parasitics) the block (1,999 um2 of
cells, 28 % utilisation) met setup with 3.79 ns at the slow corner, on
VFB2 to the hold code, so the slack is mostly the 5 ns we assume for the
regulation comparator and a slower comparator eats into it first. Hold was
met with 0.12 ns at the fast corner, on the reset synchroniser, and the
detailed router finished with 0 violations (71, 22 and 40 in its first
three passes). The platform carries an older Liberty revision, so the flow
reads the kit's files, and the clock tree clusters at most 8 sinks because
the Liberty fanout limit of 8 also binds the clock net. The flow took 176
to 238 s wall on two threads.

## 9. The real-number model

The model (model/alnor_model.sv) is the receiver written as equations that
move every 25 ps. The coil current follows the EMF of bench/link.spice;
whatever enters AC charges C_RX, whatever enters VDC1 charges CL1, and what
the three nodes gain together charges CL2, whose MOS part follows its bias.
SP and SN are conductances that their comparators switch after measured
delays, or square-law diodes in passive doubling, and the phase controller
is rtl/ctrl.sv itself. Gate drive is an energy per switching drawn from
VDC1. The start-up detector sees each rail through a lag of about 1 us.

model/bench.py writes every parameter from block decks at the run's corner
(about 50 s in all), runs the model for 21 us from discharged outputs in
Icarus, and runs bench/pce.spice at the same corner:

| parameters | deck | how |
|---|---|---|
| SN and SP on-conductance at VDC1 3.0 and 2.0 V | char_sw | slope over +-0.1 V |
| passive diodes, SN's junction | char_sw | I = K (V - VT)^2 above 1 mA |
| tank clamp, tank shunt | char_sw, char_rest | ISAT tanh(V / VK) + GOUT V |
| VDC2 clamp, quiescent currents | char_rest | DC |
| C_RX, CL1, CL2 against bias, AC's own 3.3 pF | char_sw, char_node | at 13.56 MHz |
| trips, delays, hold step, energy per switching, EMF | char_core | slow ramps, then cycles at the receiver's slopes |
| windows, clock recovery, start-up detector, AC clamp | char_logic | slow ramps, then fast ones |

The start-up time is read as the recovery bench reads it, and the PCE over
the run's last 27 periods. Model bench runs of 2026-12-21 (`signoff sim`
of model at each corner, transistors on the schematic):

| corner | PCE, model / transistor | error | VDC1, model / transistor | start-up (model) |
|---|---|---|---|---|
| tt | 74.31 / 73.86 % | 0.45 pts | 3.004 / 2.978 V | 4.35 us |
| slow_cold | 76.80 / 76.94 % | 0.14 pts | 2.839 / 2.826 V | none: VDC1 ends at 2.846 V |
| fast_hot | 54.10 / 57.13 % | 3.03 pts | 3.065 / 2.928 V | 3.61 us |

At slow_cold the model is short of input power just as the receiver is
(section 5 and the function row). At fast_hot the receiver's VDC1 sits 4 %
short, so SP conducts every period and the receiver draws 15.4 mW. The
model gives VDC1 a little more charge, so VDC1's window skips periods, the
tank clamp lets AC reach VDC1 + 0.55 V, and it draws 17.3 mW. The model is
sensitive to the capacitance at AC (8 pF more moved its PCE by 1.6 points),
which is where to look first.

Not in the model: the VDC2 clamp's own loop (it is static), P4's gate drive,
the gate transition (a step at half swing), comparator delays at other
slopes, supply dependence of the thresholds, mismatch and the logic's own
current. A start-up that never gets within 5 % prints no time, which fails
model_startup, while the run still prints its PCE comparison.

Failures met while building it:
- SP's trip was measured 0.05 V too high with VMAX held ideal in
  char_core. The real selector lets VMAX lag AC, and the forward bias of the
  comparator's input n-well trips it earlier (tt 0.174 to 0.121 V). With the
  ideal VMAX the model's AC overshot and fast_hot's error was 4.8 points.
  The fix was to put the real selectors in char_core.
- Every comparator event was two steps late, and the PCE at tt moved 0.44
  points between 25 and 12.5 ps. The delays now take the two steps out, and
  12.5 ps moves it 0.06 points.
- A run starting at the rails' targets did not settle at slow_cold within
  4.5 us, because the detector's lag holds reset for a microsecond and the
  rails sag. One run from discharged outputs now serves both figures.

Cost: 3.0 to 3.5 CPU-minutes per corner on a shared machine (block decks
about 50 s, model about 60 s, transistor PCE 73 to 92 s). A Verilator build
runs the model part in about 2 s after an 18 s compile, with identical
waveform rows over 2 us at tt; Icarus is kept because CI installs it.

## 10. Linear loops and their margins

Three blocks close linear loops: the VDC2 clamp in ovp (its amplifier, the
1:200 mirror and the shunt, around CL2 and the load), acmp_p's reference
(MP2 diode-connected through Rc and Rn, with Cu and Ct on the taps) and the
bias core (the beta multiplier and its start-up). The other blocks are
comparators with hysteresis, latches, drivers, switches or passive parts,
and the rails regulate through comparators and the hold code, a sampled
bang-bang loop with no linear margin.

`bench/stability.spice` breaks each loop at one gate without moving the
operating point. Two copies of the block hold that transistor's gate at the
real gate's voltage and at that voltage plus the injection, and the
difference of their drain currents is added to the real drain, so the real
transistor acts on the injected voltage while its own gate still loads the
loop. A break at ovp's vdc2 pin would see no loop at all, because the clamp
senses VDC2 at the pin that its shunt drains. On a split copy of acmp_p the
method agreed with Tian's double injection within 0.2 dB and 1 degree around
the crossing (hand run, tt, schematic). The copies must be identical, so the
method holds without mismatch, which the row does not ask for.

| loop | tt | slow_cold | fast_hot |
|---|---|---|---|
| VDC2 clamp | -29.9 deg at 0.25 MHz | -34.2 deg at 0.25 MHz | -11.4 deg at 0.35 MHz |
| acmp_p reference | 55.1 deg at 30 MHz | 49.5 deg at 24 MHz | 63.3 deg at 38 MHz |
| bias core (largest loop gain) | -5.79 dB | -5.77 dB | -5.74 dB |

(`signoff sim signoff/alnor.toml stability` of 2026-12-21, schematic; the
worst case of each loop over VDC1 1.8 to 3.3 V, the clamp from 10 uA to the
link's full power dumped into VDC2, with 0.5 and 2.5 mA loads.)

The VDC2 clamp is unstable near idle. VDC2's 10 nF and the amplifier's
output o1 give it two low poles, its DC gain is 30 to 73 dB, and the mirror
adds a pole at the shunt's gate that falls with the shunt's current, so the
margin is negative from 10 uA to about 0.5 mA. In a hand run at tt a 10 uA
step at about 20 uA of shunt current grew into a steady oscillation, 9 mV
peak to peak on VDC2 with the shunt's gate swinging 0.24 to 0.60 V. This is
also a likely part of the clamp's overshoot in vdc2_max and vdc2_max_fp.

A first attempt at the fix puts a series R-C from o1 to ground, a zero under
the crossing that leaves VDC2's capacitor as the one dominant pole. With
100 kohm and 200 pF (a scratch copy of ovp, `signoff sim` of stability)
the clamp's worst margin became 75.0 deg at tt and 68.7 deg at fast_hot;
at slow_cold the deck's clamp case at 10 uA no longer reached its current
(0.46 uA), which the measurement refuses, so that corner has no figure yet.
1 Mohm with 20 pF, a tenth of the area, gave only 17.7 and 20.7 deg, because
the resistor then isolates the capacitor at the crossing. 200 pF of MIM is
about 0.13 mm2, so the next attempt should try MOS capacitance under the
MIM and the clamp's response from idle (vdc2_max, blk_ovp's pulse case,
fpclamp) before the fix goes into the circuit.

The bias core is positive feedback with a loop gain of about 0.5 at every
frequency, so it has no crossing and cannot ring. `bench/loopmeas.py`
judges it by that gain (below one from 1 Hz to 10 GHz, phase 180 +- 30 deg
at 1 Hz) rather than by a phase margin.

A first attempt at the second circuit fault, the one that must move a model
figure, planted a slip in vmax_sel (the local capacitor's multiplier 3
instead of 30, 4 pF against SP's 14 pC turn-off charge). The model bench
characterises the core with the real selectors, and with the slip the
model's rails no longer settled at tt or fast_hot, so the bench exited
without a figure. The sign-off faults check counts a fault as caught only
when a row goes from pass to fail by its figure, so the clean-clone run of
2026-12-21, 13:10 (commit 26acd30) ended SIGNOFF FAIL on that fault alone
(the spec rows as in the run of 12:24), and the fault was taken out again.
The next attempt needs a slip that moves the model's PCE error past 4
points while both simulations still settle.


## 11. SP fires once a positive half (R32)

At fast_hot SP used to fire a second time 8 to 9 ns after the first, with
AC only 20 to 30 mV above VDC1 and the coil current already reversed, and
it carried 0.12 nC a period back from VDC1. VMAX sagged 0.56 V below VDC1
after SP's turn-off, because vmax_sel's 40 pF supplied SP's gate charge and
refills only once AC is a threshold away from VDC1. That left SP's drain
junction forward biased and MP1n's well, then on VMAX, pulled the trip down.

MP1n's n-well now sits on AC, as MP1c's did. acmp_p holds a fired latch,
set once SP turns on and cleared while AC is a threshold below VDC1 (the
rearm), and an arm gate that holds SP's first driver off once the
comparator releases, so SP cannot fire again in the same half. While the
arm gate is low, sw_p charges SP's gate from VDC1 and ties VMAX to VDC1,
and SP's pull-up to VMAX shrinks to 40 um. A refill switch alone did not
do: an 80 um VDC1-to-VMAX switch still let VMAX fall 0.19 V (core_diode at
tt, hand run), because SP's gate charge is drawn in about 0.5 ns. The
rearm follows AC rather than CLK, which is always earlier than CLK's
rising edge and keeps the block's benches without a clock recovery. Moving
the well raised the static trip by about 50 mV, and Rn went from 4.5 to
3 um to bring it back (VDC1 + 0.124 V at tt, the clamp trip unchanged at
VDC1 + 0.438 V).

| run (schematic, 2026-12-21) | SP forward / reverse (nC a period) | SP loss | lowest VMAX - VDC1 |
|---|---|---|---|
| pce fast_hot, nominal, before (hand copy with SP's current probed) | 0.310 / 0.124 | 2.03 mW | -0.564 V |
| the same after | 0.171 / 0.0001 | 0.55 mW | -0.059 V |
| function tt before (signoff sim) | 0.179 / 0.0002 | | -0.254 V |
| function tt after (signoff sim) | 0.174 / 0.0002 | | -0.053 V |

Two things got worse. PCE at tt fell from 73.9 to 72.4 % in the first
runs and 73.1 % with presets regenerated for the new circuit: SP now turns
on with AC 0.32 to 0.42 V above VDC1 instead of 0.28 to 0.33 V, because
the well no longer speeds it up, and the tank capacitance's energy dumped
at turn-on accounts for about 0.1 to 0.2 mW. And fast_hot now has power to
spare: VDC1 rises to 3.07 V, its window skips about half of the positive
halves, and the runs there relax over many periods (function at fast_hot
refused as unsettled with the old presets). Before, SP's reverse
conduction burnt that surplus. The C_RX bank is the actuator that sheds
it.

The first cut of the rearm (a 1 um PMOS against a 0.5 / 2 um keeper) did
not clear the latch in char_core at slow_cold, where AC rests at 1.2 V
between cycles, so the model bench found no SP delay there. The rearm
device is now 2 um and the keeper 8 um long (char_core at slow_cold, hand
run: SP's delays 2.44 and 3.66 ns).

The new figures of every whole-receiver bench come from 10 mohm straps in
SP's drain, the tank clamp's and tank shunt's sources and the VDC2 clamp's
drain, and from 0 V sources on the quiet supply taps in the bench. pce at
tt (signoff sim after the repair, nominal sample) takes 12.23 mW in: SP
0.47 mW, SN 1.54 mW, the clamps and shunts none, the quiet supplies
0.17 mW and the rest (gate drive, bias, the capacitors' series resistance
and the coil's share of the tank) 1.21 mW. Per period the coil's charge,
SN's, SP's and the clamps' close at AC within 4 pC.

## 12. acmp_n without leakage-defined nodes (R34), not adopted

Dumps of every node at the stops of the rails deck (tt, four mismatch
draws, 64 runs, hand reruns of 2026-12-21) put 5 of 10 stops at `b` rising
about 1.5 ns into SN's conduction, with selected plates at 0.3 to 1.7 V,
2 at the arm latch clearing after SN's turn-off, 2 at the turn-on
comparator and 1 at AC's peak in acmp_p. The selected plates were held by
0.5 to 1 um switches with VDC2-level gates, and an unselected plate
floated on the ramp.

Each hold bit now goes through an inverter on VDC2 and a cross-coupled
pair on VDC1, which draws no static current and flips in 1.0 to 1.5 ns
(3.5 to 7 ns at slow_cold with VDC2 at 0.9 V, and not at 0.8 V). A selected
plate is held at ground by an NMOS with its gate at VDC1 (0.5 to 4 um), an
unselected one is tied to the ramp by a small transmission gate, so its
capacitor takes no part and no plate is left to leakage. The arm latch is
gone: the arming delay (about 3 ns) does its job, and the two differ only
for a conduction shorter than that delay. The request and output gates
have their inner stack nodes clamped to VDC1, and the ramp's long sink
keeps its gate at VDC1 behind a short switch, so its channel charge no
longer kicks the ramp at the turn-off decision. The capacitors and the
sink are 1.2 times the old ones, which takes back the transmission gates'
delay. acmp_n has 82 MOS instead of 55.

| blk_hold (hand runs, 2026-12-21, schematic) | tt | slow_cold | fast_hot |
|---|---|---|---|
| step, before / after (ns) | 0.5046 / 0.5054 | 0.5029 / 0.5082 | 0.5092 / 0.5042 |
| code-0 hold, before / after (ns) | 3.160 / 3.079 | 3.051 / 2.867 | 3.438 / 3.439 |
| worst weight error, before / after (steps) | 0.40 / 0.03 | 0.35 / 0.12 | 0.53 / 0.22 |
| highest selected plate, before / after (V) | 2.15 / 0.38 | 2.22 / 0.36 | 2.05 / 0.39 |

In the new code-change case the code goes 15 to 16 and back at -2.0 to
+2.0 ns from the request in 0.5 ns steps: the new design takes the new code
in 9 of 9 at every corner, within 0.07 step. The old one, changed 1 ns
after the request, held 5.1 steps too long at tt and 8.0 at fast_hot.

| rails at tt, 16 runs (stopped / not settled / value) | before | after |
|---|---|---|
| default draw | 3 / 4 / 9 | 3 / 3 / 10 |
| --seed 7 | 3 / 6 / 7 | 1 / 3 / 12 |
| --seed 3 | 2 / 6 / 8 | 1 / 5 / 10 |
| --seed 11 | 2 / 5 / 9 | 0 / 7 / 9 |
| all 64 | 10 / 21 / 33 | 5 / 18 / 41 |

Of the six stops left in 80 runs, four are at SN's turn-on comparator as
AC crosses about 0.13 V, one at `a` falling after turn-off and one at AC's
peak in acmp_p. The function deck at tt took 49.3 against 45.9 CPU-s (mean
of eight runs each, +7 %). With rshunt removed from the decks the function
deck at tt runs through (0.68 %), but the rails set stopped once more, so
the 10 Gohm floor stays.

Attempts that did not make it: keeping the arm latch with clamped stack
nodes stopped 7 runs of 16; a level shifter that made the complement with
an NMOS gated by VDC2 failed the operating point at slow_cold; a
capacitor driven by the request to take back the transmission gates' delay
made the hold non-linear; slowing the turn-on edges with extra load on `a`
and `reqb` gave 2 stops against 3 in 64 runs, within the noise.

This acmp_n is not in the product. The clean-clone run of 2026-12-21,
20:36 (commit d417db5, with it) failed the met row thresholds: in one
mismatch sample at slow_cold every operating-point method failed, the
transient fallback included, and the solution went to NaN. Starting guesses
for every node moved the failure to two samples at tt and one at fast_hot
(signoff sim of thresholds, 30 runs), while the previous acmp_n with the
repaired acmp_p gave 30 of 30 (worst 2.55 %). The receiver on DC rails in
freewheel mode, as the thresholds and iq decks hold it, has an operating
point that the new level shifters or clamped stacks make hard to find; the
rework has to pass those decks before it goes back in. The same run also
stopped all twelve xreg runs and four of six recovery runs, against nine and
two in the last run without it, so its gain in the rails set (5 stops in 64
against 10) did not carry over to the long decks.

Regenerating the presets for that core was no help either: a generation
from `signoff sim` of function, pce and rails at 20:12 made function at tt
stop at 0.19 us, and the 19:28 one left fast_hot drifting 0.90 % over the
window, so one gating run or the other lost its figure. With the previous
acmp_n the 19:28 generation serves, and it is the one in bench/op_preset.inc.
