ALNOR: cases from the second review of the plan
===============================================

Four cases found by reading the plan and the specification. Each was checked
with the shortest run that shows it; the run is named, with whether it is the
schematic (transistors), the idealised study (model/study) or a hand
computation. Rows named here are the project's own rows in
signoff/alnor.toml unless they are locked ones.

1. Shedding surplus drops VDC2 below the logic's supply
-------------------------------------------------------
The case held. A period without SN charge lets VDC2 fall 0.17 V on top of
the within-period droop and SN's step, so the band is about 0.4 V wide, not
0.24 V. Seen in the study (VIN 2.2, full load: VDC2 from 0.97 to 1.39 V) and
on the schematic (whole-receiver function run at tt: VDC2 1.04 V after a P4
entry before the VDC2 shunt regulator; 1.11 V with it). Row ``vdc2_min``
(VDC2 while the logic runs >= 1.08 V, over the rails cases) was added; the CI
run of 2026-12-20 found 0.94 V (fast_hot, VIN 2.0). Shedding
within each period, as suggested, was studied and not adopted for this cut:
a half-cycle short either dumps C_RX's charge or puts the tank out of phase
with the EMF (docs/notes.md, section 3). State: still open, listed in
signoff/pending.

2. A forced-passive request resets the controller that makes it
---------------------------------------------------------------
The case held for the plan as written. Fixed in the design: the start-up
block derives RSTN from its rail detector alone and fp_req pulls only FP_N
(ip/startup.spice; block bench blk_startup at tt: fp_req pulls fp_n low and
leaves rstn high); the controller sets fp_req in reset and clears it at a CLK
rising edge after RSTN rises, unless TM = 01 (rtl/ctrl.sv; ctrl_tb on RTL and
gates, 0 failures). Row ``fp_hold`` counts controller resets while the stress
deck holds TM = 01 at VIN 2.4: 0 at every corner in the CI run of
2026-12-20 (schematic). State: fixed.

3. Freewheel test mode cannot be entered on a tester with DC supplies
--------------------------------------------------------------------
The case held for the plan as written. Fixed: with TM1 high the controller's
freewheel outputs and its TEST multiplexer are combinational from TM and the
comparators, gated only by the raw RSTN, so no CLK edge is needed
(rtl/ctrl.sv); a watchdog does not exist, so none can leave P4 in test mode.
The thresholds deck runs the whole receiver (start-up detector, carrier
recovery and controller included) with the rails on DC supplies and the coil
undriven, and reads TEST (bench/thresholds.spice; schematic at tt: worst
threshold error 0.27 %; the CI run of 2026-12-20 met the thresholds row,
worst 2.13 % over 30 mismatch runs at three corners). State: fixed.

4. The VDC2 clamp has 20 mV of margin and no mismatch samples
-------------------------------------------------------------
The case held, and worse: the clamp as first built did not hold 1.32 V even
matched, against SN's 0.2 V steps (block bench blk_ovp with an SN-like
pulse train at tt: 1.378 V peak; whole receiver at tt: 1.46 V). Row
``vdc2_max_fp`` (VDC2's peak in forced passive at VIN 2.4, light loads, three
mismatch samples, bench/fpclamp.spice) was added: 1.30 to 1.43 V in the CI
run of 2026-12-20 (schematic). The clamp's offset, ratio and rise budget is
not closed. State: still open, listed in signoff/pending.
