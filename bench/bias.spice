ALNOR bias start-up bench (row bias_startup)
* The reference runs from VDC1. Its rail is ramped 0 -> 3.0 V in 1 us from a
* bench supply through 100 ohm (the row is defined on VDC1 = 3.0 V, so the
* corner's input level {vdd} does not enter). Each output feeds a
* diode-connected NMOS like a consumer's (sg13_hv_nmos 4u/2u); ib_r1's load
* current is read through a 0 V ammeter.
* Prints: start_us = time from the rail at 90 % (2.7 V) until ib_r1's current
*         stays within 10 % of its final value (0 if already there)
*         ib_ua    = final ib_r1 current (mean over 8 .. 10 us)
*         idd_ua   = bias block's own supply current (total minus the five outputs)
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
.tran 2n 10u
.control
set num_threads=1
run
let iout = i(vam)
let itot = i(vmeas)
meas tran t90 when v(rail)=2.7 rise=1
meas tran fin avg iout from=8u to=10u
meas tran itf avg itot from=8u to=10u
let bad = abs(iout - fin) gt (0.1*abs(fin))
let tb = time * bad
let tlast = vecmax(tb)
let st = (tlast - t90) * 1e6
if st < 0
  let st = 0
end
let ib = fin * 1e6
let idd = (itf - 5*fin) * 1e6
echo "start_us = $&st"
echo "ib_ua = $&ib"
echo "idd_ua = $&idd"
.endc
.end
