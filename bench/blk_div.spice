ALNOR divider + regcmp bench: rail thresholds of both regulation loops
* div1 + regcmp on VDC1, div2 + regcmp on VDC2, each rail ramped slowly by a
* bench supply through 10 ohm (VDC2 at 1.2 V during VDC1's ramp); vref from
* {vref} through 1 kohm, shared by both comparators as on the chip; ib from
* the bias block.
*   0 .. 40 us   VDC1 2.85 -> 3.02 V, 40 .. 80 us back   (VDC2 = 1.2 V)
*   80 .. 120 us VDC2 1.12 -> 1.20 V, 120 .. 160 us back (VDC1 = 3.0 V)
* Design values (ip/div1.spice, ip/div2.spice): VDC1 2.9554 / 2.9113 V,
* VDC2 1.1683 / 1.1513 V (rising / falling).
* Prints: vdc1_rise, vdc1_fall, vdc2_rise, vdc2_fall (rail volts), and
*         thr_err_pct (worst of the four against the design values, %).
V1 s1 0 pwl(0 2.85 40u 3.02 80u 2.85 80.01u 3.0 160u 3.0)
V2 s2 0 pwl(0 1.2 80u 1.2 80.01u 1.12 120u 1.20 160u 1.12)
R1 s1 v1 10
R2 s2 v2 10
Vr vrs 0 {vref}
Rr vrs vrefn 1k
Xbias v1 0 b1 b2 ib1 ib2 b5 bias
XLB1 b1 b1 0 0 sg13_hv_nmos w=4u l=2u
XLB2 b2 b2 0 0 sg13_hv_nmos w=4u l=2u
XLB5 b5 b5 0 0 sg13_hv_nmos w=4u l=2u
Xd1 v1 fb1 0 div1
Xd2 v2 fb2 0 div2
Xc1 fb1 vrefn v1 v2 0 ib1 o1 regcmp
Xc2 fb2 vrefn v1 v2 0 ib2 o2 regcmp
.tran 20n 160u
.options method=gear reltol=1e-4
.control
set num_threads=1
run
let d1 = v(o1) - v(v2)/2
let d2 = v(o2) - v(v2)/2
meas tran vdc1_rise find v(v1) when d1=0 rise=1 from=1u to=40u
meas tran vdc1_fall find v(v1) when d1=0 fall=1 from=40u to=80u
meas tran vdc2_rise find v(v2) when d2=0 rise=1 from=81u to=120u
meas tran vdc2_fall find v(v2) when d2=0 fall=1 from=120u to=160u
let e1 = abs(vdc1_rise/2.9554 - 1)
let e2 = abs(vdc1_fall/2.9113 - 1)
let e3 = abs(vdc2_rise/1.1683 - 1)
let e4 = abs(vdc2_fall/1.1513 - 1)
let em = e1
if e2 > em
  let em = e2
end
if e3 > em
  let em = e3
end
if e4 > em
  let em = e4
end
let thr = em*100
echo "vdc1_rise = $&vdc1_rise"
echo "vdc1_fall = $&vdc1_fall"
echo "vdc2_rise = $&vdc2_rise"
echo "vdc2_fall = $&vdc2_fall"
echo "thr_err_pct = $&thr"
.endc
.end
