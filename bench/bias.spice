ALNOR bias start-up bench (row bias_startup)
* The reference runs from VDC1. Its rail is ramped 0 -> 3.0 V in 1 us from a
* bench supply through 100 ohm (the row is defined on VDC1 = 3.0 V, so the
* corner's input level {vdd} does not enter). Each output feeds a
* diode-connected NMOS like a consumer's (sg13_hv_nmos 4u/2u); ib_r1's load
* current is read through a 0 V ammeter.
* bench/rxmeas.py prints start_us = time from the rail at 90 % (2.7 V) until
* ib_r1's current stays within 10 % of its final value (0 if already there),
* ib_ua = final ib_r1 current (mean over the last 2 us), idd_ua = the bias
* block's own supply current (total less the five outputs, each taken as
* ib_r1's).
Vsup sup 0 pwl(0 0 0.1u 0 1.1u 3.0)
Rsup sup rail 100
Vmeas rail vdd_b 0
Xb vdd_b 0 ap an r1 r2 ck bias
Vam r1 r1l 0
XL1 ap ap 0 0 sg13_hv_nmos w=4u l=2u
XL2 an an 0 0 sg13_hv_nmos w=4u l=2u
XL3 r1l r1l 0 0 sg13_hv_nmos w=4u l=2u
XL4 r2 r2 0 0 sg13_hv_nmos w=4u l=2u
XL5 ck ck 0 0 sg13_hv_nmos w=4u l=2u
.control
set num_threads=1
save v(rail) i(vam) i(vmeas)
tran 2n 10u
let rail = v(rail)
let iout = i(vam)
let itot = i(vmeas)
set wr_singlescale
set wr_vecnames
wrdata rx.dat rail iout itot
.endc
.end
