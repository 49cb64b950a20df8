ALNOR divthr - the two regulation thresholds on their dividers and comparators
* div1 + regcmp on VDC1, div2 + regcmp on VDC2, with the bias block, each rail
* ramped slowly by a bench supply through 10 ohm (VDC2 at 1.2 V during VDC1's
* ramp); vref from {vref} through 1 kohm, shared by both comparators as on
* the chip.  The short block-level companion of the whole-receiver
* thresholds bench (same design values, bench/rxmeas.py THR_DESIGN):
*   0 .. 20 us    VDC1 2.80 -> 3.35 V, 20 .. 40 us back   (VDC2 = 1.2 V)
*   40 .. 60 us   VDC2 1.10 -> 1.30 V, 60 .. 80 us back   (VDC1 = 3.0 V)
* The ramps reach 8 % past the thresholds, so a threshold that is several
* per cent off still crosses inside its ramp.
* Regcmp 1 compares div1's vfb with its vrefx node (VDC1 - VDC2) and takes
* the longer hysteresis resistors that node needs.
* Writes the rails and both comparator outputs; rxmeas.py prints the four
* thresholds and thr_err_pct (the worst against the design values, %).
V1 s1 0 pwl(0 2.80 20u 3.35 40u 2.80 40.01u 3.0 80u 3.0)
V2 s2 0 pwl(0 1.2 40u 1.2 40.01u 1.10 60u 1.30 80u 1.10)
R1 s1 v1 10
R2 s2 v2 10
Vr vrs 0 {vref}
Rr vrs vrefn 1k
Xbias v1 0 b1 b2 ib1 ib2 b5 bias
XLB1 b1 b1 0 0 sg13_hv_nmos w=4u l=2u
XLB2 b2 b2 0 0 sg13_hv_nmos w=4u l=2u
XLB5 b5 b5 0 0 sg13_hv_nmos w=4u l=2u
Xd1 v1 v2 vrefn fb1 x1 0 div1
Xd2 v2 fb2 0 div2
Xc1 fb1 x1 v1 v2 0 ib1 o1 regcmp feedback_length=1692u
Xc2 fb2 vrefn v1 v2 0 ib2 o2 regcmp
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(v1) v(v2) v(o1) v(o2)
tran 20n 80u
let vdc1 = v(v1)
let vdc2 = v(v2)
let o1 = v(o1)
let o2 = v(o2)
set wr_singlescale
set wr_vecnames
wrdata rx.dat vdc1 vdc2 o1 o2
.endc
.end
