# ALNOR review table

One line for each finding of the design review of the plan (R1 to R14), with
the bench, row or test that covers it, or why it is still open. "Open" items
stand in signoff/pending. Figures are from the schematic (no layout yet); row
figures are from the clean-clone CI run of 2026-12-20 (README, Results).

| # | finding | covered by | state |
|---|---|---|---|
| R1 | link could not feed full load at VIN 2.0 | bench/link.spice (EMF from VIN at the corner's C_RX, R_REF 140 ohm; its known answer: VIN held at the coil node by R_REF and C_RX, hand run); every whole-receiver deck prints pin_mw and tank_fund_v; rows function, pce, rails at vdd 2.0 | link budget in docs/notes.md 1; function and pce run at slow_cold (VIN 2.0) in CI; open while those rows are unmet |
| R2 | P2: the free lobe drives AC 0.6 to 1.6 V below ground | clamp mode in acmp_n / acmp_p (docs/interfaces.md); stress bench prints ac_min_v and vdev_max_v; rows device_voltage, vdc2_max | trade study in docs/notes.md 3; AC min -0.31 to -0.32 V in the receiver (function tt); open: vdc2_max unmet, clamp mode barely reduces charge |
| R3 | P4 starves clock recovery, P4 never ends | tank shunt 15 ohm (ovp), clkrec resolves 20 mV (bench/blk_clkrec.spice); rails at vdd 2.0 with light loads (rows vdc1/vdc2_accuracy) | the watchdog leaving P4 after two missing edges is not built (the controller has no time base; rtl/ctrl.sv says so): open |
| R4 | P4 entries cost the tank's energy and periods of charge | study rows of docs/notes.md 3 (energy per entry, rebuild, VDC2 minimum); row pce at fast_hot | open: pce unmet; the model's P4 loss term is not built |
| R5 | the VDC2 budget contradicted itself | docs/notes.md 2; stress prints vdc2_max_v; every whole-receiver deck prints vdc2_min_logic_v; rows vdc2_max, vdc2_min (project) | open: both rows unmet |
| R6 | VDC1's droop misquoted | docs/notes.md 2 (3.25 V/us); the model's droop term is not built | open until the model exists |
| R7 | the decision at the clock edge saw a stale VDC2 | compensated dividers (ip/div1.spice, ip/div2.spice); regcmp decides in 7.8 / 8.2 ns at 10 mV (bench/blk_regcmp.spice); EN_P on CLK's rising edge, EN_N on its falling edge (rtl/ctrl.sv, rtl/tb/ctrl_tb.sv) | built; xreg_vdc2 met (10.3 mV), rails rows unmet (README) |
| R8 | cross-regulation moves the means too far | bench/xreg.spice (four steps in one deck), rows xreg_vdc1, xreg_vdc2 | xreg_vdc2 met (10.3 mV); xreg_vdc1 unmet at slow_cold (83 mV, 7 to 21 mV elsewhere); no paper budget per case yet |
| R9 | hand-over from passive to active, chatter | startup: release at VDC1 >= 2.0 V and VDC2 >= 1.1 V, reset below 1.63 / 0.79 V (bench/blk_startup.spice, tt); RSTN released through a synchroniser on CLK, FP by ctrl into P1; row recovery | open: the start-up thresholds move too far over corners (block: 2.33 V at slow_cold); recovery unmet (VDC1 never within 5 % at full load) |
| R10 | forced passive had no path; shunt not held off at start-up | fp_req from ctrl pulls only FP_N (startup); the shunt is forced off while FP_N is low (ovp); stress walks TM = 01 at VIN 2.4; project row fp_hold | built; fp_hold met (0 resets at every corner) |
| R11 | the AC clamp sat inside normal P1 | AC clamp trips at VDC1 = 3.25 V (AC about 3.5 V), never in regulation (bench/blk_ovp.spice); row device_voltage | the AC clamp is built; device_voltage unmet (4.25 V): in forced passive AC falls to -1.1 V, below the clamp's reach |
| R12 | quiescent power and gate drive under-budgeted | row iq (bench/iq.spice): 166 to 177 uA at tt over 3 samples; gate drive estimated 0.85 mW (core) | iq met; gate drive in the loss budget is open (pce) |
| R13 | CI time miscounted | decks start from .ic, settle 1.3 us, save only the vectors rxmeas.py reads; cost measured: 1.5 to 2 CPU-minutes per simulated us for the whole receiver (0.2 us in 17.5 s at tt after the solver settings); README's CI time table | open: CI takes 72 minutes on 8 cores, over the 30-minute aim (README) |
| R14 | co-simulated logic hides an under-powered controller | outputs through sg13g2_buf_4 on VDC2 (ip/ctrl_io.spice); every whole-receiver deck prints vdc2_min_logic_v; reset holds while VDC2 < 1.1 V (startup) | the bridges still cannot see VDC2 (a d_cosim limit); open as part of vdc2_min |
