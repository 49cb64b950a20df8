ALNOR design review table
=========================

One row for each finding of the design review (R1 to R40) and each case of
the second review (C1 to C4): the failing case, its severity, what the design
does about it, and the test or run that shows it. "Sign-off run" is the
clean-clone run of ``.ci/run`` that the README's results come from; every
figure there is from the schematic (no layout is drawn yet). "Pending" means
the item stands in ``signoff/pending`` with its figure and reason.

Severity: **high** breaks a locked row or the receiver's operation, **medium**
costs margin on a locked row or CI, **low** is a wrong figure in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - The link as first defined could not feed full load at VIN 2.0 V.
     - high
     - R_REF = 140 ohm; the EMF follows the reference C_REF at the corner's
       cap_cmim spread (``bench/link.spice``); link budget in doc/notes.md 1.
     - ``tests/test_link.py`` (the coil node holds 2.2 V on the reference
       load); every whole-receiver deck prints pin_mw and tank_fund_v;
       function and pce at slow_cold (VIN 2.0).
   * - R2
     - A disabled SN let AC swing 0.6 to 1.6 V below ground.
     - high
     - SN is never disabled: it conducts in every period and its hold steers
       (doc/notes.md 2). In SP's disabled half SP stays off and a clamp
       from AC to VDC2 limits AC at about VDC1 + 0.43 V (doc/notes.md 7).
     - Every whole-receiver bench prints ac_min_v; rows device_voltage and
       vdc2_max (stress).
   * - R3
     - P4 starves the clock recovery and never ends.
     - high
     - P4 only at the top code with both rails full, 15 ohm shunt leaving
       clkrec its swing. The watchdog that leaves P4 after two missing CLK
       edges is not built: the controller has no time base.
     - Pending (watchdog). ctrl_tb checks that P4 needs code 31.
   * - R4
     - P4 entries throw away the tank's energy at heavy load.
     - medium
     - The hold sheds the surplus; P4 only at code 31 (the study never
       entered P4 at full load).
     - pce at fast_hot (VIN 2.4); model_pce (the model has P4 and the tank
       shunt, not yet their gate drive).
   * - R5
     - The VDC2 budget contradicted itself.
     - high
     - Band 1.08 to 1.32 V; CL2 = 2 nF MIM + 8 nF thick-oxide MOS; VDC2
       clamp at 1.28 V from VREF for abnormal peaks only.
     - vdc2_max (stress), vdc2_max_fp (fpclamp), vdc2_min (rails); every
       whole-receiver bench prints VDC2's min and max.
   * - R6
     - VDC1's droop was misquoted.
     - low
     - Corrected in the plan (3.25 V/us).
     - model_pce and model_startup (``model/alnor_model.sv`` charges CL1
       from SP and discharges it by the load).
   * - R7
     - The decision at the clock edge saw a stale VDC2.
     - medium
     - Compensated dividers; each rail sampled at the edge before its own
       switch conducts (EN_P at CLK's rising edge, the code at its falling
       edge).
     - ``bench/blk_regcmp.spice``; ctrl_tb; xreg rows.
   * - R8
     - Cross-regulation moves the means further than the rows allow.
     - high
     - Sampling of R7; VDC1's window on VDC1 - VDC2; the hold integrator.
     - xreg_vdc1, xreg_vdc2 (xreg_step 1 and 2).
   * - R9
     - Hand-over from passive to active with the logic under-powered, and
       chatter.
     - high
     - Release on VDC1 alone at 2.0 V from VREF with 0.3 V hysteresis and a
       filtered tap; RSTN synchronised to CLK; FP released by ctrl into P1.
     - ``bench/blk_startup.spice`` (rstn switches 5 times, the count without
       chatter, at three corners); recovery.
   * - R10
     - Forced passive had no path; the shunt was not held off at start-up.
     - high
     - fp_req pulls only FP_N; the shunt is forced off while FP_N is low.
     - fp_hold (stress); ``bench/blk_ovp.spice``.
   * - R11
     - The AC clamp sat inside normal P1.
     - medium
     - The AC clamp trips at VDC1 = 3.25 V (AC about 3.5 V).
     - ``bench/blk_ovp.spice``; device_voltage.
   * - R12
     - Quiescent power and gate drive were under-budgeted.
     - medium
     - Budgets corrected.
     - iq; pce.
   * - R13
     - CI time was miscounted.
     - medium
     - Cost measured per simulated microsecond; see R18 and R25.
     - README's CI time table.
   * - R14
     - Co-simulated logic hides an under-powered controller.
     - high
     - Every output through a kit buffer on VDC2; the controller and buffers
       shown to work at VDC2 = 0.85 V, slow_cold.
     - ``bench/blk_ctrl.spice`` (0 errors at 0.85 V, ss, -20 C); vdc2_min.
   * - R15
     - Start-up deadlock at slow_cold: release waited for a VDC2 that passive
       doubling never reaches.
     - high
     - Release on VDC1 >= 2.0 V alone, referred to VREF (block: 2.001,
       2.013 and 1.990 V at tt, slow_cold, fast_hot); VDC2 brown-out at
       0.68 V, well below passive VDC2.
     - ``bench/blk_startup.spice``; ``bench/blk_ctrl.spice`` at VDC2 =
       0.85 V; recovery at slow_cold.
   * - R16
     - The tank shunt conducted in every passive period (off-gate at GND).
     - high
     - Off-gate to VMIN (block: 0.00001 uA at AC = -1 V, tt, against about
       10 mA before).
     - ``bench/blk_ovp.spice``; vdc2_max_fp.
   * - R17
     - xreg did not start regulated, and its first window held the start.
     - high
     - The deck starts at the regulated operating point; rising and falling
       steps run apart (xreg_step); the measurement refuses a move unless
       every period's mean of both rails is within 5 % over the 2 us before
       the step.
     - ``tests/test_rxmeas.py`` (refusal of an unregulated VDC1 and VDC2);
       xreg rows.
   * - R18
     - CI took 66 minutes (533 CPU-minutes).
     - medium
     - Decks start at the operating point with the hold code preset and
       settle 0.5 us; solver floors chosen by measurement (doc/notes.md 6).
       CI is still over the 30-minute aim.
     - README's CI time table (per simulated microsecond).
   * - R19
     - The tank set VDC1 at 2.2 x VDC2 and the windows could not move it.
     - high
     - The steering hold (doc/notes.md 2).
     - function_tt; function; rails; the study in ``model/study``.
   * - R20
     - With a hold, VDC2's forward step did not fit its band.
     - high
     - The integrating hold with its kick and 10 nF on VDC2 (study: 1.291 V
       worst peak over the twelve cases).
     - vdc2_max; vdc2_accuracy; vdc2_min; the study table in doc/notes.md 2.
   * - R21
     - AC fell below -0.3 V at every SN turn-on, from the comparator's delay.
     - high
     - SN's turn-on trip above ground (+0.14 to +0.27 V over corners, block).
     - ``bench/blk_hold.spice`` (AC minimum -0.14 to -0.18 V at three
       corners); ac_min_v printed by every whole-receiver bench; stress.
   * - R22
     - The hold's charges were period averages; SN's loss was under-counted.
     - medium
     - Per-conduction forward and reverse charge measured
       (``rxmeas.sn_conductions``); SN 600 um, 2.3 to 2.9 ohm, sized for
       57 to 86 mA reverse peaks (study).
     - ``tests/test_rxmeas.py``; sn_qf_nc and sn_qr_nc in every
       whole-receiver bench; pce.
   * - R23
     - P4 entries throw away the pumped tank's energy.
     - medium
     - P4 only at the top code with VDC2 still full.
     - ctrl_tb; pce at fast_hot.
   * - R24
     - A bias-tracked hold cannot stay within 2 ns over corners.
     - medium
     - Only the step and range matter under the integrating loop. The hold
       ramps a node through a long NMOS whose gate sits at VDC1 into binary
       cmim weights, their plates reset while SN is off (step 0.503 to 0.509
       ns, weights within 0.27 step of binary, over three corners: block,
       blk_hold hand runs of 2026-12-21).
     - ``bench/blk_hold.spice`` at tt, slow_cold, fast_hot.
   * - R25
     - At 0.6 CPU-minutes per simulated us the run list is already over
       budget.
     - medium
     - Measured before and after (doc/notes.md 6): trtol 7 in the coil-fed
       decks, the hold plates reset, 10-period windows, a 1 pA current
       floor; about 1 CPU-minute per simulated us, which no solver setting
       tried goes below. The locked rows need 293 us of receiver time, so
       the 0.45 aim and the 200 CPU-minute budget are not reached (three
       recorded attempts); the budget waits for a change of what CI
       simulates.
     - README's CI time table (clean-clone run of 2026-12-21, 12:24).
   * - R26
     - The bench's EMF followed the receiver's own C_RX.
     - high
     - The EMF follows C_REF (510.2 pF at the corner's cmim spread).
     - ``tests/test_link.py`` (EMF unchanged when a receiver capacitance
       changes).
   * - R27
     - C_RX's tuning does not hold at the cmim corners; thin-oxide MOS leaks.
     - high
     - Thick-oxide MOS under CL2 (2 pA gate current at 1.3 V, block). The
       switched C_RX bank waits for the corner work; C_RX is 450 pF.
     - ``bench/blk_cl2.spice``; function, rails and pce at slow_cold and
       fast_hot (pending where unmet).
   * - R28
     - At VIN 2.0 and full load VDC1 never reaches its own window.
     - high
     - Not fixed yet: the planned C_RX loop waits for the corner work.
     - xreg_vdc1 at every corner (pending where unmet).
   * - R29
     - The hold code restarted from reset after every release and test mode.
     - high
     - Acquisition (every period, +-4) until VDC2's comparator first changes;
       the code frozen while forced passive or TM is not 00; reset value 20,
       between the full-load and light-load codes seen after release.
     - ctrl_tb (acquisition, freeze); stress (release and TM 01 to 00 at VIN
       2.4, light loads); recovery.
   * - R30
     - VDC2's mean and peak leave about 12 mV for threshold error.
     - medium
     - VDC2's divider now centres 1.20 V; regcmp 2's offset (about 4 mV
       sigma) is not yet cut to 4 mV at 3 sigma.
     - vdc2_accuracy and vdc2_max with their mismatch samples (pending where
       unmet).
   * - R31
     - No deck settled within 0.5 us while the code came out of reset.
     - high
     - A bench-only preset of the code (``rtl/tb/ctrl_preset.sv``, +hold),
       the rails' start values and the start-up detector's state per case and
       corner (``bench/op_preset.inc``), a starting guess for every node of
       the receiver (``bench/op_nodeset.inc``), the tank started swinging
       (``bench/link.spice``); each steady deck refuses a window whose means
       drift by more than 0.75 % of the target between its halves.
     - ``tests/test_rxmeas.py`` (drift refusal); ``tests/test_preset_cal.py``;
       the preset's own tests in ``rtl/tb``; function, pce, rails and xreg.
   * - R32
     - At fast_hot SP fires twice a positive half and conducts back from VDC1.
     - high
     - MP1n's n-well on AC; acmp_p holds a fired latch, set by SP's turn-on
       and cleared while AC is a threshold below VDC1, and an arm gate that
       blocks a second firing; from SP's turn-off to the rearm sw_p charges
       SP's gate from VDC1 and ties VMAX to VDC1. pce at fast_hot (nominal
       sample, hand copy with SP's current probed, 2026-12-21): SP's reverse
       charge 0.124 to 0.0001 nC a period, its loss 2.03 to 0.55 mW, lowest
       VMAX - VDC1 -0.564 to -0.059 V. PCE at tt fell from 73.9 to 72.4 %
       (SP turns on later without the well's forward bias).
     - Every whole-receiver bench prints sp_qf_nc, sp_qr_nc and
       vmax_vdc1_min_v; pce at every corner.
   * - R33
     - At VIN 2.4 the loss is in the switches, and nothing sheds the surplus.
     - high
     - pce prints pin_mw and the losses of SP, SN, the clamps and shunts,
       the quiet supplies and the rest. With SP repaired, fast_hot has power
       to spare and VDC1's window skips half the positive halves; the C_RX
       bank that sheds it belongs to the corner actuators.
     - pce at every corner (pending, with the breakdown in its reason).
   * - R34
     - acmp_n's selected plates lift by 2 V at SN's turn-on; runs stop there.
     - high
     - A rework (hold bits level-shifted to VDC1, selected plates held by
       VDC1-gated switches, unselected plates tied to the ramp, no arm latch)
       held the plates within 0.39 V and halved the rails stops at tt (5 in
       64 against 10), but failed the thresholds deck's operating point in
       1 to 3 of 30 samples, so acmp_n is unchanged (doc/notes.md 12);
       pending.
     - blk_hold at three corners with the code changed around the request;
       every whole-receiver bench prints plate_max_v; the stop column of the
       README's CI time table.
   * - R35
     - After release, acquisition drives the hold code to 0.
     - high
     - Not fixed yet: the freeze after release (until a rail reaches its
       window or about 16 periods pass) belongs to the corner actuators.
     - recovery and stress print the code's range; vdc2_max and
       vdc2_max_fp (pending).
   * - R36
     - AC peaks within 30 mV of 3.6 V with the tank clamp idle.
     - high
     - Not fixed yet: the clamp's trip from a fixed level belongs to the
       corner actuators.
     - device_voltage (stress, pending); every whole-receiver bench prints
       ac_peak_v.
   * - R37
     - The sign-off needs about 310 CPU-minutes once every run finishes.
     - high
     - The stops were traced to NaNs that the solver's retries keep once
       an iterate has flung a node to kilovolts (doc/notes.md 6); SP's
       repair (R32) is in, acmp_n's rework (R34) is not. A 1 or 2 ns step
       limit still stops at SP's turn-on, so the 0.5 ns limit and the cost
       stay; pending.
     - The CI time table's stop column; the sign-off run named in the README.
   * - R38
     - A bank switch without gate drive at start-up leaves the tank off tune.
     - high
     - No bank yet (C_RX is fixed at 450 pF); belongs to the corner
       actuators.
     - recovery at every corner (pending).
   * - R39
     - The bank's loop cannot tell which side of tune it is on.
     - medium
     - No bank yet; belongs to the corner actuators.
     - pce at fast_hot (pending).
   * - R40
     - A hold code frozen until VDC2's window can stay frozen for good.
     - high
     - No freeze built yet; the rule (either rail's window or 16 periods)
       comes with R35.
     - recovery (pending).
   * - C1
     - Shedding surplus drops VDC2 below the logic's supply.
     - high
     - The hold sheds the surplus without skipped periods, and P4 is rare.
     - vdc2_min (rails).
   * - C2
     - A forced-passive request resets the controller that makes it.
     - high
     - RSTN from the rail detector alone; fp_req only pulls FP_N.
     - fp_hold (stress); ``bench/blk_startup.spice``.
   * - C3
     - Freewheel test mode cannot be entered on a tester with DC supplies.
     - high
     - Freewheel outputs and TEST combinational from TM, gated only by RSTN.
     - thresholds (the whole receiver with the rails on DC supplies).
   * - C4
     - The VDC2 clamp has 20 mV of margin and no mismatch samples.
     - high
     - Clamp rebuilt at 1.28 V from VREF with a 1:200 mirror (block: 1.313 V
       peak in the pulse case at three corners); a fast rise from idle still
       peaks at about 1.335 V.
     - vdc2_max_fp (fpclamp, three samples).
