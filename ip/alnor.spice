* ALNOR - 13.56 MHz dual-output regulating voltage doubler, top level.
* Ports: ac vdc1 vdc2 gnd vref tm1 tm0 test vdc1q vdc2q
*   ac     coil node (hot end); the coil's cold end is vdc2
*   vdc1   3.0 V rail (CL1 from vdc1 to vdc2), vdc2 1.2 V rail (CL2 to gnd)
*   vref   0.6 V reference (from outside, through its source resistance)
*   tm1 tm0 static test-mode pins, test the freewheel-mode comparator output
*   vdc1q vdc2q the controller's supply taps: joined to vdc1 and vdc2 at the
*          chip; a bench may feed them through 0 V sources to read their current.
* This file holds only the top subcircuit: the leaf blocks (ip/*.spice) and
* the core (ip/core.spice) are supplied beside it by the sign-off tool or by
* `make netlist` (build/alnor_flat.spice).
*
* C_RX tunes the 270 nH coil to 13.56 MHz: C = 1/((2 pi 13.56 MHz)^2 270 nH)
* = 510.2 pF; 377 cap_cmim of 30 x 30 um give 377 * (900 um2 * 1.5 fF/um2 +
* 120 um * 40 aF/um) = 510.8 pF at typical, +-10 % over the kit's corners.
* CL1, CL2: 2 nF each, 1481 units of 30 x 30 um (2.007 nF).
* The corner's C_RX, for the bench's EMF (bench/link.spice):
.param alnor_crx = {377*(cap_carea*900 + 40e-18*120)}

.subckt alnor ac vdc1 vdc2 gnd vref tm1 tm0 test vdc1q vdc2q
* ---- passives: tank and stacked output capacitors
XCrx ac vdc2 cap_cmim w=30u l=30u m=377
XCL1 vdc1 vdc2 cap_cmim w=30u l=30u m=1481
XCL2 vdc2 gnd cap_cmim w=30u l=30u m=1481
* estimated wire loads of the long power nets (about 2 mm of wide metal each)
Cw_ac ac gnd 2p
Cw_v1 vdc1 gnd 1p
Cw_v2 vdc2 gnd 1p

* ---- power core (SP, SN and their active-diode comparators) and selectors
Xvmax ac vdc1 vmax vmax_sel
Xvmin ac gnd vmin vmin_sel
Xcore ac vdc1 vdc2 gnd vmax vmin en_p en_n fp_n ib_ap ib_an core

* ---- bias, regulation comparators with their compensated dividers
Xbias vdc1q gnd ib_ap ib_an ib_r1 ib_r2 ib_ck bias
Xdiv1 vdc1 vfb1a gnd div1
Xdiv2 vdc2 vfb2a gnd div2
Xreg1 vfb1a vref vdc1q vdc2q gnd ib_r1 vfb1 regcmp
Xreg2 vfb2a vref vdc1q vdc2q gnd ib_r2 vfb2 regcmp

* ---- carrier recovery, start-up detector, shunt and clamps
Xclk ac vdc2 vdc1q gnd ib_ck clk clkrec
Xsu vdc1q vdc2q gnd fp_req fp_n rstn startup
Xovp ac vdc1 vdc2 gnd vref s_ovp fp_n ovp

* ---- phase controller: gate netlist in d_cosim, outputs through sg13g2
*      buffers on VDC2 (ip/ctrl_io.spice)
Xctl clk vfb1 vfb2 rstn tm1 tm0 en_p en_n s_ovp fp_req test vdc2q gnd ctrl_io
.ends alnor
