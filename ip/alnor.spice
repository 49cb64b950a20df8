* alnor: 13.56 MHz dual-output regulating voltage doubler, top level
* The leaf blocks (ip/*.spice) and the core (ip/core.spice) are supplied
* beside this file by the sign-off tool or by `make netlist`.

.subckt alnor ac vdc1 vdc2 gnd vref tm1 tm0 test vdc1q vdc2q
* tank capacitor
* 332 cap_cmim units of 30 x 30 um, 450 pF: tuned below 1/(w^2 L) because
* the hold's bottom dwell lowers the tank's resonance in operation
XCrx ac vdc2 cap_cmim w=30u l=30u m=332

* stacked output capacitors
XCL1 vdc1 vdc2 cap_cmim w=30u l=30u m=1481
XCL2 vdc2 gnd cl2

* estimated wire loads of the power nets
Cw_ac ac gnd 2p
Cw_v1 vdc1 gnd 1p
Cw_v2 vdc2 gnd 1p

* power core and selectors
Xvmax ac vdc1 vmax vmax_sel
Xvmin ac gnd vmin vmin_sel
Xcore ac vdc1 vdc2 gnd vmax vmin en_p hold4 hold3 hold2 hold1 hold0 fp_n ib_ap ib_an core

* bias, dividers and regulation comparators
Xbias vdc1q gnd ib_ap ib_an ib_r1 ib_r2 ib_ck bias
Xdiv1 vdc1 vdc2 vref vfb1a vrefx gnd div1
Xdiv2 vdc2 vfb2a gnd div2
Xreg1 vfb1a vrefx vdc1q vdc2q gnd ib_r1 vfb1 regcmp feedback_length=1692u
Xreg2 vfb2a vref vdc1q vdc2q gnd ib_r2 vfb2 regcmp

* carrier recovery, start-up detector, shunt and clamps
Xclk ac vdc2 vdc1q gnd ib_ck clk clkrec
Xsu vdc1q vdc2q gnd vref fp_req fp_n rstn startup
Xovp ac vdc1 vdc2 gnd vmin vref s_ovp fp_n ovp

* phase controller, gate netlist in d_cosim with buffers on VDC2
Xctl clk vfb1 vfb2 rstn tm1 tm0 en_p hold4 hold3 hold2 hold1 hold0 s_ovp fp_req test vdc2q gnd ctrl_io
.ends alnor
